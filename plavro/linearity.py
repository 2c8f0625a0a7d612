import numpy as np

from plavro.checks import number, real_array, scalar_or_array
from plavro.dft import tone_amplitude
from plavro.errors import MeasurementError
from plavro.noise import BOLTZMANN

MILLIWATT = 1e-3
LEAST_FLOOR_MARGIN_DB = 20.0


def available_power_dbm(emf_amplitude, source_resistance):
    """Power in dBm that a sine of the given peak emf delivers into a matched load."""
    emf = real_array(emf_amplitude, "emf amplitude", positive=True)
    resistance = real_array(source_resistance, "source resistance", positive=True)
    return scalar_or_array(10.0 * np.log10(emf**2 / (8.0 * resistance) / MILLIWATT))


def intercept_dbm(input_dbm, fundamental, product):
    """Input-referred third-order intercept in dBm, P_in + (P_fund - P_im3)/2.

    input_dbm is the available power of each of the two equal tones, and
    fundamental and product are the output amplitudes of one tone and of its
    third-order product, in any common unit.
    """
    input_dbm = real_array(input_dbm, "input power")
    fundamental = real_array(fundamental, "fundamental amplitude", positive=True)
    product = real_array(product, "product amplitude", positive=True)
    return scalar_or_array(input_dbm + 10.0 * np.log10(fundamental / product))


def third_order_products(low_hz, high_hz):
    """Frequencies of the lower and upper third-order products of two tones."""
    low_hz = number(low_hz, "low tone")
    high_hz = number(high_hz, "high tone")
    if not 0.0 < low_hz < high_hz:
        raise MeasurementError(f"tones must satisfy 0 < low < high, got {low_hz:g} and {high_hz:g} Hz")
    lower, upper = 2.0 * low_hz - high_hz, 2.0 * high_hz - low_hz
    if lower <= 0.0:
        raise MeasurementError(
            f"tones of {low_hz:g} and {high_hz:g} Hz put the lower product at {lower:g} Hz"
        )
    return lower, upper


def two_tone_intercepts(time, output, low_hz, high_hz, input_dbm, start, stop):
    """Intercepts of the lower and upper pair from one output waveform.

    The lower pair is the tone at low_hz against its product at
    2*low_hz - high_hz, and the upper pair the tone at high_hz against
    2*high_hz - low_hz. The window must hold whole periods of all four.
    Returns (lower_dbm, upper_dbm, amplitudes), where amplitudes maps each
    frequency in Hz to its output amplitude.
    """
    lower_hz, upper_hz = third_order_products(low_hz, high_hz)
    amplitudes = {
        frequency: tone_amplitude(time, output, frequency, start, stop)
        for frequency in (lower_hz, low_hz, high_hz, upper_hz)
    }
    lower = intercept_dbm(input_dbm, amplitudes[low_hz], amplitudes[lower_hz])
    upper = intercept_dbm(input_dbm, amplitudes[high_hz], amplitudes[upper_hz])
    return lower, upper, amplitudes


def floor_margin_db(product, floor, least=LEAST_FLOOR_MARGIN_DB):
    """Ratio in dB of a product to the amplitude found in an empty bin.

    Raises when the margin is below least, because a product that close to
    the numerical floor of the transient is not a measurement.
    """
    product = number(product, "product amplitude")
    floor = number(floor, "floor amplitude")
    if product <= 0.0:
        raise MeasurementError(f"product amplitude must be positive, got {product:g}")
    if floor < 0.0:
        raise MeasurementError(f"floor amplitude must not be negative, got {floor:g}")
    if floor == 0.0:
        return float("inf")
    margin = 20.0 * np.log10(product / floor)
    if margin < least:
        raise MeasurementError(
            f"product of {product:.4g} is only {margin:.1f} dB above the floor of {floor:.4g}, "
            f"at least {least:g} dB is needed"
        )
    return float(margin)


def dsb_noise_figure_db(
    conversion_gain,
    signal_density,
    image_density,
    mixer_density,
    signal_gain,
    image_gain,
    source_resistance=50.0,
    temperature=290.0,
):
    """Double-sideband noise figure in dB of an lna followed by a mixer.

    F = [c^2 (S_lna(fs) + S_lna(fi)) + S_mix] / [c^2 4kTR (|A(fs)|^2 + |A(fi)|^2)]

    conversion_gain c is the voltage gain from the lna output to the if.
    signal_density and image_density are the lna output noise S_lna in V^2/Hz
    at the signal and image frequencies, source included, and signal_gain and
    image_gain the voltage gain |A| from the source emf to the lna output
    there. mixer_density S_mix is the mixer's own noise at the if in V^2/Hz.
    """
    gain = number(conversion_gain, "conversion gain")
    if gain <= 0.0:
        raise MeasurementError(f"conversion gain must be positive, got {gain:g}")
    lna = real_array([signal_density, image_density], "lna noise density", positive=True)
    mixer = number(mixer_density, "mixer noise density")
    if mixer < 0.0:
        raise MeasurementError(f"mixer noise density must not be negative, got {mixer:g}")
    gains = real_array([signal_gain, image_gain], "lna gain", positive=True)
    resistance = number(source_resistance, "source resistance")
    temperature = number(temperature, "temperature")
    if resistance <= 0.0 or temperature <= 0.0:
        raise MeasurementError(
            f"source resistance and temperature must be positive, got {resistance:g} and {temperature:g}"
        )

    source = 4.0 * BOLTZMANN * temperature * resistance * gains**2
    if np.any(lna < source * (1.0 - 1e-6)):
        raise MeasurementError(
            "lna output noise is below the noise of the source it carries, "
            "so the densities and gains do not belong together"
        )
    factor = (gain**2 * np.sum(lna) + mixer) / (gain**2 * np.sum(source))
    return float(10.0 * np.log10(factor))


def compression_point(input_dbm, gain_db, drop_db=1.0):
    """Input power in dBm where the gain has fallen drop_db below its value at the lowest power.

    The powers must rise, and the point is interpolated between the two sweep
    points either side of it.
    """
    power = real_array(input_dbm, "input power")
    gain = real_array(gain_db, "gain")
    if power.shape != gain.shape or power.ndim != 1 or power.size < 2:
        raise MeasurementError("input power and gain must be 1-D, of equal length and at least two points")
    if np.any(np.diff(power) <= 0):
        raise MeasurementError("input power must rise through the sweep")
    target = gain[0] - number(drop_db, "drop")
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        raise MeasurementError(
            f"gain never falls {drop_db:g} dB below its small-signal {gain[0]:.2f} dB up to {power[-1]:g} dBm"
        )
    index = below[0]
    fraction = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(power[index - 1] + fraction * (power[index] - power[index - 1]))
