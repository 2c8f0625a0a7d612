import numpy as np
import pytest

from benches.bench_times import session_seconds
from benches.gain_law import law_db, law_figures
from benches.power import mean_power
from benches.startup import settling_time, startup_time
from benches.trim_yield import trimmable
from benches.yield_report import samples
from plavro.errors import MeasurementError


def test_trimmable_needs_gain_window_and_match():
    gains = {0: 5.0, 1: 6.2, 2: 7.6}
    s11 = {0: -12.0, 1: -6.5, 2: -9.0}
    # code 1 is in the window but its match fails, code 2 is 1.6 dB away
    assert trimmable(6.1, gains, s11) == []
    assert trimmable(7.0, gains, s11) == [2]
    assert trimmable(5.5, gains, s11) == [0]


def test_trimmable_window_edges_in_both_directions():
    s11 = {0: -10.0, 1: -10.0}
    assert trimmable(6.0, {0: 5.0, 1: 7.0}, s11) == [0, 1]
    assert trimmable(6.0, {0: 7.0, 1: 4.9}, s11) == [0]


def test_settling_time_of_a_late_step():
    time = np.linspace(0.0, 13e-6, 1301)
    current = np.where(time < 11.5e-6, 1e-6, 8e-3)
    assert settling_time(time, current, 10e-6) == pytest.approx(1.5e-6, abs=2e-8)


def test_settling_before_the_ramp_end_is_zero():
    time = np.linspace(0.0, 13e-6, 1301)
    current = np.where(time < 9e-6, 1e-6, 8e-3)
    assert settling_time(time, current, 10e-6) == 0.0


def test_a_bias_that_never_starts_reports_the_whole_record():
    time = np.linspace(0.0, 13e-6, 1301)
    current = np.full_like(time, 20e-6)
    delay, started = startup_time(time, current)
    assert not started
    assert delay == pytest.approx(3e-6)


def test_settling_needs_a_record_past_the_ramp():
    time = np.linspace(0.0, 9e-6, 100)
    with pytest.raises(MeasurementError):
        settling_time(time, np.ones_like(time), 10e-6)


def test_mean_power_of_a_known_waveform():
    time = np.linspace(0.0, 10e-9, 10001)
    current = 5e-3 + 1e-3 * np.sin(2 * np.pi * 1e9 * time)
    voltage = np.full_like(time, 1.8)
    assert mean_power(time, current, voltage, 2e-9, 10e-9) == pytest.approx(9e-3, rel=1e-4)


def test_mean_power_window_outside_the_record_fails():
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        mean_power(time, time, time, 5e-9, 12e-9)


def test_gain_law_figures_of_the_ideal_law():
    gains = 6.0 + law_db(np.arange(16))
    low, high, deviation, bottom, top = law_figures(gains)
    assert deviation == pytest.approx(0.0, abs=1e-12)
    assert bottom == pytest.approx(20 * np.log10(29 / 37))
    assert top == pytest.approx(20 * np.log10(44 / 37))
    assert low == pytest.approx(20 * np.log10(44 / 43))
    assert high == pytest.approx(20 * np.log10(30 / 29))


def test_gain_law_sees_a_negative_step():
    gains = 6.0 + law_db(np.arange(16))
    gains[8] -= 0.5
    low, high, deviation, _, _ = law_figures(gains)
    assert low < 0
    assert deviation == pytest.approx(0.5, abs=1e-9)


