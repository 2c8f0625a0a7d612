import numpy as np
import pytest

from plavro import MeasurementError
from plavro.ngspice import read_wrdata
from plavro.stability import mu, mu_min

# S11 = 0.6j, S12 = 0.1, S21 = 2j, S22 = 0.3
#   delta = 0.6j * 0.3 - 0.1 * 2j = -0.02j
#   S22 - delta * conj(S11) = 0.3 - (-0.02j)(-0.6j) = 0.3 + 0.012 = 0.312
#   mu = (1 - 0.36) / (0.312 + 0.2) = 0.64 / 0.512 = 1.25
# Each slip below gives a different value, so the hand case catches it:
#   S11 and S22 swapped: 0.91 / (|0.6j + 0.006j| + 0.2) = 0.91 / 0.806 = 1.129
#   conj left out: 0.64 / (|0.3 - 0.012| + 0.2) = 0.64 / 0.488 = 1.311
#   sign of S12 S21 in delta flipped: 0.64 / (|0.3 - 0.228| + 0.2) = 0.64 / 0.272 = 2.353
#   S11 conjugated: delta = -0.38j, 0.64 / (|0.3 - 0.228| + 0.2) = 2.353
HAND_CASE = (0.6j, 0.1, 2j, 0.3)


def test_hand_computed_case():
    assert mu(*HAND_CASE) == pytest.approx([1.25], rel=1e-12)


def test_port_order_matters():
    s11, s12, s21, s22 = HAND_CASE

    assert mu(s22, s12, s21, s11) == pytest.approx([0.91 / 0.806], rel=1e-9)
    assert mu(np.conj(s11), s12, s21, s22) == pytest.approx([0.64 / 0.272], rel=1e-9)


def test_matched_unilateral_is_infinite():
    assert np.all(np.isinf(mu([0.0, 0.5], [0.0, 0.0], [3.0, 3.0], [0.0, 0.0])))


def test_unstable_input():
    # |S11| > 1 makes the numerator negative
    assert mu_min(1.2, 0.0, 2.0, 0.5) < 0.0


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_mu_min_picks_least(order):
    s11 = np.array([0.6j, 0.0])[order]
    s12 = np.array([0.1, 0.0])[order]
    s21 = np.array([2j, 3.0])[order]
    s22 = np.array([0.3, 0.0])[order]

    assert mu_min(s11, s12, s21, s22) == pytest.approx(1.25)


def test_passive_network_is_stable(cases):
    names = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    data = read_wrdata(cases / "tee_sp.txt", names, complex_values=True)

    assert mu_min(*(data[name] for name in names)) > 1.0


@pytest.mark.parametrize(
    "matrix",
    [
        ([0.1, 0.2], [0.1], [2.0], [0.1]),
        ([], [], [], []),
        (np.nan, 0.1, 2.0, 0.1),
        (0.1, 0.1, "two", 0.1),
        (0.1, 0.1, "2", 0.1),
        (None, 0.1, 2.0, 0.1),
        (1.0, 0.0, 2.0, 0.0),
    ],
)
def test_bad_parameters_fail(matrix):
    with pytest.raises(MeasurementError):
        mu(*matrix)
