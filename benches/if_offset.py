import os
import sys
from pathlib import Path

from plavro.dft import window_mean
from plavro.ngspice import read_wrdata

# 78 whole periods of the 3.9 GHz lo
WINDOW = (10e-9, 30e-9)


def if_offset(path):
    """DC difference and common mode of the IF outputs over the window, in volts."""
    data = read_wrdata(path, ["v(if_p)", "v(if_n)"])
    positive = window_mean(data["time"], data["v(if_p)"], *WINDOW)
    negative = window_mean(data["time"], data["v(if_n)"], *WINDOW)
    return positive - negative, (positive + negative) / 2


def main():
    offset, common = if_offset(Path(os.environ["SIGNOFF_DIR"]) / "if_offset")
    print(f"if_offset_mv = {offset * 1e3:.4f}")
    print(f"if_offset_abs_mv = {abs(offset) * 1e3:.4f}")
    print(f"if_common_mode_v = {common:.4f}")


if __name__ == "__main__":
    sys.exit(main())
