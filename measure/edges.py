"""Control edges"""

import numpy as np

from measure.errors import MeasurementError


def crossings(time, signal, level, rising):
    """Times at which signal crosses level in one direction (linear interpolation)."""
    time = np.asarray(time, dtype=float)
    above = np.asarray(signal, dtype=float) - level
    if rising:
        index = np.nonzero((above[:-1] < 0) & (above[1:] >= 0))[0]
    else:
        index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    fraction = above[index] / (above[index] - above[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def single_edge(time, signal, level, rising, after=0.0):
    """The one crossing after a time; none or several is an error."""
    found = [t for t in crossings(time, signal, level, rising) if t > after]
    if len(found) != 1:
        direction = "rising" if rising else "falling"
        raise MeasurementError(f"expected one {direction} edge after {after:g} s, found {len(found)}")
    return found[0]
