import os
import sys
from pathlib import Path

import numpy as np

from plavro.errors import MeasurementError
from plavro.ngspice import read_wrdata

RAMP_END = 10e-6
BAND = 0.1
# every block runs from the bias, so a macro that has not started draws only leakage
STARTED_A = 1e-3


def settling_time(time, current, start, band=BAND):
    """Time after start when the current last leaves the band about its final value.

    The final value is the mean over the last 5% of the record. A current that
    is inside the band from the start on gives 0.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 20 or time[-1] <= start:
        raise MeasurementError("record ends before the supply ramp does")
    tail = time >= time[-1] - 0.05 * (time[-1] - start)
    final = float(np.mean(current[tail]))
    if not np.isfinite(final) or final == 0.0:
        raise MeasurementError(f"final supply current is {final}")
    outside = np.abs(current - final) > band * abs(final)
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if late.size == 0:
        return 0.0
    last = late[-1]
    if last + 1 >= time.size:
        raise MeasurementError("supply current never settles within the record")
    return float(time[last + 1] - start)


def startup_time(time, current, start=RAMP_END, started=STARTED_A):
    """Start-up time after the ramp, or the whole record after it where the bias never starts."""
    if current[-1] < started:
        return float(time[-1] - start), False
    return settling_time(time, current, start), True


def main():
    run = Path(os.environ["SIGNOFF_DIR"])
    data = read_wrdata(run / "startup", ["vsup#branch"])
    current = -data["vsup#branch"]
    delay, started = startup_time(data["time"], current)
    print(f"supply_final_ma = {current[-1] * 1e3:.4g}")
    print(f"started = {int(started)}")
    print(f"startup_time_us = {delay * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(main())
