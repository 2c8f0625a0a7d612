import os
import sys
from pathlib import Path

import numpy as np

from benches.codes import CODES
from benches.nf import noise_figures
from benches.s11 import worst_s11_db
from benches.session import deck_body, run_deck
from benches.trim_yield import lna_gain
from plavro.errors import MeasurementError
from plavro.gain import worst
from plavro.gate_resistance import Contacting, Rule, add_gate_resistors, kit_poly_values, parallel_ohms

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# the generator's pad holds one contact, 0.11 um of gate-wide poly past the diffusion
NECK = 0.11
ONE_END = Contacting(ends=1, contacts=1, neck=NECK)

# the cascode units' pads hold two rows of contacts
UNIT_PADS = Contacting(ends=2, contacts=2, neck=NECK)

# M1's rows share the poly sheets between them: 97 contacts for the 60 finger ends of a gap
# between rows and 67 for the 30 of an outer gap, which gives the array the resistance of 1.8
# contacts at every finger end
M1_SHEETS = Contacting(ends=2, contacts=1.8, neck=NECK)

# contacting of the gate fingers as drawn by layout/lna_core.tcl and layout/trim_dac.tcl; the
# inverters keep the generator's single pad
CONTACTING = {
    "lna_core": [Rule(NFET, M1_SHEETS)],
    "trim_dac": [Rule(NFET, ONE_END, width=0.42), Rule(NFET, UNIT_PADS), Rule(PFET, ONE_END)],
}

# gate nets of the rf devices, whose resistance is printed
RF_GATES = {
    "lna_core": ["gate"],
    "trim_dac": ["gfix"] + [f"{side}{bit}" for side in ("gon", "goff") for bit in range(4)],
}

BUDGET_FREQUENCY = 5e9


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    sheet, contact = kit_poly_values(header.read_text())
    netlist, resistors = add_gate_resistors(Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
                                            CONTACTING, sheet, contact)
    cells = run / "cells_gate.spice"
    cells.write_text(netlist)
    print(f"poly_sheet_ohm = {sheet:.4g}")
    print(f"poly_contact_ohm = {contact:.4g}")
    print(f"gate_resistors = {len(resistors)}")
    gates = parallel_ohms(resistors)
    for cell, nets in RF_GATES.items():
        for net in nets:
            if (cell, net) not in gates:
                raise MeasurementError(f"{cell}: no device on gate net {net}")
            print(f"rgate_{cell}_{net}_ohm = {gates[cell, net]:.4g}")

    includes = [f".include {header}", f".include {cells}"]
    noise = run_deck(run / "nf", "plavro nf_gate: noise with the gate poly",
                     includes + deck_body("benches/nf.sp", {}))
    frequency, spectra, temperature = noise_figures(noise)
    per_code = {code: float(np.max(spectrum)) for code, spectrum in spectra.items()}
    at = np.nonzero(np.isclose(frequency, BUDGET_FREQUENCY))[0]
    if at.size != 1:
        raise MeasurementError(f"{noise}: no single {BUDGET_FREQUENCY / 1e9:g} GHz point")

    codes = run_deck(run / "codes", "plavro nf_gate: s11 and gain with the gate poly",
                     includes + deck_body("benches/lna_codes.sp", {}))
    s11 = {code: worst_s11_db(codes / f"s11_{code:04b}") for code in CODES}

    for code in CODES:
        print(f"nf_gate_code{code}_db = {per_code[code]:.3f}")
    print(f"source_temperature_k = {temperature:.2f}")
    print(f"nf_gate_code0_5ghz_db = {spectra[0][at[0]]:.3f}")
    code, value = worst(per_code, lower_is_worse=False)
    print(f"nf_gate_worst_code = {code}")
    print(f"nf_gate_max_db = {value:.3f}")
    code, value = worst(s11, lower_is_worse=False)
    print(f"s11_gate_worst_code = {code}")
    print(f"s11_gate_max_db = {value:.3f}")
    print(f"gain_gate_4ghz_code8_db = {lna_gain(codes, 8):.3f}")


if __name__ == "__main__":
    sys.exit(main())
