import sys
from pathlib import Path

import numpy as np

from benches.codes import CODES, run_folder
from plavro.gain import worst
from plavro.ngspice import read_wrdata
from plavro.noise import noise_figure_db, source_temperature

SOURCE_OHM = 50.0


def noise_figures(folder):
    """Noise figure spectra of every code written by the nf deck in folder.

    Returns the frequencies, a dict of spectra in dB by code, and the source
    resistor's temperature, which must be 290 K at every code.
    """
    spectra = {}
    temperature = None
    frequency = None
    for code in CODES:
        data = read_wrdata(Path(folder) / f"nf_{code:04b}",
                           ["inoise_spectrum", "onoise_spectrum", "onoise_rsource"])
        gain = data["onoise_spectrum"] / data["inoise_spectrum"]
        temperature = source_temperature(data["onoise_rsource"] / gain, SOURCE_OHM)
        spectra[code] = np.atleast_1d(noise_figure_db(data["inoise_spectrum"], SOURCE_OHM))
        frequency = data["frequency"]
    return frequency, spectra, temperature


def main():
    _, spectra, temperature = noise_figures(run_folder())
    per_code = {code: float(np.max(spectrum)) for code, spectrum in spectra.items()}
    for code, value in per_code.items():
        print(f"nf_code{code}_db = {value:.3f}")
    print(f"source_temperature_k = {temperature:.2f}")
    code, value = worst(per_code, lower_is_worse=False)
    print(f"nf_worst_code = {code}")
    print(f"nf_max_db = {value:.3f}")


if __name__ == "__main__":
    sys.exit(main())
