from collections.abc import Mapping

import numpy as np

from plavro.checks import number, real_array, scalar_or_array
from plavro.errors import MeasurementError


def gain_db(output_amplitude, input_amplitude):
    """Voltage gain in dB from two amplitudes (scalars or arrays)."""
    output_amplitude = real_array(output_amplitude, "output amplitude", positive=True)
    input_amplitude = real_array(input_amplitude, "input amplitude", positive=True)
    return scalar_or_array(20.0 * np.log10(output_amplitude / input_amplitude))


def worst(values, lower_is_worse=True):
    """Return (key, value) of the worst figure in a sweep.

    Values can be a sequence, keyed by position, or a mapping such as corner
    name to figure. The first of equal worst values is returned.
    """
    if values is None:
        raise MeasurementError("no values to pick the worst from")
    items = list(values.items() if isinstance(values, Mapping) else enumerate(values))
    if not items:
        raise MeasurementError("no values to pick the worst from")
    items = [(key, number(value, f"value at {key!r}")) for key, value in items]
    pick = min if lower_is_worse else max
    return pick(items, key=lambda item: item[1])
