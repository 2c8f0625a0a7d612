import math

import numpy as np
import pytest

from plavro import MeasurementError
from plavro.linearity import (
    available_power_dbm,
    dsb_noise_figure_db,
    floor_margin_db,
    intercept_dbm,
    third_order_products,
    two_tone_intercepts,
)
from plavro.noise import BOLTZMANN

SOURCE = 50.0
LOW_HZ, HIGH_HZ = 100e6, 125e6
WINDOW = (10e-9, 50e-9)
THERMAL = 4 * BOLTZMANN * 290.0 * SOURCE


def cubic_two_tone(amplitude, linear, cubic, step=4e-12, stop=50e-9):
    """Time and output of y = a1 x + a3 x^3 driven by two equal tones."""
    time = np.arange(0.0, stop + step / 2, step)
    drive = amplitude * (np.cos(2 * math.pi * LOW_HZ * time) + np.cos(2 * math.pi * HIGH_HZ * time))
    return time, linear * drive + cubic * drive**3


def closed_form_dbm(linear, cubic):
    return available_power_dbm(math.sqrt(4.0 / 3.0 * abs(linear / cubic)), SOURCE)


def test_minus_30_dbm_from_50_ohm():
    assert available_power_dbm(20e-3, SOURCE) == pytest.approx(-30.0, abs=1e-9)
    assert available_power_dbm(6.325e-3, SOURCE) == pytest.approx(-40.0, abs=1e-3)


def test_products_of_the_bench_tones():
    assert third_order_products(LOW_HZ, HIGH_HZ) == pytest.approx((75e6, 150e6))


@pytest.mark.parametrize("linear, cubic", [(4.0, -2.0), (4.0, 2.0), (0.5, -0.05)])
def test_cubic_gives_closed_form_intercept(linear, cubic):
    expected = closed_form_dbm(linear, cubic)
    amplitude = math.sqrt(4.0 / 3.0 * abs(linear / cubic)) * 10 ** (-30 / 20)
    time, output = cubic_two_tone(amplitude, linear, cubic)

    lower, upper, amplitudes = two_tone_intercepts(
        time, output, LOW_HZ, HIGH_HZ, available_power_dbm(amplitude, SOURCE), *WINDOW
    )

    assert lower == pytest.approx(expected, abs=0.1)
    assert upper == pytest.approx(expected, abs=0.1)
    assert amplitudes[75e6] == pytest.approx(0.75 * abs(cubic) * amplitude**3, rel=1e-3)


def test_intercept_does_not_follow_the_drive():
    linear, cubic = 2.0, -0.5
    results = []
    for backoff_db in (25.0, 35.0, 45.0):
        amplitude = math.sqrt(4.0 / 3.0 * abs(linear / cubic)) * 10 ** (-backoff_db / 20)
        time, output = cubic_two_tone(amplitude, linear, cubic)
        results.append(two_tone_intercepts(
            time, output, LOW_HZ, HIGH_HZ, available_power_dbm(amplitude, SOURCE), *WINDOW
        )[0])

    assert max(results) - min(results) < 0.1


def test_swapped_amplitudes_give_a_different_intercept():
    right = intercept_dbm(-30.0, 0.06, 0.0006)
    swapped = intercept_dbm(-30.0, 0.0006, 0.06)

    assert right == pytest.approx(-10.0)
    assert swapped == pytest.approx(-50.0)


@pytest.mark.parametrize(
    "input_dbm, fundamental, product",
    [(None, 1.0, 0.01), (-30.0, None, 0.01), (-30.0, 1.0, None), (float("nan"), 1.0, 0.01),
     (-30.0, 0.0, 0.01), (-30.0, 1.0, 0.0), (-30.0, -1.0, 0.01), ("-30", 1.0, 0.01),
     (-30.0, 1.0, 1j), (-30.0, [], 0.01)],
)
def test_bad_intercept_inputs_fail(input_dbm, fundamental, product):
    with pytest.raises(MeasurementError):
        intercept_dbm(input_dbm, fundamental, product)


@pytest.mark.parametrize(
    "low_hz, high_hz", [(125e6, 100e6), (100e6, 100e6), (0.0, 25e6), (50e6, 125e6), (None, 125e6)]
)
def test_bad_tone_pairs_fail(low_hz, high_hz):
    with pytest.raises(MeasurementError):
        third_order_products(low_hz, high_hz)


def test_garbled_waveform_fails():
    time, output = cubic_two_tone(0.02, 4.0, -2.0)
    output[100] = np.nan

    with pytest.raises(MeasurementError):
        two_tone_intercepts(time, output, LOW_HZ, HIGH_HZ, -30.0, *WINDOW)
    with pytest.raises(MeasurementError):
        two_tone_intercepts(time[:-5], output, LOW_HZ, HIGH_HZ, -30.0, *WINDOW)
    with pytest.raises(MeasurementError):
        two_tone_intercepts(None, output, LOW_HZ, HIGH_HZ, -30.0, *WINDOW)


