"""Gain compression"""

import numpy as np

from measure.errors import MeasurementError


def available_power_amplitude(power_dbm, resistance=50.0):
    """Peak EMF of a source with resistance that delivers power_dbm into a match."""
    power = 1e-3 * 10 ** (power_dbm / 10)
    return float(np.sqrt(8 * resistance * power))


def compression_db(small_out, small_in, large_out, large_in):
    """Drop of the large-signal gain below the small-signal gain (positive when compressed)."""
    amplitudes = np.abs([small_out, small_in, large_out, large_in])
    if np.any(amplitudes <= 0) or not np.all(np.isfinite(amplitudes)):
        raise MeasurementError("amplitudes must be positive and finite")
    small_gain = amplitudes[0] / amplitudes[1]
    large_gain = amplitudes[2] / amplitudes[3]
    return float(20 * np.log10(small_gain / large_gain))
