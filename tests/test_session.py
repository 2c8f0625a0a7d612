import pytest

from benches.session import header_at
from plavro.errors import MeasurementError

HEADER = """* ss_085C_1v62
.param MC_MM_SWITCH=0
.include /kit/corners/ss.spice
.option seed=1
.temp 85
.param vdd=1.62
"""


def test_header_at_swaps_temperature_and_supply_only():
    lines = header_at(HEADER, 27, 1.8).splitlines()
    assert ".temp 27" in lines
    assert ".param vdd=1.8" in lines
    assert ".temp 85" not in lines
    assert ".param vdd=1.62" not in lines
    # models and switches stay those of the corner
    assert lines[:4] == HEADER.splitlines()[:4]


def test_header_at_cold_high_supply():
    lines = header_at(HEADER, -40, 1.98).splitlines()
    assert lines[4:] == [".temp -40", ".param vdd=1.98"]


def test_header_without_temperature_fails():
    with pytest.raises(MeasurementError, match="temp"):
        header_at(HEADER.replace(".temp 85\n", ""), 27, 1.8)


def test_header_with_two_supplies_fails():
    with pytest.raises(MeasurementError, match="vdd"):
        header_at(HEADER + ".param vdd=1.8\n", 27, 1.8)
