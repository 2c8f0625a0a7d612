import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import least_squares

from plavro.checks import number, real_array
from plavro.errors import MeasurementError

MODULE = "plavro_rx"
CODES = range(16)

# bench if load: 10 kohm across the pair and 2 pF from each output to ground
IF_LOAD_OHM = 10e3
IF_LOAD_F = 2e-12

# lo source of the benches, 0 dBm available a side from 50 ohm
LO_SOURCE_V = 0.6325
LO_SOURCE_OHM = 50.0

# not fitted: at 0 dBm the lo port swings about 25 times this, so the quad switches hard
LO_KNEE_V = 0.03

# the lna fit weighs the band three times the skirts, and 4 GHz, where the trim lands, fifteen times
BAND_HZ = (2.9e9, 5.1e9)
SKIRT_WEIGHT = 0.3
TRIM_WEIGHT = 5.0
TRIM_HZ = 4e9

UNITS = {
    "r_in": "ohm", "f_match": "Hz", "q_match": "",
    "f_gate": "Hz", "q_gate": "", "f_gate2": "Hz", "q_gate2": "",
    "gm_lna": "S", "i_lna": "A", "w0": "",
    "r_load": "ohm", "l_load": "H", "c_load": "F",
    "gm_mix": "S", "i_tail": "A", "v_lo_knee": "V", "r_lo": "ohm",
    "r_if": "ohm", "c_if": "F", "i_supply": "A",
}


@dataclass
class LnaFit:
    gm_lna: float
    f_gate: float
    q_gate: float
    f_gate2: float
    q_gate2: float
    l_load: float
    c_load: float
    worst_error_db: float
    trim_error_db: float


@dataclass
class ModelCard:
    parameters: dict = field(default_factory=dict)

    def line(self, name="plavro_rx_fit"):
        missing = [key for key in UNITS if key not in self.parameters]
        if missing:
            raise MeasurementError(f"model card lacks {', '.join(missing)}")
        values = " ".join(f"{key}={number(self.parameters[key], key):.6e}" for key in UNITS)
        return f".model {name} {MODULE} {values}"


# model equations, as the Verilog-A module writes them

def steering(code, w0):
    return (w0 + np.asarray(code, dtype=float)) / (w0 + 15)


def band_pass(frequency, f0, q):
    frequency = np.asarray(frequency, dtype=float)
    return 1 / (1 + 1j * q * (frequency / f0 - f0 / frequency))


def load_impedance(frequency, r_load, l_load, c_load):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    series = r_load + 1j * omega * l_load
    return series / (1 + 1j * omega * c_load * series)


def lna_gain(frequency, code, card):
    """v(lna) over v(rf_in) of the model, complex."""
    p = card
    return (steering(code, p["w0"]) * p["gm_lna"]
            * band_pass(frequency, p["f_gate"], p["q_gate"])
            * band_pass(frequency, p["f_gate2"], p["q_gate2"])
            * load_impedance(frequency, p["r_load"], p["l_load"], p["c_load"]))


def port_impedance(frequency, r_in, f_match, q_match):
    """Series resonator: r_in at f_match, reactance q_match * r_in * (f/f0 - f0/f)."""
    frequency = np.asarray(frequency, dtype=float)
    return r_in + 1j * q_match * r_in * (frequency / f_match - f_match / frequency)


def switching_fundamental(amplitude, knee, points=4096):
    """First Fourier coefficient of tanh(amplitude * cos(theta) / knee), 4/pi for hard switching."""
    amplitude = number(amplitude, "lo amplitude")
    knee = number(knee, "lo knee")
    if amplitude <= 0 or knee <= 0:
        raise MeasurementError(f"lo amplitude and knee must be positive, got {amplitude:g} and {knee:g}")
    theta = (np.arange(points) + 0.5) * 2 * np.pi / points
    return 2 * float(np.mean(np.tanh(amplitude * np.cos(theta) / knee) * np.cos(theta)))


# fits

def fit_steering(gains):
    """W0 of the law (W0 + code)/(W0 + 15) from the gain magnitude at every code, least squares."""
    gains = real_array([abs(gains[code]) for code in CODES], "gain at each code")
    if np.any(gains <= 0):
        raise MeasurementError("gain magnitudes must be positive")
    ratio = gains / gains[15]
    codes = np.arange(16)
    spread = ratio - 1
    if np.sum(spread ** 2) == 0:
        raise MeasurementError("gain does not move with the code, no steering to fit")
    w0 = float(np.sum((codes - 15 * ratio) * spread) / np.sum(spread ** 2))
    if w0 <= 0:
        raise MeasurementError(f"steering fit gives W0 = {w0:g}, the gain must rise with the code")
    return w0


