import numpy as np
import pytest

from benches.curves import format_block, nf_block, read_gain_law, read_record, s11_block
from plavro.errors import MeasurementError
from plavro.noise import BOLTZMANN

FREQUENCY = np.array([3e9, 4e9, 5e9])


def write_s11(folder, peaks):
    """S11 files with a flat -20 dB except for a peak by code at 4 GHz."""
    for code in range(16):
        level = np.full(3, -20.0)
        level[1] = peaks.get(code, -20.0)
        magnitude = 10 ** (level / 20)
        lines = [" frequency s_1_1 s_1_1"]
        for frequency, value in zip(FREQUENCY, magnitude):
            lines.append(f" {frequency:.6e} {0.6 * value:.9e} {-0.8 * value:.9e}")
        (folder / f"s11_{code:04b}").write_text("\n".join(lines) + "\n")


def write_nf(folder, noise_figure_db):
    """Noise files at a source of 50 ohm at 290 K with a given noise figure by code."""
    source = np.sqrt(4 * BOLTZMANN * 290.0 * 50.0)
    for code in range(16):
        density = source * 10 ** (noise_figure_db(code) / 20)
        lines = [" frequency inoise_spectrum onoise_spectrum onoise_rsource"]
        for frequency in FREQUENCY:
            lines.append(f" {frequency:.6e} {density:.9e} {3 * density:.9e} {3 * source:.9e}")
        (folder / f"nf_{code:04b}").write_text("\n".join(lines) + "\n")


def rows(text):
    return [line.split() for line in text.splitlines()[2:]]


def test_s11_block_keeps_the_codes_and_the_worst(tmp_path):
    write_s11(tmp_path, {0: -15.0, 8: -12.0, 15: -18.0, 5: -6.0})
    text = s11_block(tmp_path, "tt_027C_1v80")
    assert text.splitlines()[0] == "== s11 tt_027C_1v80 worst_code=5"
    assert text.splitlines()[1] == "frequency_ghz code0_db code8_db code15_db worst_db"
    assert rows(text)[1] == ["4.000", "-15.000", "-12.000", "-18.000", "-6.000"]
    assert rows(text)[0] == ["3.000", "-20.000", "-20.000", "-20.000", "-20.000"]


@pytest.mark.parametrize("peaks, expected", [({3: -9.0, 12: -11.0}, 3), ({3: -11.0, 12: -9.0}, 12)])
def test_s11_worst_code_in_both_orders(tmp_path, peaks, expected):
    write_s11(tmp_path, peaks)
    assert s11_block(tmp_path, "ss").splitlines()[0] == f"== s11 ss worst_code={expected}"


def test_s11_block_with_a_missing_code_fails(tmp_path):
    write_s11(tmp_path, {})
    (tmp_path / "s11_1001").unlink()
    with pytest.raises(MeasurementError, match="s11_1001"):
        s11_block(tmp_path, "tt")


def test_nf_block_of_known_noise_figures(tmp_path):
    write_nf(tmp_path, lambda code: 2.0 + 0.1 * code)
    text = nf_block(tmp_path, "ff_n40C_1v98")
    assert text.splitlines()[0] == "== nf ff_n40C_1v98 source_k=290.00"
    assert rows(text)[2] == ["5.000", "2.000", "2.800", "3.500"]


def test_nf_block_with_a_garbled_file_fails(tmp_path):
    write_nf(tmp_path, lambda code: 3.0)
    path = tmp_path / "nf_0110"
    path.write_text(path.read_text().replace("4.000000e+09", "4.0e+09x"))
    with pytest.raises(MeasurementError, match="not a number"):
        nf_block(tmp_path, "tt")


def test_written_block_reads_back():
    text = format_block("nf", "tt", {"source_k": "290.00"}, FREQUENCY,
                        {"code0_db": np.array([5.0, 4.0, 4.5])})
    assert text.splitlines()[2] == "3.000 5.000"


