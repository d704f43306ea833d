class MeasurementError(Exception):
    """Raised when a record or a reading cannot give the figure asked for."""
