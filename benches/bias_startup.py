import os
import sys
from pathlib import Path

import numpy as np

from benches.startup import RAMP_END, startup_time
from plavro.ngspice import read_wrdata

RAMPED = ("vlna#branch", "vmix#branch", "vlo#branch")
RESTING = ("vrlna#branch", "vrmix#branch", "vrlo#branch")
# each output sinks about 100 uA into its diode once the core runs
STARTED_A = 10e-6


def worst_startup(time, currents, start):
    """Latest time after start at which any output current settles, and whether all started."""
    results = [startup_time(time, current, start, STARTED_A) for current in currents]
    return max(delay for delay, _ in results), all(started for _, started in results)


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(run / "bias_startup", RAMPED)
    rested = read_wrdata(run / "bias_restart", RESTING)
    time = data["time"]
    tail = time >= time[-1] - 0.05 * (time[-1] - RAMP_END)
    for name, label in zip(RAMPED, ("ib_lna", "ib_mix", "ib_lo")):
        print(f"{label}_ua = {np.mean(data[name][tail]) * 1e6:.4g}")
    ramp, started = worst_startup(time, [data[name] for name in RAMPED], RAMP_END)
    rest, restarted = worst_startup(rested["time"], [rested[name] for name in RESTING], 0.0)
    print(f"started = {int(started and restarted)}")
    print(f"startup_time_us = {ramp * 1e6:.4f}")
    print(f"restart_time_us = {rest * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
