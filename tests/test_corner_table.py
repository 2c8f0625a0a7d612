import pytest

from benches.corner_table import format_table, read_values
from plavro.errors import MeasurementError


def test_each_corner_keeps_its_own_value(cases):
    table = read_values(cases / "values_small.csv")
    lines = format_table(table).splitlines()
    s11 = next(line for line in lines if line.startswith("s11")).split()
    # columns in the order tt, ss_085C, ss_n40C, ff_n40C: a swapped pair would show here
    assert [float(x) for x in s11[1:]] == [-11.3, -14.7, -13.8, -7.9]
    power = next(line for line in lines if line.startswith("power"))
    assert "tt_027C_1v80: 24.1" in power


def test_garbled_value_fails(cases):
    with pytest.raises(MeasurementError):
        read_values(cases / "values_garbled.csv")


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\ns11,1\n")
    with pytest.raises(MeasurementError):
        read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_values(tmp_path / "none.csv")
