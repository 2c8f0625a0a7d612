from plavro.errors import MeasurementError

__all__ = ["MeasurementError"]
