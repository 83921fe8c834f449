"""Supply loss: the fall of a supply and the gate events after it"""

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError


def supply_fall(time, supply, start_share=0.99, end_share=0.01):
    """Times at which a supply leaves start_share of its first level and reaches end_share of it, falling."""
    time = np.asarray(time, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if time.size < 2 or supply.size != time.size:
        raise MeasurementError("supply and time are empty or differ in length")
    if not np.all(np.isfinite(supply)):
        raise MeasurementError("supply holds non-finite values")
    level = float(supply[0])
    if not level > 0:
        raise MeasurementError(f"supply starts at {level:g} V, not on")
    starts = crossings(time, supply, start_share * level, rising=False)
    ends = crossings(time, supply, end_share * level, rising=False)
    if starts.size == 0 or ends.size == 0:
        raise MeasurementError(f"supply does not fall from {level:g} V to {end_share * level:g} V")
    if crossings(time, supply, end_share * level, rising=True).size:
        raise MeasurementError("supply comes back after its fall")
    return float(starts[0]), float(ends[0])


def first_below(time, signal, level, after):
    """First time after a moment at which a signal is below a level (at once if it already is)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or signal.size != time.size or not np.all(np.isfinite(signal)):
        raise MeasurementError("signal is empty, garbled or differs in length from time")
    if not time[0] <= after < time[-1]:
        raise MeasurementError(f"{after:g} s lies outside the run")
    if np.interp(after, time, signal) < level:
        return float(after)
    found = [t for t in crossings(time, signal, level, rising=False) if t > after]
    if not found:
        raise MeasurementError(f"signal stays at or over {level:g} V after {after:g} s")
    return float(found[0])


def on_for_good(time, signal, level, after):
    """Time after a moment from which a signal stays over a level (a number or a waveform), and whether it got there.

    A signal that is not over its level at the end of the run gives the
    run's end and False: it came on no earlier than that.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), signal.shape)
    if time.size < 2 or signal.size != time.size or not np.all(np.isfinite(signal)) or not np.all(np.isfinite(level)):
        raise MeasurementError("signal is empty, garbled or differs in length from time")
    if not time[0] <= after < time[-1]:
        raise MeasurementError(f"{after:g} s lies outside the run")
    if signal[-1] <= level[-1]:
        return float(time[-1]), False
    found = [t for t in crossings(time, signal - level, 0.0, rising=True) if t > after]
    return (float(found[-1]) if found else float(after)), True