def test_record_of_two_corners(cases):
    record = read_record(cases / "curves_s11.txt", "s11")
    assert list(record) == ["tt_027C_1v80", "ss_085C_1v62"]
    slow = record["ss_085C_1v62"]
    assert slow.fields == {"worst_code": "15"}
    np.testing.assert_allclose(slow.columns["frequency_ghz"], [3.0, 4.0, 5.0])
    np.testing.assert_allclose(slow.columns["worst_db"], [-8.0, -11.0, -9.25])
    np.testing.assert_allclose(record["tt_027C_1v80"].columns["code8_db"], [-12.0, -14.5, -14.8])


def test_record_with_a_failed_corner_fails(cases):
    with pytest.raises(MeasurementError, match="curves_failed.txt:7"):
        read_record(cases / "curves_failed.txt", "s11")


@pytest.mark.parametrize("old, new, message", [
    ("-14.500", "-14.5x0", "not a number"),
    ("4.000 -15.000", "2.000 -15.000", "do not rise"),
    (" -13.000 -11.000", " -11.000", "4 values"),
    ("== s11 ss_085C_1v62", "== s11 tt_027C_1v80", "appears twice"),
    ("== s11 ss_085C_1v62", "== nf ss_085C_1v62", "expected s11"),
    ("# two corners", "two corners", "outside any block"),
])
def test_garbled_record_fails(cases, tmp_path, old, new, message):
    text = (cases / "curves_s11.txt").read_text()
    assert old in text
    path = tmp_path / "record.txt"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(MeasurementError, match=message):
        read_record(path, "s11")


def test_missing_or_empty_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        read_record(tmp_path / "none.txt", "s11")
    (tmp_path / "empty.txt").write_text("# nothing ran\n")
    with pytest.raises(MeasurementError, match="no s11 blocks"):
        read_record(tmp_path / "empty.txt", "s11")


def test_gain_law_codes_by_corner(cases):
    table = read_gain_law(cases / "gain_law_codes.txt", "4ghz")
    assert list(table) == ["tt_027C_1v80", "ss_085C_1v62"]
    np.testing.assert_allclose(table["tt_027C_1v80"], 8.0 + 0.25 * np.arange(16))
    np.testing.assert_allclose(table["ss_085C_1v62"], 7.0 + 0.2 * np.arange(16))
    np.testing.assert_allclose(read_gain_law(cases / "gain_law_codes.txt", "3ghz")["ss_085C_1v62"],
                               8.5 + 0.2 * np.arange(16))


def test_gain_law_record_of_summary_figures_fails(cases):
    with pytest.raises(MeasurementError, match="lacks codes"):
        read_gain_law(cases / "gain_law_summary.txt", "4ghz")


def test_gain_law_record_with_a_lost_code_fails(cases, tmp_path):
    text = (cases / "gain_law_codes.txt").read_text()
    path = tmp_path / "gain_law.txt"
    line = "gain_law_4ghz_code11_db = 9.2000\n"
    assert text.count(line) == 1
    path.write_text(text.replace(line, ""))
    with pytest.raises(MeasurementError, match=r"ss_085C_1v62 at 4ghz lacks codes \[11\]"):
        read_gain_law(path, "4ghz")
    with pytest.raises(MeasurementError, match="not found"):
        read_gain_law(tmp_path / "none.txt", "4ghz")


def test_trimmed_gains_by_corner(cases):
    from benches.curves import read_trimmed_gains
    gains = read_trimmed_gains(cases / "values_trimmed.csv")
    assert sorted(gains) == ["ss_085C_1v62", "tt_027C_1v80"]
    assert list(gains["ss_085C_1v62"]) == [13.4404, 12.5066, 11.2632]


def test_trimmed_gains_missing_row_or_file_fails(cases, tmp_path):
    from benches.curves import read_trimmed_gains
    text = (cases / "values_trimmed.csv").read_text()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in text.splitlines() if "5ghz" not in line) + "\n")
    with pytest.raises(MeasurementError, match="trimmed_gain_5ghz"):
        read_trimmed_gains(path)
    with pytest.raises(MeasurementError, match="not found"):
        read_trimmed_gains(tmp_path / "none.csv")
