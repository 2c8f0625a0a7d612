import sys

from benches.codes import code_file
from plavro.gain import worst
from plavro.ngspice import read_wrdata
from plavro.stability import mu_min

CODES = (0, 7, 8, 15)
S_PARAMETERS = ["s_1_1", "s_1_2", "s_2_1", "s_2_2"]


def main():
    per_code = {}
    for code in CODES:
        data = read_wrdata(code_file("mu", code), S_PARAMETERS, complex_values=True)
        per_code[code] = float(mu_min(*(data[name] for name in S_PARAMETERS)))
        print(f"mu_code{code} = {per_code[code]:.4f}")
    code, value = worst(per_code, lower_is_worse=True)
    print(f"mu_worst_code = {code}")
    print(f"mu_min = {value:.4f}")


if __name__ == "__main__":
    sys.exit(main())
