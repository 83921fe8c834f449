"""Reversals: control events and the RX arm's exposure"""

from dataclasses import dataclass

import numpy as np

from measure.edges import crossings
from measure.errors import MeasurementError


@dataclass
class Event:
    """One control event: the first and last control crossings and the controls that moved."""

    start: float
    end: float
    controls: tuple

    @property
    def width(self):
        return self.end - self.start

    def describe(self):
        if len(self.controls) > 1:
            return f"request reversed after {self.width * 1e9:.2f} ns"
        return f"runt of {self.width * 1e9:.2f} ns on {self.controls[0].upper()}"


def control_events(time, controls, level, gap):
    """Events on the control lines: their crossings of level, grouped while less than gap apart.

    controls maps a control's name to its waveform. Every control that moves
    in an event must come back to its level before the event ends.
    """
    time = np.asarray(time, dtype=float)
    if time.size < 2 or not controls:
        raise MeasurementError("no control waveforms")
    marks = []
    for name, signal in controls.items():
        signal = np.asarray(signal, dtype=float)
        if signal.size != time.size or not np.all(np.isfinite(signal)):
            raise MeasurementError(f"control {name} is garbled or differs in length from time")
        for rising in (True, False):
            marks += [(float(when), name) for when in crossings(time, signal, level, rising)]
    if not marks:
        raise MeasurementError("the controls never cross their level")

    # group crossings that follow each other within gap
    marks.sort()
    groups = [[marks[0]]]
    for mark in marks[1:]:
        if mark[0] - groups[-1][-1][0] < gap:
            groups[-1].append(mark)
        else:
            groups.append([mark])

    events = []
    for group in groups:
        moved = tuple(sorted({name for _, name in group}))
        for name in moved:
            if sum(1 for _, other in group if other == name) % 2:
                raise MeasurementError(f"{name.upper()} does not return within the event at {group[0][0] * 1e9:.2f} ns")
        events.append(Event(group[0][0], group[-1][0], moved))
    return events


def exposed_time(time, receiving, open_path):
    """Total time during which the RX arm conducts while the TX path is open.

    receiving and open_path are booleans on the time grid: the RX arm
    conducts, and M_TX conducts or a TX shunt is released.
    """
    time = np.asarray(time, dtype=float)
    receiving = np.asarray(receiving, dtype=bool)
    open_path = np.asarray(open_path, dtype=bool)
    if time.size < 2 or receiving.shape != time.shape or open_path.shape != time.shape:
        raise MeasurementError("exposure needs two flags on the time grid")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time does not increase")
    both = receiving[:-1] & open_path[:-1]
    return float(np.sum(np.diff(time)[both]))
