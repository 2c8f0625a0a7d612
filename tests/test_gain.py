import numpy as np
import pytest

from plavro import MeasurementError
from plavro.gain import gain_db, worst


def test_gain_of_known_ratios():
    assert gain_db(10.0, 1.0) == pytest.approx(20.0)
    assert gain_db(1.0, 10.0) == pytest.approx(-20.0)
    assert gain_db(2.0, 1.0) == pytest.approx(6.0206, abs=1e-4)


def test_gain_of_arrays():
    gains = gain_db(np.array([4.0, 0.5]), np.array([1.0, 1.0]))

    assert gains == pytest.approx([12.0412, -6.0206], abs=1e-4)


@pytest.mark.parametrize(
    "output_amplitude, input_amplitude",
    [(0.0, 1.0), (1.0, 0.0), (-1.0, 1.0), (float("nan"), 1.0), (1.0, float("nan")),
     (None, 1.0), ("1", 1.0), ([], 1.0), (1.0, 1j)],
)
def test_gain_of_bad_amplitudes_fails(output_amplitude, input_amplitude):
    with pytest.raises(MeasurementError):
        gain_db(output_amplitude, input_amplitude)


@pytest.mark.parametrize("values", [[12.0, 11.0], [11.0, 12.0]])
def test_worst_lowest(values):
    assert worst(values) == (values.index(11.0), 11.0)


@pytest.mark.parametrize("values", [[3.0, 4.5], [4.5, 3.0]])
def test_worst_highest(values):
    assert worst(values, lower_is_worse=False) == (values.index(4.5), 4.5)


def test_worst_corner_by_name():
    gains = {"tt_027C_1v80": 12.6, "ss_085C_1v62": 11.9, "ff_n40C_1v98": 13.1}

    assert worst(gains) == ("ss_085C_1v62", 11.9)
    assert worst(gains, lower_is_worse=False) == ("ff_n40C_1v98", 13.1)


@pytest.mark.parametrize("values", [[], {}, None, [1.0, float("nan")], [1.0, "2"], [True]])
def test_worst_of_bad_values_fails(values):
    with pytest.raises(MeasurementError):
        worst(values)
