import os
import sys
from pathlib import Path

from plavro.dft import tone_amplitude
from plavro.errors import MeasurementError
from plavro.linearity import available_power_dbm, floor_margin_db, two_tone_intercepts
from plavro.ngspice import read_wrdata

SOURCE_OHM = 50.0
RF_HZ = (4.000e9, 4.025e9)
IF_HZ = (100e6, 125e6)
# the window starts at 50 ns because the coupling and bias nodes settle slowly, and a
# window from 10 ns moved the third-order products by up to 2.7 dB at ss_n40C_1v62
WINDOW = (50e-9, 90e-9)
# seventh-order products, next to the third-order ones and empty down to the floor
FLOOR_HZ = {75e6: 25e6, 150e6: 200e6}
TONE_TOLERANCE_DB = 0.1


def tone_powers(data):
    """Available power in dBm of each source tone, from the emf of its own generator."""
    time = data["time"]
    emfs = (data["v(rf_mid)"], data["v(rf_src)"] - data["v(rf_mid)"])
    return [
        available_power_dbm(tone_amplitude(time, emf, frequency, *WINDOW), SOURCE_OHM)
        for emf, frequency in zip(emfs, RF_HZ)
    ]


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "iip3",
                       ["v(rf_mid)", "v(rf_src)", "v(if_p)", "v(if_n)"])
    time = data["time"]
    output = data["v(if_p)"] - data["v(if_n)"]

    powers = tone_powers(data)
    if abs(powers[0] - powers[1]) > TONE_TOLERANCE_DB:
        raise MeasurementError(f"source tones differ: {powers[0]:.3f} and {powers[1]:.3f} dBm")
    input_dbm = sum(powers) / 2
    lower, upper, amplitudes = two_tone_intercepts(time, output, *IF_HZ, input_dbm, *WINDOW)

    print(f"tone_dbm = {input_dbm:.3f}")
    for frequency, amplitude in amplitudes.items():
        print(f"if_{frequency / 1e6:.0f}mhz_uv = {amplitude * 1e6:.5g}")
    for product, empty in FLOOR_HZ.items():
        floor = tone_amplitude(time, output, empty, *WINDOW)
        print(f"floor_{empty / 1e6:.0f}mhz_uv = {floor * 1e6:.5g}")
        margin = floor_margin_db(amplitudes[product], floor)
        print(f"im3_{product / 1e6:.0f}mhz_over_floor_db = {margin:.2f}")
    print(f"iip3_lower_dbm = {lower:.3f}")
    print(f"iip3_upper_dbm = {upper:.3f}")
    print(f"iip3_dbm = {min(lower, upper):.3f}")


if __name__ == "__main__":
    try:
        sys.exit(main())
    except MeasurementError as error:
        sys.exit(f"iip3: {error}")
