import pytest

from plavro import MeasurementError
from plavro.trim import Step, successive_approximation


class Table:
    """Gain per code, counting the calls for each code."""

    def __init__(self, gains):
        self.gains = list(gains)
        self.calls = {}

    def __call__(self, code):
        self.calls[code] = self.calls.get(code, 0) + 1
        return self.gains[code]


def ramp(first, step):
    return [round(first + step * code, 6) for code in range(16)]


def test_lower_code_nearer():
    # code 4 gives 12.4 (0.1 off), code 5 gives 12.9 (0.4 off)
    result = successive_approximation(Table(ramp(10.4, 0.5)))

    assert (result.code, result.gain_db) == (4, 12.4)


def test_upper_code_nearer():
    # code 4 gives 12.1 (0.4 off), code 5 gives 12.6 (0.1 off)
    result = successive_approximation(Table(ramp(10.1, 0.5)))

    assert (result.code, result.gain_db) == (5, 12.6)


def test_exact_hit_is_kept():
    result = successive_approximation(Table(ramp(10.0, 0.5)))

    assert (result.code, result.gain_db) == (5, 12.5)
    assert result.steps[-1] == Step(5, 12.5, True)


def test_tie_keeps_lower_code():
    result = successive_approximation(Table(ramp(10.25, 0.5)))

    assert (result.code, result.gain_db) == (4, 12.25)


def test_every_gain_above_target():
    table = Table(ramp(13.0, 0.1))
    result = successive_approximation(table)

    assert (result.code, result.gain_db) == (0, 13.0)
    assert [step.kept for step in result.steps] == [False] * 4


def test_every_gain_below_target():
    result = successive_approximation(Table(ramp(10.0, 0.1)))

    assert (result.code, result.gain_db) == (15, 11.5)
    assert [step.kept for step in result.steps] == [True] * 4


def test_steps_of_known_table():
    table = Table(ramp(10.4, 0.5))
    result = successive_approximation(table)

    assert result.steps == [
        Step(8, 14.4, False),
        Step(4, 12.4, True),
        Step(6, 13.4, False),
        Step(5, 12.9, False),
    ]
    assert result.non_monotonic == []


def test_each_code_measured_once():
    table = Table(ramp(10.0, 0.25))
    result = successive_approximation(table)

    # 8, 12, 10, 11 tried, then 10 and 11 compared from the cache
    assert result.code == 10
    assert table.calls == {8: 1, 12: 1, 10: 1, 11: 1}
    assert list(result.measured) == [8, 12, 10, 11]


def test_non_monotonic_table_reported():
    gains = ramp(10.0, 0.25)
    gains[12] = 11.8
    result = successive_approximation(Table(gains))

    # 8 (12.0) kept, 12 (11.8) kept, 14 (13.5) and 13 (13.25) rejected
    assert result.code == 12
    assert result.gain_db == 11.8
    assert result.non_monotonic == [(8, 12)]


@pytest.mark.parametrize("bad", [float("nan"), None, "12.5", 12.5j, True, float("inf")])
def test_bad_measurement_fails(bad):
    gains = ramp(10.0, 0.5)
    gains[4] = bad

    with pytest.raises(MeasurementError, match="code 4"):
        successive_approximation(Table(gains))


@pytest.mark.parametrize("bits", [0, -1, 2.0, True])
def test_bad_bits_fail(bits):
    with pytest.raises(MeasurementError, match="bits"):
        successive_approximation(Table(ramp(10.0, 0.5)), bits=bits)


def test_other_width_and_target():
    gains = [float(code) for code in range(64)]
    result = successive_approximation(Table(gains), target=40.6, bits=6)

    assert result.code == 41
