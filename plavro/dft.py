import math

import numpy as np

from plavro.checks import number, real_array
from plavro.errors import MeasurementError

MIN_POINTS_PER_PERIOD = 64
PERIOD_TOLERANCE = 1e-6


def tone_phasor(time, values, frequency, start, stop):
    """Peak complex amplitude of one tone over a window of whole periods.

    The phase is referred to time zero, so A*cos(2*pi*f*t + phi) gives
    A*exp(1j*phi) and a sine gives a phase of -90 degrees.
    """
    time = real_array(time, "time")
    values = real_array(values, "values")
    if time.shape != values.shape or time.ndim != 1:
        raise MeasurementError(
            f"time and values must be 1-D and of equal length, got {time.shape} and {values.shape}"
        )
    if time.size < 2:
        raise MeasurementError("need at least two samples")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not in increasing order")
    frequency = number(frequency, "frequency")
    start = number(start, "window start")
    stop = number(stop, "window stop")
    if frequency <= 0:
        raise MeasurementError(f"frequency must be positive, got {frequency:g}")
    if stop <= start:
        raise MeasurementError(f"window [{start:g}, {stop:g}] is empty")

    # window bounds
    slack = 1e-9 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(
            f"window [{start:g}, {stop:g}] lies outside the data [{time[0]:g}, {time[-1]:g}]"
        )
    periods = (stop - start) * frequency
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise MeasurementError(
            f"window holds {periods:.9g} periods of {frequency:g} Hz, not a whole number"
        )

    # The grid is made as dense as the data on average rather than as fine as
    # the least step, because ngspice cuts its step to femtoseconds at breakpoints.
    inside = np.count_nonzero((time >= start) & (time <= stop))
    per_period = max(MIN_POINTS_PER_PERIOD, math.ceil(inside / whole))
    count = whole * per_period
    grid = start + (stop - start) * np.arange(count) / count
    samples = np.interp(grid, time, values)

    # single bin
    rotation = np.exp(-2j * np.pi * frequency * grid)
    return complex(2.0 * np.mean(samples * rotation))


def tone_amplitude(time, values, frequency, start, stop):
    """Peak amplitude of one tone, as tone_phasor but without the phase."""
    return abs(tone_phasor(time, values, frequency, start, stop))


def window_mean(time, values, start, stop, points=20001):
    """Mean of a record over [start, stop], by the trapezoid rule on a uniform grid."""
    time = real_array(time, "time")
    values = real_array(values, "values")
    if time.shape != values.shape or time.ndim != 1 or time.size < 2:
        raise MeasurementError(
            f"time and values must be 1-D, of equal length and at least two samples, "
            f"got {time.shape} and {values.shape}"
        )
    start = number(start, "window start")
    stop = number(stop, "window stop")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasurementError(f"window {start:.3g} to {stop:.3g} s is outside the record")
    grid = np.linspace(start, stop, points)
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))
