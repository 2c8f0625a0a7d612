import re
from pathlib import Path

import numpy as np

from benches.chain import WINDOW, conversion_gain
from benches.session import ROOT, corner_header, deck_body, run_deck
from plavro import model
from plavro.dft import tone_amplitude
from plavro.errors import MeasurementError
from plavro.ngspice import read_figures, read_wrdata

OSDI = ROOT / "build" / "model" / "plavro_rx.osdi"
PORT_BAND_HZ = (3e9, 5e9)
PROBE_A = 10e-6
PROBES_HZ = (50e6, 300e6)
MIXER_RF_HZ = 4e9


def figures_of(path, names):
    """The named 'name = number' figures of an ngspice log, each required."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: log not found")
    lines = [line for line in path.read_text().splitlines()
             if re.match(r"^\s*(" + "|".join(names) + r")\s*=", line)]
    if not lines:
        raise MeasurementError(f"{path}: none of {', '.join(names)} printed")
    found = read_figures("\n".join(lines))
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path}: {', '.join(missing)} not printed")
    return found


def characterise(folder, label, header=None):
    """Run the lna and mixer block simulations under one header and fit the model card.

    Returns the card and the fit's own figures (errors and block results).
    """
    folder = Path(folder)

    # lna gain and port impedance at every code, operating point at code 8
    lna_dir = run_deck(folder / "lna", f"plavro model fit, {label}, lna",
                       corner_header(header) + deck_body("benches/model_lna.sp", {}))
    op = figures_of(lna_dir / "deck.log", ["supply_ma", "lna_out_v", "m1_ma", "load_ohm"])
    gains = {}
    for code in model.CODES:
        data = read_wrdata(lna_dir / f"lna_{code:04b}", ["lna_gain", "port_z"], complex_values=True)
        frequency = data["frequency"]
        gains[code] = data["lna_gain"]
        if code == 8:
            port = (frequency >= PORT_BAND_HZ[0]) & (frequency <= PORT_BAND_HZ[1])
            r_in, f_match, q_match = model.fit_port(frequency[port], data["port_z"][port])
    trim = np.isclose(frequency, model.TRIM_HZ)
    w0 = model.fit_steering({code: gains[code][trim][0] for code in model.CODES})
    lna = model.fit_lna(frequency, gains, w0, op["load_ohm"])

    # mixer conversion gain, if load and lo port, the rf pin at the lna's output level
    mixer_dir = run_deck(folder / "mixer", f"plavro model fit, {label}, mixer",
                         corner_header(header) + deck_body("benches/model_mixer.sp", {
                             ".param flo=": f".param flo=3.9g frf=4g arf=12m rf_dc={op['lna_out_v']:.4f}",
                         }))
    core = figures_of(mixer_dir / "deck.log", ["core_ma"])
    lo = read_wrdata(mixer_dir / "lo_port", ["lo_z"], complex_values=True)
    gain_db, _, _ = conversion_gain(mixer_dir / "mixer", MIXER_RF_HZ, source="v(rf)")
    record = read_wrdata(mixer_dir / "mixer", ["v(if_p)", "v(if_n)"])
    difference = record["v(if_p)"] - record["v(if_n)"]
    z_low, z_high = (tone_amplitude(record["time"], difference, hz, *WINDOW) / PROBE_A for hz in PROBES_HZ)
    r_if, c_if, if_pole = model.if_load(z_low, z_high, *PROBES_HZ)
    r_lo = float(abs(lo["lo_z"][0]))
    gm_mix = model.mixer_gm(10 ** (gain_db / 20), model.lo_port_amplitude(r_lo), model.LO_KNEE_V, r_if, c_if)

    card = model.ModelCard({
        "r_in": r_in, "f_match": f_match, "q_match": q_match,
        "f_gate": lna.f_gate, "q_gate": lna.q_gate, "f_gate2": lna.f_gate2, "q_gate2": lna.q_gate2,
        "gm_lna": lna.gm_lna, "i_lna": op["m1_ma"] / 1e3, "w0": w0,
        "r_load": op["load_ohm"], "l_load": lna.l_load, "c_load": lna.c_load,
        "gm_mix": gm_mix, "i_tail": core["core_ma"] / 1e3, "v_lo_knee": model.LO_KNEE_V, "r_lo": r_lo,
        "r_if": r_if, "c_if": c_if, "i_supply": op["supply_ma"] / 1e3,
    })
    fit = {
        "lna_fit_worst_db": lna.worst_error_db,
        "lna_fit_4ghz_db": lna.trim_error_db,
        "mixer_gain_db": gain_db,
        "if_pole_mhz": if_pole / 1e6,
    }
    (folder / "model_card.spice").write_text(card.line() + "\n")
    return card, fit


class ModelChain:
    """The fitted model in the chain bench, one ngspice run a tone and code."""

    def __init__(self, folder, card, supply):
        if not OSDI.is_file():
            raise MeasurementError(f"{OSDI} not built, run make model")
        self.folder = Path(folder)
        self.card = card
        self.supply = supply
        self.gains = {}

    def gain(self, code, rf_hz, source_v=6.325e-3):
        key = (code, rf_hz, source_v)
        if key not in self.gains:
            self.gains[key] = self._run(code, rf_hz, source_v)
        return self.gains[key]

    def _run(self, code, rf_hz, source_v):
        folder = self.folder / f"code{code:02d}_{rf_hz / 1e9:g}ghz_{source_v * 1e3:g}mv"
        self._simulate(folder, "benches/model_chain.sp", {
            ".param rf_hz=": f".param rf_hz={rf_hz:g} if_hz=100e6 {bits_of(code)}",
            ".param supply=": f".param supply={self.supply:g} arf={source_v:g}",
        }, f"plavro model chain, code {code}, {rf_hz / 1e9:g} GHz")
        gain, _, _ = conversion_gain(folder / "chain", rf_hz)
        return gain

    def two_tone(self, code, source_v):
        """Folder of a two-tone run at 4.000 and 4.025 GHz, each tone of the given emf."""
        folder = self.folder / f"two_tone_code{code:02d}_{source_v * 1e3:g}mv"
        self._simulate(folder, "benches/model_iip3.sp", {
            ".param if_hz=": f".param if_hz=100e6 spacing_hz=25e6 lo_hz=3.9e9 {bits_of(code)}",
            ".param supply=": f".param supply={self.supply:g} arf={source_v:g}",
        }, f"plavro model two tones, code {code}")
        return folder

    def _simulate(self, folder, deck, replace, title):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "model_card.spice").write_text(self.card.line() + "\n")
        run_deck(folder, title, deck_body(deck, replace), init=[f"osdi '{OSDI}'"])
        # ngspice only warns of a parameter the module lacks, and would run on its default
        log = (folder / "deck.log").read_text()
        if "unrecognized parameter" in log or "Model issue" in log:
            raise MeasurementError(f"{folder}: the model card does not match the compiled module, see deck.log")


def bits_of(code):
    return " ".join(f"bit{bit}={(code >> bit) & 1}" for bit in range(4))


# the card's parameters as printed, in the units a designer reads them in
SHOWN = {"ohm": ("ohm", 1), "Hz": ("ghz", 1e-9), "": ("", 1), "S": ("ms", 1e3), "A": ("ma", 1e3),
         "H": ("nh", 1e9), "F": ("pf", 1e12), "V": ("mv", 1e3)}


def print_card(card, fit, prefix):
    for name, value in fit.items():
        print(f"{prefix}{name} = {value:.4f}")
    for name, value in card.parameters.items():
        unit, scale = SHOWN[model.UNITS[name]]
        print(f"{prefix}{name}{'_' + unit if unit else ''} = {value * scale:.5g}")
