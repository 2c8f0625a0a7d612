import os
import sys
from pathlib import Path

import numpy as np

from plavro.dft import window_mean
from plavro.ngspice import read_wrdata

LO_HZ = 3.9e9
PERIODS = 39
STOP = 12e-9


def mean_power(time, current, voltage, start, stop):
    """Mean of current times voltage over [start, stop]."""
    return window_mean(time, np.asarray(current) * np.asarray(voltage), start, stop)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(run / "power", ["vsup#branch", "v(vdd)"])
    start = STOP - PERIODS / LO_HZ
    power = mean_power(data["time"], -data["vsup#branch"], data["v(vdd)"], start, STOP)
    print(f"power_mw = {power * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(main())
