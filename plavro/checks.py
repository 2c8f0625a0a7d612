import numpy as np

from plavro.errors import MeasurementError


def real_array(data, name, positive=False):
    """Return data as a float array, raising unless every entry is finite."""
    if data is None:
        raise MeasurementError(f"{name} is missing")
    raw = np.asarray(data)
    if raw.dtype.kind == "c":
        raise MeasurementError(f"{name} is complex, a real quantity is needed")
    if raw.dtype.kind not in "iuf":
        raise MeasurementError(f"{name} {data!r} is not numeric")
    array = raw.astype(float)
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if np.any(np.isnan(array)):
        raise MeasurementError(f"{name} holds NaN")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds an infinite value")
    if positive and np.any(array <= 0.0):
        raise MeasurementError(f"{name} must be positive, got {data!r}")
    return array


def number(value, name):
    """Return a finite real scalar as a float."""
    if isinstance(value, (bool, np.bool_)) or not isinstance(value, (int, float, np.number)):
        raise MeasurementError(f"{name} {value!r} is not a number")
    if np.iscomplexobj(value):
        raise MeasurementError(f"{name} {value!r} is complex")
    value = float(value)
    if np.isnan(value):
        raise MeasurementError(f"{name} is NaN")
    if np.isinf(value):
        raise MeasurementError(f"{name} is infinite")
    return value


def scalar_or_array(result):
    return float(result) if np.ndim(result) == 0 else result
