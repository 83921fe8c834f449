"""Control pin levels"""

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError


def switching_level(time, pin, line, level, rising):
    """Pin voltage at the one time the line it drives crosses level in one direction."""
    found = crossings(time, line, level, rising)
    if len(found) != 1:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"the line makes {len(found)} {direction}s through {level:g} V, not one")
    return float(np.interp(found[0], time, pin))


def input_capacitance(current, frequency, voltage=1.0):
    """Capacitance of a pin from its complex current under an AC drive of the given amplitude."""
    current = complex(current)
    if not (np.isfinite(current.real) and np.isfinite(current.imag)) or frequency <= 0:
        raise MeasurementError(f"current {current} A at {frequency} Hz gives no capacitance")
    return abs(current.imag) / (2 * np.pi * frequency * voltage)
