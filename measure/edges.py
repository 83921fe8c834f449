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


def delay(time, trigger, trigger_level, trigger_rising, signal, level, rising):
    """Time from the one trigger crossing to the signal's first crossing after it."""
    time = np.asarray(time, dtype=float)
    trigger = np.asarray(trigger, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or trigger.size != time.size or signal.size != time.size:
        raise MeasurementError("waveforms are empty or differ in length")
    if not (np.all(np.isfinite(trigger)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveforms hold non-finite values")
    start = single_edge(time, trigger, trigger_level, trigger_rising)
    found = [t for t in crossings(time, signal, level, rising) if t > start]
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"signal does not {direction} through {level:g} after the trigger at {start:g} s")
    return found[0] - start
