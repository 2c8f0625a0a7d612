import numpy as np
import pytest

from benches import trim_law
from benches.trim_law import law_error_db
from plavro.errors import MeasurementError

FREQUENCY = [3e9, 4e9, 5e9]


def law_shares(offset_db=0.0):
    return [20 * np.log10((29 + code) / 44) + offset_db for code in range(16)]


def test_shares_on_the_law_have_no_error():
    shares = law_shares(0.7)
    assert law_error_db(shares, 8) == pytest.approx(0.0, abs=1e-12)
    assert law_error_db(shares, 0) == pytest.approx(0.0, abs=1e-12)


def test_a_high_code_8_reads_positive():
    shares = law_shares()
    shares[8] += 0.3
    assert law_error_db(shares, 8) == pytest.approx(0.3)


def test_a_low_code_15_reads_positive_at_code_8():
    shares = law_shares()
    shares[15] -= 0.25
    assert law_error_db(shares, 8) == pytest.approx(0.25)


def test_half_the_law_is_half_its_range_out():
    shares = [20 * np.log10((29 + code) / 44) / 2 for code in range(16)]
    assert law_error_db(shares, 8) == pytest.approx(0.7525, abs=1e-4)


def test_a_short_table_fails():
    with pytest.raises(MeasurementError):
        law_error_db(law_shares()[:15], 8)


def write_code(folder, code, share_db):
    share = 10 ** (np.asarray(share_db) / 20) * np.exp(-1j * 0.4)
    lines = [" frequency share share"]
    lines += [f" {f:.10e} {s.real:.10e} {s.imag:.10e}" for f, s in zip(FREQUENCY, share)]
    (folder / f"share_{code:04b}").write_text("\n".join(lines) + "\n")


def test_main_prints_the_law_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    shares = law_shares()
    shares[8] -= 0.1
    for code in range(16):
        write_code(tmp_path, code, [shares[code]] * 3)
    trim_law.main()
    out = capsys.readouterr().out
    assert "trim_law_4ghz_code8_error_db = -0.1000" in out
    assert "trim_law_4ghz_code0_error_db = 0.0000" in out
    assert "trim_law_4ghz_min_step_db = 0.1380" in out
    assert "trim_law_4ghz_max_step_db = 0.3316" in out


def test_main_fails_on_a_missing_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for code in range(15):
        write_code(tmp_path, code, [0.0] * 3)
    with pytest.raises(MeasurementError):
        trim_law.main()


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for code in range(16):
        write_code(tmp_path, code, [0.0] * 3)
    path = tmp_path / "share_0011"
    path.write_text(path.read_text().replace("e-01", "e-O1", 1))
    with pytest.raises(MeasurementError):
        trim_law.main()
