import numpy as np
import pytest

from benches import lna_flatness
from benches.lna_flatness import band_departure, worst_code
from plavro.errors import MeasurementError

FREQUENCY = np.linspace(2e9, 7e9, 51)


def bowl(tilt, curve):
    offset = (FREQUENCY - 4e9) / 1e9
    return 10.0 + tilt * offset + curve * offset**2


def test_departure_of_a_tilted_bowl():
    # +0.2 dB at 3 GHz and +0.8 dB at 5 GHz against the 4 GHz value
    departure, frequency = band_departure(FREQUENCY, bowl(0.3, 0.5))
    assert departure == pytest.approx(0.8, abs=1e-9)
    assert frequency == pytest.approx(5e9)


def test_departure_of_the_mirror_bowl_is_at_the_low_edge():
    departure, frequency = band_departure(FREQUENCY, bowl(-0.3, 0.5))
    assert departure == pytest.approx(0.8, abs=1e-9)
    assert frequency == pytest.approx(3e9)


def test_a_dip_counts_as_a_positive_departure():
    gain = np.full_like(FREQUENCY, 10.0)
    gain[np.isclose(FREQUENCY, 4.5e9)] = 8.8
    departure, frequency = band_departure(FREQUENCY, gain)
    assert departure == pytest.approx(1.2)
    assert frequency == pytest.approx(4.5e9)


def test_gain_outside_the_band_is_ignored():
    gain = np.full_like(FREQUENCY, 10.0)
    gain[FREQUENCY < 2.95e9] = 4.0
    gain[FREQUENCY > 5.05e9] = 16.0
    assert band_departure(FREQUENCY, gain)[0] == pytest.approx(0.0)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_code_in_both_orders(order):
    values = {0: (0.4, 3e9), 1: (0.9, 5e9)}
    per_code = {code: values[code] for code in order}
    assert worst_code(per_code) == (1, 0.9, 5e9)


def test_sweep_without_a_4ghz_point_fails():
    frequency = np.linspace(2.05e9, 6.95e9, 50)
    with pytest.raises(MeasurementError):
        band_departure(frequency, np.zeros_like(frequency))


def test_sweep_short_of_the_band_fails():
    frequency = np.linspace(3.5e9, 4.5e9, 11)
    with pytest.raises(MeasurementError):
        band_departure(frequency, np.zeros_like(frequency))


def test_unequal_arrays_fail():
    with pytest.raises(MeasurementError):
        band_departure(FREQUENCY, np.zeros(10))


def test_no_codes_fail():
    with pytest.raises(MeasurementError):
        worst_code({})


def write_code(folder, code, gain_db):
    gain = 10 ** (gain_db / 20) * np.exp(1j * 0.3)
    lines = [" frequency lna_gain lna_gain"]
    lines += [f" {f:.10e} {g.real:.10e} {g.imag:.10e}" for f, g in zip(FREQUENCY, gain)]
    (folder / f"flat_{code:04b}").write_text("\n".join(lines) + "\n")


def test_main_reads_every_code(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for code in range(16):
        write_code(tmp_path, code, bowl(0.0, 0.1 * (1 + (code == 11))) + code * 0.2)
    lna_flatness.main()
    out = capsys.readouterr().out
    assert "lna_flatness_worst_code = 11" in out
    assert "lna_flatness_db = 0.200" in out
    assert "lna_gain_4ghz_code8_db = 11.600" in out


def test_main_fails_on_a_missing_code(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for code in range(15):
        write_code(tmp_path, code, bowl(0.0, 0.1))
    with pytest.raises(MeasurementError):
        lna_flatness.main()


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for code in range(16):
        write_code(tmp_path, code, bowl(0.0, 0.1))
    path = tmp_path / "flat_0101"
    path.write_text(path.read_text().replace("e+09", "e+O9", 1))
    with pytest.raises(MeasurementError):
        lna_flatness.main()
