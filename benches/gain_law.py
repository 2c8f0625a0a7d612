import sys

import numpy as np

from benches.codes import CODES, code_file
from plavro.errors import MeasurementError
from plavro.ngspice import read_wrdata

FIXED_UNITS = 29
BANDS = {3e9: "3ghz", 4e9: "4ghz", 5e9: "5ghz"}


def law_db(code, reference=8, fixed=FIXED_UNITS):
    """Gain of the steering cascode relative to the reference code, in dB."""
    return 20 * np.log10((fixed + code) / (fixed + reference))


def gain_table():
    table = {}
    for code in CODES:
        data = read_wrdata(code_file("gain", code), ["lna_gain"], complex_values=True)
        table[code] = dict(zip(data["frequency"], 20 * np.log10(np.abs(data["lna_gain"]))))
    return table


def law_figures(gains):
    """Steps and deviation from the law for gains listed by code 0 to 15."""
    gains = np.asarray(gains, dtype=float)
    steps = np.diff(gains)
    relative = gains - gains[8]
    deviation = relative - law_db(np.arange(len(gains)))
    return steps.min(), steps.max(), np.abs(deviation).max(), relative[0], relative[-1]


def worst_over_bands(figures):
    """Least step, largest step and largest deviation over the bands' law_figures."""
    if not figures:
        raise MeasurementError("no bands to compare")
    return (min(figure[0] for figure in figures), max(figure[1] for figure in figures),
            max(figure[2] for figure in figures))


def main():
    table = gain_table()
    figures = []
    for frequency, label in BANDS.items():
        gains = [table[code][frequency] for code in CODES]
        low, high, deviation, bottom, top = law_figures(gains)
        figures.append((low, high, deviation))
        for code, gain in zip(CODES, gains):
            print(f"gain_law_{label}_code{code}_db = {gain:.4f}")
        print(f"gain_law_{label}_min_step_db = {low:.4f}")
        print(f"gain_law_{label}_max_step_db = {high:.4f}")
        print(f"gain_law_{label}_max_deviation_db = {deviation:.4f}")
        print(f"gain_law_{label}_range_low_db = {bottom:.4f}")
        print(f"gain_law_{label}_range_high_db = {top:.4f}")
    low, high, deviation = worst_over_bands(figures)
    print(f"gain_law_min_step_db = {low:.4f}")
    print(f"gain_law_max_step_db = {high:.4f}")
    print(f"gain_law_max_deviation_db = {deviation:.4f}")


if __name__ == "__main__":
    sys.exit(main())
