import sys

import numpy as np

from benches.codes import CODES, code_file
from benches.gain_law import BANDS, law_db
from plavro.errors import MeasurementError
from plavro.ngspice import read_wrdata


def share_table():
    """Share of the test current reaching lna_out, in dB, by code and frequency."""
    table = {}
    for code in CODES:
        data = read_wrdata(code_file("share", code), ["share"], complex_values=True)
        magnitude = np.abs(data["share"])
        if np.any(magnitude <= 0):
            raise MeasurementError(f"code {code}: no current reaches lna_out")
        table[code] = dict(zip(data["frequency"], 20 * np.log10(magnitude)))
    return table


def law_error_db(shares_db, code, top=15):
    """Share at a code relative to the top code, less the steering law, in dB."""
    shares_db = np.asarray(shares_db, dtype=float)
    if shares_db.shape != (top + 1,):
        raise MeasurementError(f"expected {top + 1} codes, got {shares_db.shape}")
    return float(shares_db[code] - shares_db[top] - law_db(code, reference=top))


def main():
    table = share_table()
    for frequency, label in BANDS.items():
        shares = [table[code][frequency] for code in CODES]
        steps = np.diff(shares)
        print(f"trim_law_{label}_share_code8_db = {shares[8]:.4f}")
        print(f"trim_law_{label}_code8_error_db = {law_error_db(shares, 8):.4f}")
        print(f"trim_law_{label}_code0_error_db = {law_error_db(shares, 0):.4f}")
        print(f"trim_law_{label}_min_step_db = {steps.min():.4f}")
        print(f"trim_law_{label}_max_step_db = {steps.max():.4f}")


if __name__ == "__main__":
    sys.exit(main())
