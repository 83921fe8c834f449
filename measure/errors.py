"""Measurement errors"""


class MeasurementError(RuntimeError):
    """A measurement that cannot give a trustworthy number."""
