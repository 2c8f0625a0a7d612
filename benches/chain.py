import os
import sys
from pathlib import Path

from plavro.dft import tone_amplitude
from plavro.gain import gain_db
from plavro.ngspice import read_wrdata

IF_HZ = 100e6
WINDOW = (10e-9, 30e-9)


def conversion_gain(path, rf_hz, source="v(rf_in)"):
    """Differential IF amplitude over the source amplitude, in dB, and both amplitudes.

    The source is the RF port unless another vector of the record is named.
    """
    data = read_wrdata(path, [source, "v(if_p)", "v(if_n)"])
    time = data["time"]
    port = tone_amplitude(time, data[source], rf_hz, *WINDOW)
    output = tone_amplitude(time, data["v(if_p)"] - data["v(if_n)"], IF_HZ, *WINDOW)
    return gain_db(output, port), port, output


def main():
    gain, port, output = conversion_gain(Path(os.environ["SIGNOFF_DIR"]) / "chain", 4e9)
    print(f"port_mv = {port * 1e3:.5g}")
    print(f"if_mv = {output * 1e3:.5g}")
    print(f"gain_db = {gain:.4f}")


if __name__ == "__main__":
    sys.exit(main())