def test_window_of_broken_periods_fails():
    time, output = cubic_two_tone(0.02, 4.0, -2.0)

    with pytest.raises(MeasurementError, match="whole number"):
        two_tone_intercepts(time, output, LOW_HZ, HIGH_HZ, -30.0, 10e-9, 45e-9)


def test_floor_margin():
    assert floor_margin_db(1e-3, 1e-6) == pytest.approx(60.0)
    assert floor_margin_db(1e-3, 0.0) == math.inf


@pytest.mark.parametrize("product, floor", [(1e-3, 2e-4), (1e-4, 1e-3)])
def test_product_near_the_floor_fails(product, floor):
    with pytest.raises(MeasurementError, match="above the floor"):
        floor_margin_db(product, floor)


@pytest.mark.parametrize("product, floor", [(0.0, 1e-6), (1e-3, -1e-6), (None, 1e-6), (1e-3, "x")])
def test_bad_floor_inputs_fail(product, floor):
    with pytest.raises(MeasurementError):
        floor_margin_db(product, floor)


def test_noiseless_lna_and_mixer_give_0_db():
    signal_gain, image_gain = 1.7, 1.4
    figure = dsb_noise_figure_db(
        2.0, THERMAL * signal_gain**2, THERMAL * image_gain**2, 0.0, signal_gain, image_gain
    )

    assert figure == pytest.approx(0.0, abs=1e-9)


def test_doubling_mixer_noise():
    # source noise 4kTR * (1 + 1) * 4 at the if, lna adds as much again, mixer 4kTR * 8
    gain = 2.0
    base = dsb_noise_figure_db(gain, 2 * THERMAL, 2 * THERMAL, 8 * THERMAL, 1.0, 1.0)
    doubled = dsb_noise_figure_db(gain, 2 * THERMAL, 2 * THERMAL, 16 * THERMAL, 1.0, 1.0)

    assert base == pytest.approx(10 * math.log10(3.0), abs=1e-9)
    assert doubled == pytest.approx(10 * math.log10(4.0), abs=1e-9)


def test_image_counts_as_much_as_the_signal():
    signal_only = dsb_noise_figure_db(1.0, 3 * THERMAL, THERMAL, 0.0, 1.0, 1.0)
    image_only = dsb_noise_figure_db(1.0, THERMAL, 3 * THERMAL, 0.0, 1.0, 1.0)

    assert signal_only == pytest.approx(image_only)
    assert signal_only == pytest.approx(10 * math.log10(2.0), abs=1e-9)


def test_lna_noise_below_its_source_fails():
    with pytest.raises(MeasurementError, match="below the noise of the source"):
        dsb_noise_figure_db(2.0, 0.5 * THERMAL, THERMAL, 0.0, 1.0, 1.0)


@pytest.mark.parametrize("position", range(6))
@pytest.mark.parametrize("bad", [None, float("nan"), "1e-18", -1.0])
def test_missing_or_bad_noise_input_fails(position, bad):
    arguments = [2.0, 2 * THERMAL, 2 * THERMAL, 8 * THERMAL, 1.0, 1.0]
    arguments[position] = bad

    with pytest.raises(MeasurementError):
        dsb_noise_figure_db(*arguments)


def test_bad_source_fails():
    with pytest.raises(MeasurementError):
        dsb_noise_figure_db(2.0, THERMAL, THERMAL, 0.0, 1.0, 1.0, source_resistance=0.0)
    with pytest.raises(MeasurementError):
        dsb_noise_figure_db(2.0, THERMAL, THERMAL, 0.0, 1.0, 1.0, temperature=None)


def test_compression_point_interpolates():
    from plavro.linearity import compression_point
    power = [-30.0, -20.0, -10.0, 0.0, 10.0]
    assert compression_point(power, [10.0, 10.0, 9.5, 8.5, 7.0]) == pytest.approx(-5.0)
    # a steeper fall moves the point down
    assert compression_point(power, [10.0, 9.8, 8.0, 6.0, 4.0]) == pytest.approx(-20.0 + 10.0 * 0.8 / 1.8)


def test_compression_point_refuses_bad_sweeps():
    from plavro.linearity import compression_point
    with pytest.raises(MeasurementError, match="never falls"):
        compression_point([-30.0, -20.0], [10.0, 9.5])
    with pytest.raises(MeasurementError, match="rise"):
        compression_point([-20.0, -30.0, -10.0], [10.0, 10.0, 8.0])