def test_session_seconds_reads_the_last_rusage(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 1.5\nmore\nTotal analysis time (seconds) = 7.25\n")
    assert session_seconds(log) == 7.25


def test_session_without_rusage_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("No. of Data Rows : 3\n")
    with pytest.raises(SystemExit):
        session_seconds(log)


def test_yield_report_without_samples_fails(tmp_path):
    with pytest.raises(MeasurementError):
        samples(tmp_path)


def write_chain_record(path, rf_amplitude, if_amplitude, if_sign=1.0):
    time = np.linspace(0.0, 30e-9, 30001)
    rf = rf_amplitude * np.sin(2 * np.pi * 4e9 * time)
    half = if_sign * if_amplitude / 2 * np.sin(2 * np.pi * 100e6 * time)
    rows = np.column_stack([time, rf, 1.4 + half, 1.4 - half])
    header = "time v(rf_in) v(if_p) v(if_n)"
    np.savetxt(path, rows, header=header, comments="")


def test_conversion_gain_of_a_known_record(tmp_path):
    from benches.chain import conversion_gain

    write_chain_record(tmp_path / "chain", 1e-3, 4e-3)
    gain, port, output = conversion_gain(tmp_path / "chain", 4e9)
    assert port == pytest.approx(1e-3, rel=1e-3)
    assert output == pytest.approx(4e-3, rel=1e-3)
    assert gain == pytest.approx(20 * np.log10(4), abs=0.01)


def test_conversion_gain_reads_the_difference_not_one_side(tmp_path):
    from benches.chain import conversion_gain

    write_chain_record(tmp_path / "chain", 1e-3, 4e-3, if_sign=-1.0)
    gain, _, _ = conversion_gain(tmp_path / "chain", 4e9)
    assert gain == pytest.approx(20 * np.log10(4), abs=0.01)
    write_chain_record(tmp_path / "chain", 4e-3, 1e-3)
    gain, _, _ = conversion_gain(tmp_path / "chain", 4e9)
    assert gain == pytest.approx(-20 * np.log10(4), abs=0.01)


def test_conversion_gain_of_a_missing_record_fails(tmp_path):
    from benches.chain import conversion_gain

    with pytest.raises(MeasurementError):
        conversion_gain(tmp_path / "chain", 4e9)


SHOW_TABLE = """show_code 0000
 BSIM4v5: Berkeley Short Channel IGFET Model-4
     device m.xlna.xtrim.xmfix[0 m.xlna.xcore.xm1.msky130
      model xlna.xtrim.xmfix[0]:n xlna.xcore.xm1:nshort
         gm           0.002           0.05
     device m.xlna.xtrim.xmon3[7 m.xlna.xtrim.xmoff3[0
         gm           0.003           1e-12
show_code 1000
     device m.xlna.xtrim.xmfix[0
         gm           0.004
"""


def test_cascode_gm_sums_only_cascode_devices_of_the_code():
    from benches.nf_breakdown import cascode_gm

    assert cascode_gm(SHOW_TABLE, 0) == pytest.approx(0.005, rel=1e-9)
    assert cascode_gm(SHOW_TABLE, 8) == pytest.approx(0.004, rel=1e-9)


def test_cascode_gm_without_a_table_fails():
    from benches.nf_breakdown import cascode_gm

    with pytest.raises(MeasurementError):
        cascode_gm(SHOW_TABLE, 15)


def test_group_shares_add_up_and_name_their_groups():
    from benches.nf_breakdown import group_shares

    names = ["onoise_spectrum", "onoise_rsource", "onoise.m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8",
             "onoise.m.xlna.xcore.xm1.msky130_fd_pr__nfet_01v8.id",
             "onoise.m.xlna.xtrim.xmon3[2].msky130_fd_pr__nfet_01v8"]
    row = [2.0, 1.0, 1.0, 0.9, np.sqrt(2.0)]
    shares = group_shares(names, row)
    assert shares["source"] == pytest.approx(0.25)
    assert shares["m1"] == pytest.approx(0.25)
    assert shares["steering"] == pytest.approx(0.5)
    assert shares["other"] == pytest.approx(0.0, abs=1e-12)


def write_if_record(path, positive, negative):
    time = np.linspace(0.0, 30e-9, 6001)
    ripple = 0.02 * np.sin(2 * np.pi * 3.9e9 * time)
    rows = ["time v(if_p) v(if_n)"]
    rows += [f"{t:.6e} {positive + r:.9e} {negative - r:.9e}" for t, r in zip(time, ripple)]
    path.write_text("\n".join(rows) + "\n")


def test_if_offset_keeps_its_sign(tmp_path):
    from benches.if_offset import if_offset
    write_if_record(tmp_path / "a", 1.503, 1.497)
    offset, common = if_offset(tmp_path / "a")
    assert offset == pytest.approx(6e-3, abs=1e-6)
    assert common == pytest.approx(1.5, abs=1e-6)
    write_if_record(tmp_path / "b", 1.497, 1.503)
    assert if_offset(tmp_path / "b")[0] == pytest.approx(-6e-3, abs=1e-6)


def test_if_offset_of_a_missing_record_fails(tmp_path):
    from benches.if_offset import if_offset
    with pytest.raises(MeasurementError):
        if_offset(tmp_path / "none")


def test_group_shares_count_the_load_resistor_apart_from_the_coils():
    from benches.nf_breakdown import group_shares

    names = ["onoise_spectrum", "onoise_rsource", "onoise_r.xlna.xcore.xrl[3].rbody",
             "onoise_r.xlna.xcore.xrl[3].rhead", "onoise_r.xlna.xcore.xrl[3].rbody_thermal",
             "onoise_r.xlna.xld.rloss", "onoise.m.xlna.xtrim.xmon0.msky130_fd_pr__nfet_01v8",
             "onoise.m.xlna.xtrim.xmfix[12].msky130_fd_pr__nfet_01v8"]
    row = [2.0, 1.0, 1.0, 1.0, 1.0, 0.5, 0.5, np.sqrt(0.5)]
    shares = group_shares(names, row)
    assert shares["load_resistor"] == pytest.approx(0.5)
    assert shares["coils"] == pytest.approx(0.0625)
    assert shares["steering"] == pytest.approx(0.0625)
    assert shares["fixed_slice"] == pytest.approx(0.125)
    assert shares["other"] == pytest.approx(0.0, abs=1e-12)


def test_worst_over_bands_in_both_orders():
    from benches.gain_law import worst_over_bands
    first, second = (0.21, 0.28, 0.05), (0.19, 0.31, 0.12)
    assert worst_over_bands([first, second]) == (0.19, 0.31, 0.12)
    assert worst_over_bands([second, first]) == (0.19, 0.31, 0.12)
    # a negative step is the least step
    assert worst_over_bands([first, (-0.02, 0.25, 0.3)])[0] == -0.02


def test_worst_over_no_bands_fails():
    from benches.gain_law import worst_over_bands
    with pytest.raises(MeasurementError):
        worst_over_bands([])
