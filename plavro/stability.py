import numpy as np

from plavro.errors import MeasurementError


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky stability factor seen from the input port.

    The two-port is unconditionally stable where mu > 1. A unilateral
    two-port with S22 = 0 and |S11| < 1 gives inf.
    """
    s11, s12, s21, s22 = _parameters(s11, s12, s21, s22)
    delta = s11 * s22 - s12 * s21
    numerator = 1.0 - np.abs(s11) ** 2
    denominator = np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21)
    with np.errstate(divide="ignore", invalid="ignore"):
        factor = numerator / denominator
    if np.any(np.isnan(factor)):
        raise MeasurementError("mu is undefined where |S11| = 1 and the denominator is zero")
    return factor


def mu_min(s11, s12, s21, s22):
    """Least mu over a sweep."""
    return float(np.min(mu(s11, s12, s21, s22)))


def _parameters(*matrix):
    arrays = [np.atleast_1d(np.asarray(entry)) for entry in matrix]
    if any(array.dtype.kind not in "iufc" for array in arrays):
        raise MeasurementError("S-parameters are not numeric")
    arrays = [array.astype(complex) for array in arrays]
    shapes = {array.shape for array in arrays}
    if len(shapes) != 1:
        raise MeasurementError(f"S-parameters differ in shape: {sorted(shapes)}")
    if arrays[0].size == 0:
        raise MeasurementError("S-parameters are empty")
    for label, array in zip(("S11", "S12", "S21", "S22"), arrays):
        if not np.all(np.isfinite(array)):
            raise MeasurementError(f"{label} holds NaN or infinite values")
    return arrays
