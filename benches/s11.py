import sys

import numpy as np

from benches.codes import CODES, code_file
from plavro.gain import worst
from plavro.ngspice import read_wrdata


def worst_s11_db(path):
    """Largest S11 in dB over a sweep written by wrdata."""
    data = read_wrdata(path, ["s_1_1"], complex_values=True)
    return float(np.max(20 * np.log10(np.abs(data["s_1_1"]))))


def main():
    per_code = {}
    for code in CODES:
        per_code[code] = worst_s11_db(code_file("s11", code))
        print(f"s11_code{code}_db = {per_code[code]:.3f}")
    code, value = worst(per_code, lower_is_worse=False)
    print(f"s11_worst_code = {code}")
    print(f"s11_max_db = {value:.3f}")


if __name__ == "__main__":
    sys.exit(main())
