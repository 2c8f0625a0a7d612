import sys

import numpy as np

from benches.codes import CODES, code_file
from plavro.gain import worst
from plavro.ngspice import read_wrdata
from plavro.noise import noise_figure_db, source_temperature

SOURCE_OHM = 50.0


def main():
    per_code = {}
    for code in CODES:
        data = read_wrdata(code_file("nf", code),
                           ["inoise_spectrum", "onoise_spectrum", "onoise_rsource"])
        gain = data["onoise_spectrum"] / data["inoise_spectrum"]
        temperature = source_temperature(data["onoise_rsource"] / gain, SOURCE_OHM)
        figure = noise_figure_db(data["inoise_spectrum"], SOURCE_OHM)
        per_code[code] = float(np.max(figure))
        print(f"nf_code{code}_db = {per_code[code]:.3f}")
    print(f"source_temperature_k = {temperature:.2f}")
    code, value = worst(per_code, lower_is_worse=False)
    print(f"nf_worst_code = {code}")
    print(f"nf_max_db = {value:.3f}")


if __name__ == "__main__":
    sys.exit(main())
