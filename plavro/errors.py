class MeasurementError(ValueError):
    """A measurement input is missing, empty, garbled or out of range."""
