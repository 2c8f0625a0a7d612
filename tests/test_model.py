import math

import numpy as np
import pytest

from benches.model_fit import figures_of
from plavro import model
from plavro.errors import MeasurementError

CARD = {
    "r_in": 45.0, "f_match": 4.2e9, "q_match": 0.8,
    "f_gate": 2.8e9, "q_gate": 3.5, "f_gate2": 4.7e9, "q_gate2": 2.0,
    "gm_lna": 0.25, "i_lna": 8e-3, "w0": 28.0,
    "r_load": 23.0, "l_load": 1.4e-9, "c_load": 0.2e-12,
    "gm_mix": 6e-3, "i_tail": 1.2e-3, "v_lo_knee": 0.03, "r_lo": 50.0,
    "r_if": 400.0, "c_if": 0.1e-12, "i_supply": 13e-3,
}
FREQUENCY = np.linspace(2e9, 7e9, 51)


def synthetic_gains(card=CARD):
    return {code: model.lna_gain(FREQUENCY, code, card) for code in model.CODES}


def test_steering_law_ends():
    assert model.steering(15, 28.0) == pytest.approx(1.0)
    assert model.steering(0, 28.0) == pytest.approx(28.0 / 43.0)


def test_band_pass_peak_and_skirt():
    assert abs(model.band_pass(4e9, 4e9, 2.0)) == pytest.approx(1.0)
    # half power where q * (f/f0 - f0/f) = 1
    upper = 4e9 * (1 / 4 + math.sqrt(1 / 16 + 1))
    assert abs(model.band_pass(upper, 4e9, 2.0)) == pytest.approx(1 / math.sqrt(2), rel=1e-9)


def test_fit_steering_recovers_w0():
    gains = {code: 3.0 * (26.0 + code) / 41.0 for code in model.CODES}
    assert model.fit_steering(gains) == pytest.approx(26.0, rel=1e-9)


def test_fit_steering_refuses_flat_or_falling_gain():
    with pytest.raises(MeasurementError, match="does not move"):
        model.fit_steering({code: 2.0 for code in model.CODES})
    with pytest.raises(MeasurementError, match="rise with the code"):
        model.fit_steering({code: 3.0 - 0.1 * code for code in model.CODES})


def test_fit_steering_needs_every_code():
    gains = {code: 1.0 + code for code in range(15)}
    with pytest.raises(KeyError):
        model.fit_steering(gains)


def test_fit_lna_recovers_known_resonators():
    fit = model.fit_lna(FREQUENCY, synthetic_gains(), CARD["w0"], CARD["r_load"])
    assert fit.f_gate == pytest.approx(CARD["f_gate"], rel=0.01)
    assert fit.q_gate == pytest.approx(CARD["q_gate"], rel=0.01)
    assert fit.f_gate2 == pytest.approx(CARD["f_gate2"], rel=0.01)
    assert fit.q_gate2 == pytest.approx(CARD["q_gate2"], rel=0.01)
    assert fit.worst_error_db < 0.01


def test_fit_lna_orders_resonators_either_way():
    swapped = dict(CARD, f_gate=CARD["f_gate2"], q_gate=CARD["q_gate2"],
                   f_gate2=CARD["f_gate"], q_gate2=CARD["q_gate"])
    fit = model.fit_lna(FREQUENCY, synthetic_gains(swapped), CARD["w0"], CARD["r_load"])
    assert fit.f_gate < fit.f_gate2
    assert fit.f_gate == pytest.approx(CARD["f_gate"], rel=0.01)


def test_fit_lna_refuses_garbled_or_missing_data():
    gains = synthetic_gains()
    gains[5] = gains[5].copy()
    gains[5][10] = np.nan
    with pytest.raises(MeasurementError, match="code 5"):
        model.fit_lna(FREQUENCY, gains, 28.0, 23.0)
    gains = synthetic_gains()
    del gains[15]
    with pytest.raises(MeasurementError, match="code 15"):
        model.fit_lna(FREQUENCY, gains, 28.0, 23.0)
    with pytest.raises(MeasurementError, match="4 GHz"):
        model.fit_lna(FREQUENCY[:30] + 0.05e9, {c: g[:30] for c, g in synthetic_gains().items()}, 28.0, 23.0)


