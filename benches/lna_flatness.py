import sys

import numpy as np

from benches.codes import CODES, code_file
from plavro.errors import MeasurementError
from plavro.ngspice import read_wrdata

BAND = (3e9, 5e9)
CENTRE = 4e9


def band_departure(frequency, gain_db):
    """Largest departure, in dB and unsigned, of the band's gain from its value at the centre.

    Returns the departure and the frequency where it occurs. The sweep must
    hold the centre frequency and reach both band edges.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if frequency.shape != gain_db.shape or frequency.size == 0:
        raise MeasurementError("frequency and gain must be equal, non-empty arrays")
    tolerance = 1e-6 * CENTRE
    centre = np.nonzero(np.abs(frequency - CENTRE) < tolerance)[0]
    if centre.size != 1:
        raise MeasurementError(f"the sweep holds no single {CENTRE / 1e9:g} GHz point")
    if frequency.min() > BAND[0] + tolerance or frequency.max() < BAND[1] - tolerance:
        raise MeasurementError(f"the sweep from {frequency.min():g} to {frequency.max():g} Hz misses the band")
    inside = (frequency >= BAND[0] - tolerance) & (frequency <= BAND[1] + tolerance)
    departure = np.abs(gain_db[inside] - gain_db[centre[0]])
    worst = int(np.argmax(departure))
    return float(departure[worst]), float(frequency[inside][worst])


def worst_code(per_code):
    """Code, departure and frequency of the largest departure; the first of equal ones wins."""
    if not per_code:
        raise MeasurementError("no codes to compare")
    code = max(per_code, key=lambda key: per_code[key][0])
    return code, *per_code[code]


def main():
    per_code, centre_gain = {}, {}
    for code in CODES:
        data = read_wrdata(code_file("flat", code), ["lna_gain"], complex_values=True)
        gain_db = 20 * np.log10(np.abs(data["lna_gain"]))
        per_code[code] = band_departure(data["frequency"], gain_db)
        centre = np.argmin(np.abs(data["frequency"] - CENTRE))
        centre_gain[code] = float(gain_db[centre])
        print(f"lna_flatness_code{code}_db = {per_code[code][0]:.3f}")
    code, departure, frequency = worst_code(per_code)
    print(f"lna_flatness_worst_code = {code}")
    print(f"lna_flatness_worst_ghz = {frequency / 1e9:.2f}")
    print(f"lna_flatness_db = {departure:.3f}")
    print(f"lna_gain_4ghz_code8_db = {centre_gain[8]:.3f}")


if __name__ == "__main__":
    sys.exit(main())