def fit_lna(frequency, gains, w0, r_load, starts=12):
    """Fit gm_lna, the two gate resonators and the load reactances to the lna gain at every code.

    gains maps each code to v(lna_out)/v(rf_in), complex, at the given frequencies.
    The magnitude in dB is fitted, weighted toward the band and 4 GHz, from a
    fixed set of starting points.
    """
    frequency = real_array(frequency, "frequency")
    if frequency.ndim != 1 or frequency.size < 8:
        raise MeasurementError("the lna fit needs at least 8 frequencies")
    if not np.any(np.isclose(frequency, TRIM_HZ)):
        raise MeasurementError("the lna fit needs a point at 4 GHz")
    measured = []
    for code in CODES:
        if code not in gains:
            raise MeasurementError(f"no lna gain at code {code}")
        values = np.asarray(gains[code])
        if values.shape != frequency.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
            raise MeasurementError(f"lna gain at code {code} is not a finite nonzero vector of the frequencies")
        measured.append(20 * np.log10(np.abs(values)))
    measured = np.array(measured)
    r_load = number(r_load, "r_load")

    weight = np.where((frequency >= BAND_HZ[0]) & (frequency <= BAND_HZ[1]), 1.0, SKIRT_WEIGHT)
    weight[np.isclose(frequency, TRIM_HZ)] = TRIM_WEIGHT
    law = 20 * np.log10(steering(np.arange(16), w0))[:, None]

    def model_db(log_values):
        gm, f1, q1, f2, q2, l_load, c_load = np.exp(log_values)
        shape = (gm * band_pass(frequency, f1, q1) * band_pass(frequency, f2, q2)
                 * load_impedance(frequency, r_load, l_load, c_load))
        return law + 20 * np.log10(np.abs(shape))

    def residual(log_values):
        return ((model_db(log_values) - measured) * weight).ravel()

    lower = np.log([1e-4, 1.5e9, 0.2, 1.5e9, 0.2, 0.05e-9, 0.01e-12])
    upper = np.log([10.0, 9e9, 10.0, 9e9, 10.0, 10e-9, 5e-12])
    best = None
    for start in range(starts):
        # the two resonators start either side of the band, staggered by the start number
        low = 2.5e9 + 0.1e9 * start
        high = 4.5e9 + 0.15e9 * start
        q = 0.8 + 0.3 * (start % 4)
        guess = np.log([0.1, low, q + 1, high, q, 0.7e-9, 0.3e-12])
        solution = least_squares(residual, guess, bounds=(lower, upper), max_nfev=3000)
        if best is None or solution.cost < best.cost:
            best = solution
    if best is None or not np.all(np.isfinite(best.x)):
        raise MeasurementError("the lna fit did not converge")
    error = model_db(best.x) - measured
    trim = np.isclose(frequency, TRIM_HZ)
    gm, f1, q1, f2, q2, l_load, c_load = np.exp(best.x)
    # the lower resonator is reported first
    if f2 < f1:
        f1, q1, f2, q2 = f2, q2, f1, q1
    return LnaFit(gm, f1, q1, f2, q2, l_load, c_load,
                  worst_error_db=float(np.max(np.abs(error))),
                  trim_error_db=float(np.max(np.abs(error[:, trim]))))


def fit_port(frequency, impedance):
    """r_in, f_match and q_match of the series resonator nearest the port impedance."""
    frequency = real_array(frequency, "frequency")
    impedance = np.asarray(impedance)
    if impedance.shape != frequency.shape or not np.all(np.isfinite(impedance)):
        raise MeasurementError("port impedance must be a finite vector of the frequencies")

    def residual(log_values):
        r_in, f_match, q_match = np.exp(log_values)
        model = port_impedance(frequency, r_in, f_match, q_match)
        # compared as reflection against 50 ohm, so that a poor match weighs no more than a good one
        error = (model - 50) / (model + 50) - (impedance - 50) / (impedance + 50)
        return np.concatenate([error.real, error.imag])

    guess = np.log([50.0, float(np.sqrt(frequency[0] * frequency[-1])), 1.0])
    lower = np.log([1.0, 0.5 * frequency[0], 0.01])
    upper = np.log([1e4, 2 * frequency[-1], 50.0])
    solution = least_squares(residual, guess, bounds=(lower, upper), max_nfev=2000)
    r_in, f_match, q_match = np.exp(solution.x)
    return float(r_in), float(f_match), float(q_match)


def if_load(z_low, z_high, f_low=50e6, f_high=300e6):
    """Each output's load resistance and capacitance from the differential impedance at two frequencies.

    z_low and z_high are magnitudes measured with the bench load (10 kohm
    across, 2 pF a side) in place, and one pole is assumed. Returns r_if,
    c_if and the pole frequency with the bench load.
    """
    z_low, z_high = number(z_low, "impedance at the low probe"), number(z_high, "impedance at the high probe")
    if not z_low > z_high > 0:
        raise MeasurementError(f"if impedance must fall with frequency, got {z_low:g} then {z_high:g} ohm")
    ratio = (z_low / z_high) ** 2
    pole_squared = (f_high ** 2 - ratio * f_low ** 2) / (ratio - 1)
    if pole_squared <= 0:
        raise MeasurementError("if impedance falls faster than one pole allows")
    pole = math.sqrt(pole_squared)
    differential = z_low * math.sqrt(1 + (f_low / pole) ** 2)
    if differential >= IF_LOAD_OHM:
        raise MeasurementError(f"if resistance {differential:g} ohm is not below the bench's 10 kohm")
    r_if = differential * IF_LOAD_OHM / (IF_LOAD_OHM - differential) / 2
    side = 2 / (2 * math.pi * pole * differential)
    return r_if, max(side - IF_LOAD_F, 0.0), pole


def mixer_gm(conversion_gain, lo_amplitude, knee, r_if, c_if, f_if=100e6):
    """gm_mix that gives the measured voltage conversion gain into the bench if load.

    The model's differential if voltage is gm_mix * c1 / 2 * v_rf times each
    output's differential-mode impedance, with c1 the switching fundamental.
    """
    conversion_gain = number(conversion_gain, "conversion gain")
    if conversion_gain <= 0:
        raise MeasurementError("conversion gain must be a positive ratio")
    c1 = switching_fundamental(lo_amplitude, knee)
    conductance = 1 / r_if + 2 / IF_LOAD_OHM + 2j * math.pi * f_if * (c_if + IF_LOAD_F)
    return conversion_gain / (c1 / 2 * abs(1 / conductance))


def lo_port_amplitude(r_lo):
    """Differential lo amplitude at the model's pins from the bench's two 50 ohm sources."""
    return 2 * LO_SOURCE_V * r_lo / (r_lo + LO_SOURCE_OHM)
