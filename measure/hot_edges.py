"""Hot edges: one-period power, gate events and step ordering"""

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError
from measure.spectrum import uniform


def core_net(waves, name, macro="xdut"):
    """A net of the macro's core by its schematic (x.xcore.n) or its extracted flat name (x.xcore_n)."""
    found = [net for net in (f"{macro}.xcore.{name}", f"{macro}.xcore_{name}") if net in waves]
    if len(found) != 1:
        raise MeasurementError(f"core net {name} is {'missing' if not found else 'named twice'} in the run")
    return found[0]


def period_average(time, signal, frequency, start, stop, points_per_period=64, square=False):
    """Mean of a waveform (or of its square) over a sliding window of one carrier period.

    Returns the window centres and the mean at each.
    """
    period = 1.0 / frequency
    periods = int(np.floor((stop - start) / period + 1e-9))
    if periods < 2:
        raise MeasurementError("averaging window holds fewer than two periods")
    if not np.all(np.isfinite(np.asarray(signal, dtype=float))):
        raise MeasurementError("waveform holds non-finite values")
    grid, samples = uniform(time, signal, start, start + periods * period, periods * points_per_period)
    if not np.all(np.isfinite(samples)):
        raise MeasurementError("waveform holds non-finite values")
    if square:
        samples = samples ** 2

    # average over one period by running sums
    sums = np.concatenate(([0.0], np.cumsum(samples)))
    window = points_per_period
    mean = (sums[window:] - sums[:-window]) / window
    centres = grid[: mean.size] + 0.5 * (window - 1) * (grid[1] - grid[0])
    return centres, mean


def period_power(time, signal, frequency, start, stop, resistance=50.0):
    """Mean of v^2 / R over a sliding window of one carrier period, in W."""
    if resistance <= 0:
        raise MeasurementError("load resistance must be positive")
    centres, square = period_average(time, signal, frequency, start, stop, square=True)
    return centres, square / resistance


def dbm(watts):
    """Power in dBm; zero or negative power is no level."""
    if not watts > 0:
        raise MeasurementError(f"power {watts:g} W has no level in dBm")
    return float(10 * np.log10(watts / 1e-3))


def peak_between(centres, power, start, stop):
    """Largest one-period power with its window centre between start and stop."""
    centres = np.asarray(centres, dtype=float)
    power = np.asarray(power, dtype=float)
    inside = (centres >= start) & (centres <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no power windows between {start:g} and {stop:g} s")
    index = int(np.argmax(np.where(inside, power, -np.inf)))
    return float(power[index]), float(centres[index])


def power_at(centres, power, when):
    """One-period power of the window centred at a moment."""
    centres = np.asarray(centres, dtype=float)
    if not centres[0] <= when <= centres[-1]:
        raise MeasurementError(f"{when:g} s lies outside the power windows {centres[0]:g} to {centres[-1]:g} s")
    return float(np.interp(when, centres, power))


def settled_power(centres, power, start, stop, drift_db):
    """Mean one-period power over a stretch that must not drift.

    The stretch is split in halves; halves further apart than drift_db mean
    the run is not settled there, which is an error, not a level.
    """
    centres = np.asarray(centres, dtype=float)
    power = np.asarray(power, dtype=float)
    middle = 0.5 * (start + stop)
    first = power[(centres >= start) & (centres < middle)]
    second = power[(centres >= middle) & (centres <= stop)]
    if first.size < 2 or second.size < 2:
        raise MeasurementError(f"too few power windows between {start:g} and {stop:g} s")
    drift = 10 * np.log10(np.mean(second) / np.mean(first))
    if abs(drift) > drift_db:
        raise MeasurementError(f"power drifts {drift:+.2f} dB between {start:g} and {stop:g} s: not settled")
    return float(np.mean(power[(centres >= start) & (centres <= stop)]))


def first_crossing(time, signal, level, rising, after, before=np.inf):
    """First time after a moment that signal crosses level (a number or a waveform).

    A level given as a waveform follows a moving rail; none found is an error.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), signal.shape)
    if time.size < 2 or signal.size != time.size:
        raise MeasurementError("waveforms are empty or differ in length")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(level))):
        raise MeasurementError("waveforms hold non-finite values")
    found = [t for t in crossings(time, signal - level, 0.0, rising) if after < t <= before]
    if not found:
        direction = "rise" if rising else "fall"
        raise MeasurementError(f"signal does not {direction} through its level between {after:g} and {before:g} s")
    return float(found[0])


def already(time, signal, level, rising, after):
    """Whether the signal is already past its level at a moment (so the event has happened)."""
    value = float(np.interp(after, time, signal))
    level_value = float(np.interp(after, time, np.broadcast_to(level, np.shape(signal))))
    return value >= level_value if rising else value <= level_value


def event_time(time, signal, level, rising, after, before=np.inf):
    """Time at which the signal is past its level for good after a moment.

    The last crossing into the far side before the window ends counts, so a
    gate that dips back and crosses again is taken at its last crossing.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    level = np.broadcast_to(np.asarray(level, dtype=float), signal.shape)
    inside = (time > after) & (time <= before)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no data between {after:g} and {before:g} s")
    end = time[inside][-1]
    if not already(time, signal, level, rising, end):
        direction = "above" if rising else "below"
        raise MeasurementError(f"signal is not {direction} its level at {end:g} s")
    found = [t for t in crossings(time, signal - level, 0.0, rising) if after < t <= end]
    if not found:
        if already(time, signal, level, rising, after):
            return float(after)
        raise MeasurementError("signal never crosses its level")
    return float(found[-1])


def step_margin(ready, starts):
    """Ordering margin of one step: the earliest dependent event less the latest one it waits on.

    ready and starts map event names to times; positive means in order.
    """
    if not ready or not starts:
        raise MeasurementError("a step needs events on both sides")
    values = list(ready.values()) + list(starts.values())
    if not all(np.isfinite(value) for value in values):
        raise MeasurementError("an event time is not finite")
    return float(min(starts.values()) - max(ready.values()))


def rail_deviation(centres, rail, when, settled):
    """Share by which a one-period mean rail differs from its settled value at a moment."""
    if not settled > 0:
        raise MeasurementError(f"settled rail {settled:g} V is not a level")
    centres = np.asarray(centres, dtype=float)
    if not centres[0] <= when <= centres[-1]:
        raise MeasurementError(f"{when:g} s lies outside the rail windows {centres[0]:g} to {centres[-1]:g} s")
    return float(abs(np.interp(when, centres, rail) - settled) / settled)
