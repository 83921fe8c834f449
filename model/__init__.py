"""OTTIS Python model of the switch"""

from measure.errors import MeasurementError


class ModelError(MeasurementError):
    """Characterisation data or a model solve that cannot give a trustworthy number."""


__all__ = ["ModelError"]
