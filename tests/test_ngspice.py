import math

import numpy as np
import pytest

from plavro import MeasurementError
from plavro.ngspice import read_figures, read_wrdata


def rc_response(frequency):
    return 1.0 / (1.0 + 2j * math.pi * frequency * 1e3 * 100e-12)


def tee_s11(frequency):
    shunt = 1.0 / (1.0 / 100.0 + 2j * math.pi * frequency * 1e-12 + 1.0 / 60.0)
    impedance = 25.0 + shunt
    return (impedance - 50.0) / (impedance + 50.0)


def rewrite(cases, tmp_path, edit):
    lines = (cases / "rc_tran.txt").read_text().splitlines()
    path = tmp_path / "edited.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


# real data

def test_transient_columns(cases):
    data = read_wrdata(cases / "rc_tran.txt", ["v(in)", "v(out)"])

    assert set(data) == {"time", "v(in)", "v(out)"}
    assert data["time"][0] == 0.0
    assert data["time"][-1] == pytest.approx(2e-6)
    assert np.all(np.diff(data["time"]) > 0)
    expected = np.sin(2 * math.pi * 1e6 * data["time"])
    assert np.max(np.abs(data["v(in)"] - expected)) < 1e-6


def test_scale_by_name(cases):
    data = read_wrdata(cases / "rc_ac.txt", ["frequency", "v(in)"], complex_values=True)

    assert data["frequency"][0] == pytest.approx(1e5)
    assert np.all(data["v(in)"] == 1.0)


def test_names_ignore_case(cases):
    data = read_wrdata(cases / "rc_tran.txt", "V(OUT)")

    assert set(data) == {"time", "V(OUT)"}


def test_ac_complex_columns(cases):
    data = read_wrdata(cases / "rc_ac.txt", ["v(out)"], complex_values=True)

    frequency = data["frequency"]
    assert frequency[2] == pytest.approx(1e6)
    assert np.allclose(data["v(out)"], rc_response(frequency), rtol=1e-6)
    assert data["v(out)"][2].imag < 0


def test_sp_complex_columns(cases):
    names = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]
    data = read_wrdata(cases / "tee_sp.txt", names, complex_values=True)

    assert np.allclose(data["s_1_1"], tee_s11(data["frequency"]), rtol=1e-6)
    assert np.allclose(data["s_1_2"], data["s_2_1"])
    assert not np.allclose(data["s_1_1"], data["s_2_2"])


def test_complex_data_read_as_real_fails(cases):
    with pytest.raises(MeasurementError, match="complex_values=True"):
        read_wrdata(cases / "rc_ac.txt", ["v(out)"])


def test_real_data_read_as_complex_fails(cases):
    with pytest.raises(MeasurementError, match="no imaginary column"):
        read_wrdata(cases / "rc_tran.txt", ["v(out)"], complex_values=True)


# bad files

def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_wrdata(tmp_path / "absent.txt", ["v(out)"])


@pytest.mark.parametrize("content", ["", "\n  \n"])
def test_empty_file(tmp_path, content):
    path = tmp_path / "empty.txt"
    path.write_text(content)

    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(path, ["v(out)"])


def test_no_header(cases, tmp_path):
    path = rewrite(cases, tmp_path, lambda lines: lines[1:])

    with pytest.raises(MeasurementError, match="no header"):
        read_wrdata(path, ["v(out)"])


def test_header_without_rows(cases, tmp_path):
    path = rewrite(cases, tmp_path, lambda lines: lines[:1])

    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(path, ["v(out)"])


def test_name_not_in_header(cases):
    with pytest.raises(MeasurementError, match="v\\(mid\\)"):
        read_wrdata(cases / "rc_tran.txt", ["v(out)", "v(mid)"])


def test_no_names(cases):
    with pytest.raises(MeasurementError, match="no vector names"):
        read_wrdata(cases / "rc_tran.txt", [])


def test_short_row(cases, tmp_path):
    def shorten(lines):
        return lines[:5] + [lines[5].rsplit(None, 1)[0]] + lines[6:]

    path = rewrite(cases, tmp_path, shorten)

    with pytest.raises(MeasurementError, match=":6: 2 columns, header has 3"):
        read_wrdata(path, ["v(out)"])


def test_truncated_file(cases, tmp_path):
    path = tmp_path / "truncated.txt"
    path.write_text((cases / "rc_tran.txt").read_text()[:1000])

    with pytest.raises(MeasurementError, match="columns|not a number"):
        read_wrdata(path, ["v(out)"])


@pytest.mark.parametrize("field", ["1.0e-3x", "-", "nan", "inf"])
def test_bad_value(cases, tmp_path, field):
    def spoil(lines):
        fields = lines[10].split()
        fields[2] = field
        return lines[:10] + [" ".join(fields)] + lines[11:]

    path = rewrite(cases, tmp_path, spoil)

    with pytest.raises(MeasurementError, match=":11: value"):
        read_wrdata(path, ["v(out)"])


# figures

def test_figures_from_ngspice_log(cases):
    figures = read_figures((cases / "figures.log").read_text())

    assert figures == {
        "vmax": 0.8467218,
        "vavg": 2.537295e-04,
        "tdel": 1.064865e-07,
        "gain_db": -1.44519,
    }
    assert figures["gain_db"] == pytest.approx(20 * math.log10(figures["vmax"]), abs=1e-5)


def test_figure_with_parentheses():
    assert read_figures("v(out) = -4.5e-01\nnoise: none\n") == {"v(out)": -0.45}


@pytest.mark.parametrize(
    "text, message",
    [
        ("gain_db = twelve", "not a number"),
        ("gain_db = 12.5 dB", "not a number"),
        ("gain_db = failed", "not a number"),
        ("gain_db =", "not a number"),
        ("gain_db = nan", "NaN"),
        ("gain_db = 12.5\ngain_db = 12.4", "earlier"),
        ("", "no text"),
        ("Circuit: rc\nNo. of Data Rows : 5\n", "no 'name = number'"),
    ],
)
def test_bad_figures(text, message):
    with pytest.raises(MeasurementError, match=message):
        read_figures(text)
