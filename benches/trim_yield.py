import os
import sys
from pathlib import Path

import numpy as np

from benches.codes import CODES
from benches.s11 import worst_s11_db
from benches.session import corner_header, deck_body, run_deck
from plavro import process
from plavro.errors import MeasurementError
from plavro.gain import gain_db
from plavro.ngspice import read_wrdata

WINDOW_DB = 1.0
S11_LIMIT_DB = -7.0
PLAIN_TT = [
    f".lib {os.environ.get('PDK_ROOT', '/opt/pdk')}/sky130A/libs.tech/combined/sky130.lib.spice tt",
    ".temp 27",
    ".param vdd=1.8",
]


def lna_gain(folder, code):
    """LNA gain at 4 GHz from a file of one or more frequencies."""
    data = read_wrdata(folder / f"gain_{code:04b}", ["lna_gain"], complex_values=True)
    at = np.nonzero(np.isclose(data["frequency"], 4e9))[0]
    if at.size != 1:
        raise MeasurementError(f"{folder}: no single 4 GHz point for code {code}")
    return float(gain_db(np.abs(data["lna_gain"][at[0]]), 1.0))


def trimmable(reference, gains, s11):
    """Codes whose gain lies within the window of the reference with S11 met."""
    return [code for code in gains
            if abs(gains[code] - reference) <= WINDOW_DB and s11[code] <= S11_LIMIT_DB]


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    netlist = f".include {os.environ['SIGNOFF_NETLIST']}"

    # plain tt reference, no mismatch and no process draw
    reference_folder = run_deck(run / "reference", "plavro trim_yield reference",
                                PLAIN_TT + [netlist] + deck_body("benches/lna_gain.sp", {}))
    reference = lna_gain(reference_folder, 8)

    # sample: the kit's mismatch draw plus this sample's own process draw
    seed = int(os.environ["SIGNOFF_SEED"])
    sample = process.draw(seed)
    sample_folder = run_deck(run / "sample", f"plavro trim_yield sample, seed {seed}",
                             corner_header() + process.param_lines(sample)
                             + deck_body("benches/lna_codes.sp", {}))
    gains = {code: lna_gain(sample_folder, code) for code in CODES}
    s11 = {code: worst_s11_db(sample_folder / f"s11_{code:04b}") for code in CODES}
    codes = trimmable(reference, gains, s11)

    for line in process.describe(sample):
        print(line)
    print(f"reference_gain_db = {reference:.4f}")
    for code in CODES:
        print(f"gain_code{code}_db = {gains[code]:.4f}")
        print(f"s11_code{code}_db = {s11[code]:.3f}")
    print(f"trimmable_codes = {len(codes)}")
    print(f"trimmable = {int(bool(codes))}")


if __name__ == "__main__":
    sys.exit(main())
