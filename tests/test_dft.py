import math

import numpy as np
import pytest

from plavro import MeasurementError
from plavro.dft import tone_amplitude, tone_phasor
from plavro.ngspice import read_wrdata


def ragged_time(stop, count, seed=7):
    """Sorted time points with uneven steps, as a transient run gives."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate(([0.0], np.cumsum(steps) / np.sum(steps) * stop))


def test_sine_amplitude():
    time = ragged_time(20e-9, 8000)
    values = 0.37 * np.sin(2 * math.pi * 4e9 * time)

    assert tone_amplitude(time, values, 4e9, 5e-9, 15e-9) == pytest.approx(0.37, rel=1e-3)


def test_cosine_leads_sine():
    time = ragged_time(10e-9, 4000)
    cosine = tone_phasor(time, np.cos(2 * math.pi * 3e9 * time), 3e9, 0.0, 10e-9)
    sine = tone_phasor(time, np.sin(2 * math.pi * 3e9 * time), 3e9, 0.0, 10e-9)

    assert np.degrees(np.angle(cosine)) == pytest.approx(0.0, abs=0.1)
    assert np.degrees(np.angle(sine)) == pytest.approx(-90.0, abs=0.1)
    assert np.degrees(np.angle(cosine / sine)) == pytest.approx(90.0, abs=0.1)


def test_phase_of_shifted_tone():
    time = ragged_time(10e-9, 4000)
    values = 2.0 * np.cos(2 * math.pi * 1e9 * time + math.radians(30))

    phasor = tone_phasor(time, values, 1e9, 2e-9, 7e-9)

    assert abs(phasor) == pytest.approx(2.0, rel=1e-3)
    assert np.degrees(np.angle(phasor)) == pytest.approx(30.0, abs=0.1)


def test_two_tones_separated():
    time = ragged_time(20e-9, 16000)
    values = 0.5 * np.sin(2 * math.pi * 100e6 * time) + 0.02 * np.cos(2 * math.pi * 4e9 * time)

    assert tone_amplitude(time, values, 100e6, 0.0, 10e-9) == pytest.approx(0.5, rel=1e-3)
    assert tone_amplitude(time, values, 4e9, 0.0, 10e-9) == pytest.approx(0.02, rel=1e-3)
    assert tone_amplitude(time, values, 2e9, 0.0, 10e-9) < 1e-5


def test_high_harmonic_does_not_alias():
    # on a grid of 64 points a period the 63rd harmonic folds onto the fundamental
    time = ragged_time(10e-9, 16000)
    values = 0.5 * np.cos(2 * math.pi * 100e6 * time) + 0.3 * np.cos(2 * math.pi * 6.3e9 * time)

    assert tone_amplitude(time, values, 100e6, 0.0, 10e-9) == pytest.approx(0.5, rel=1e-3)


def test_dc_offset_rejected():
    time = ragged_time(10e-9, 4000)
    values = 1.2 + 0.1 * np.sin(2 * math.pi * 1e9 * time)

    assert tone_amplitude(time, values, 1e9, 0.0, 10e-9) == pytest.approx(0.1, rel=1e-3)


def test_rc_transient_matches_ac(cases):
    tran = read_wrdata(cases / "rc_tran.txt", ["v(in)", "v(out)"])
    ac = read_wrdata(cases / "rc_ac.txt", ["v(out)"], complex_values=True)
    source = tone_phasor(tran["time"], tran["v(in)"], 1e6, 1e-6, 2e-6)
    output = tone_phasor(tran["time"], tran["v(out)"], 1e6, 1e-6, 2e-6)

    assert abs(source) == pytest.approx(1.0, rel=1e-3)
    response = output / source
    expected = ac["v(out)"][2]
    assert abs(response) == pytest.approx(abs(expected), rel=1e-3)
    assert np.degrees(np.angle(response)) == pytest.approx(np.degrees(np.angle(expected)), abs=0.1)


# bad windows and data

def test_partial_period_fails():
    time = ragged_time(10e-9, 4000)
    values = np.sin(2 * math.pi * 1e9 * time)

    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_phasor(time, values, 1e9, 0.0, 7.5e-9)


def test_window_shorter_than_a_period_fails():
    time = ragged_time(10e-9, 4000)

    with pytest.raises(MeasurementError, match="not a whole number"):
        tone_phasor(time, np.sin(2 * math.pi * 100e6 * time), 100e6, 0.0, 4e-9)


@pytest.mark.parametrize("start, stop", [(-1e-9, 4e-9), (6e-9, 11e-9)])
def test_window_outside_data_fails(start, stop):
    time = ragged_time(10e-9, 4000)

    with pytest.raises(MeasurementError, match="outside the data"):
        tone_phasor(time, np.sin(2 * math.pi * 1e9 * time), 1e9, start, stop)


def test_reversed_window_fails():
    time = ragged_time(10e-9, 4000)

    with pytest.raises(MeasurementError, match="empty"):
        tone_phasor(time, np.sin(2 * math.pi * 1e9 * time), 1e9, 5e-9, 0.0)


def test_nan_sample_fails():
    time = ragged_time(10e-9, 4000)
    values = np.sin(2 * math.pi * 1e9 * time)
    values[100] = np.nan

    with pytest.raises(MeasurementError, match="NaN"):
        tone_phasor(time, values, 1e9, 0.0, 5e-9)


def test_unequal_lengths_fail():
    time = ragged_time(10e-9, 4000)

    with pytest.raises(MeasurementError, match="equal length"):
        tone_phasor(time, np.zeros(10), 1e9, 0.0, 5e-9)


def test_unsorted_time_fails():
    time = ragged_time(10e-9, 4000)[::-1]

    with pytest.raises(MeasurementError, match="increasing"):
        tone_phasor(time, np.zeros_like(time), 1e9, 0.0, 5e-9)


@pytest.mark.parametrize("frequency", [0.0, -1e9, float("nan"), "1e9", None])
def test_bad_frequency_fails(frequency):
    time = ragged_time(10e-9, 4000)

    with pytest.raises(MeasurementError, match="frequency"):
        tone_phasor(time, np.zeros_like(time), frequency, 0.0, 5e-9)


def test_empty_data_fails():
    with pytest.raises(MeasurementError, match="empty"):
        tone_phasor([], [], 1e9, 0.0, 5e-9)


def test_window_mean_of_a_ramp_and_an_offset_sine():
    from plavro.dft import window_mean
    time = np.linspace(0.0, 10e-9, 5001)
    assert window_mean(time, 2.0 * time / 10e-9, 0.0, 10e-9) == pytest.approx(1.0, rel=1e-6)
    # whole periods of a sine leave the offset alone, and the sign is kept
    sine = -0.3 + 0.5 * np.sin(2 * np.pi * 1e9 * time)
    assert window_mean(time, sine, 2e-9, 8e-9) == pytest.approx(-0.3, abs=1e-6)


def test_window_mean_outside_the_record_fails():
    from plavro.dft import window_mean
    time = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 5e-9, 12e-9)
    with pytest.raises(MeasurementError):
        window_mean(time, time[:50], 1e-9, 2e-9)
