class MeasurementError(Exception):
    """A figure cannot be given because the run does not support it."""