def test_fit_port_recovers_series_resonator():
    frequency = np.linspace(3e9, 5e9, 21)
    impedance = model.port_impedance(frequency, 45.0, 4.2e9, 0.8)
    r_in, f_match, q_match = model.fit_port(frequency, impedance)
    assert r_in == pytest.approx(45.0, rel=0.01)
    assert f_match == pytest.approx(4.2e9, rel=0.01)
    assert q_match == pytest.approx(0.8, rel=0.01)


def test_fit_port_refuses_short_vector():
    with pytest.raises(MeasurementError, match="port impedance"):
        model.fit_port(np.linspace(3e9, 5e9, 21), np.ones(20) * 50)


def test_switching_fundamental_limits():
    assert model.switching_fundamental(10.0, 0.01) == pytest.approx(4 / math.pi, rel=1e-3)
    # small drive is linear, tanh(x) near x
    assert model.switching_fundamental(1e-3, 1.0) == pytest.approx(1e-3, rel=1e-4)
    with pytest.raises(MeasurementError):
        model.switching_fundamental(0.0, 0.03)


def test_if_load_recovers_resistance_and_capacitance():
    r_if, c_if = 400.0, 0.1e-12

    def magnitude(f):
        admittance = 1 / r_if + 2 / model.IF_LOAD_OHM + 2j * math.pi * f * (c_if + model.IF_LOAD_F)
        # differential impedance is twice the differential-mode impedance of one side
        return 2 * abs(1 / admittance)

    found_r, found_c, pole = model.if_load(magnitude(50e6), magnitude(300e6))
    assert found_r == pytest.approx(r_if, rel=1e-6)
    assert found_c == pytest.approx(c_if, rel=1e-4)
    assert pole > 100e6


def test_if_load_refuses_rising_impedance():
    with pytest.raises(MeasurementError, match="fall"):
        model.if_load(400.0, 700.0)


def test_mixer_gm_round_trip():
    c1 = model.switching_fundamental(0.8, 0.03)
    conductance = 1 / 400.0 + 2 / model.IF_LOAD_OHM + 2j * math.pi * 100e6 * (0.1e-12 + model.IF_LOAD_F)
    gain = 6e-3 * c1 / 2 * abs(1 / conductance)
    assert model.mixer_gm(gain, 0.8, 0.03, 400.0, 0.1e-12) == pytest.approx(6e-3, rel=1e-9)
    # twice the gain needs twice the gm
    assert model.mixer_gm(2 * gain, 0.8, 0.03, 400.0, 0.1e-12) == pytest.approx(12e-3, rel=1e-9)


def test_model_card_line_and_missing_parameter():
    line = model.ModelCard(dict(CARD)).line()
    assert line.startswith(".model plavro_rx_fit plavro_rx ")
    assert "f_gate2=4.700000e+09" in line
    partial = dict(CARD)
    del partial["c_if"]
    with pytest.raises(MeasurementError, match="c_if"):
        model.ModelCard(partial).line()


def test_figures_of_log(cases):
    found = figures_of(cases / "model_lna.log", ["supply_ma", "m1_ma", "load_ohm"])
    assert found["m1_ma"] == pytest.approx(8.7434)
    assert found["load_ohm"] == pytest.approx(23.052)


def test_figures_of_missing_or_garbled(cases, tmp_path):
    with pytest.raises(MeasurementError, match="not found"):
        figures_of(tmp_path / "deck.log", ["m1_ma"])
    with pytest.raises(MeasurementError, match="NaN"):
        figures_of(cases / "model_lna_garbled.log", ["m1_ma"])
    with pytest.raises(MeasurementError, match="load_ma not printed"):
        figures_of(cases / "model_lna_garbled.log", ["supply_ma", "load_ma"])
