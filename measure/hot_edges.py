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


def print_step(title, ready, starts, edge):
    """Print one step's events after the edge and its margin; return the margin."""
    margin = step_margin(ready, starts)
    waited = ", ".join(f"{gate} {(value - edge) * 1e9:.2f}" for gate, value in ready.items())
    started = ", ".join(f"{gate} {(value - edge) * 1e9:.2f}" for gate, value in starts.items())
    print(f"  {title}: margin {margin * 1e9:+.2f} ns (waits on {waited}; starts {started} ns after the edge)",
          flush=True)
    return margin


def rail_deviation(centres, rail, when, settled):
    """Share by which a one-period mean rail differs from its settled value at a moment."""
    if not settled > 0:
        raise MeasurementError(f"settled rail {settled:g} V is not a level")
    centres = np.asarray(centres, dtype=float)
    if not centres[0] <= when <= centres[-1]:
        raise MeasurementError(f"{when:g} s lies outside the rail windows {centres[0]:g} to {centres[-1]:g} s")
    return float(abs(np.interp(when, centres, rail) - settled) / settled)


# Step events are read on one-period means of the devices' own gates inside the
# core, behind their Rg, since the gates carry the carrier through Rg.
SERIES_ON = 0.9                 # share of VDD: a series device is on
SERIES_OFF = 0.1                # share of VDD: a series device is off, or starts to make
SHUNT_ON = 0.9                  # share of VGH at that moment: a shunt is on, or starts to turn off
CORE_GATES = ("gate_tx", "gate_rx1", "gate_rx2", "gate_stx1", "gate_stx2", "gate_srx")


def gate_means(waves, nets, frequency, start, stop):
    """One-period means of the core's gates, VGH and VDD over a stretch, with their window centres as time."""
    time = waves["time"]
    averaged = {}
    for gate in CORE_GATES:
        centres, averaged[gate] = period_average(time, waves[core_net(waves, gate)], frequency, start, stop)
    for rail in ("vgh", "vdd"):
        centres, averaged[rail] = period_average(time, waves[nets[rail]], frequency, start, stop)
    averaged["time"] = centres
    return averaged


def to_receive_steps(gates, vdd, edge, stop):
    """TX to RX: TX shunts on before M_TX opens; M_TX off before the RX arm makes."""
    time, vgh = gates["time"], gates["vgh"]
    shunts_on = {gate: event_time(time, gates[gate], SHUNT_ON * vgh, True, edge, stop)
                 for gate in ("gate_stx1", "gate_stx2")}
    tx_opens = {"gate_tx": first_crossing(time, gates["gate_tx"], SERIES_ON * vdd, False, edge, stop)}
    tx_off = {"gate_tx": event_time(time, gates["gate_tx"], SERIES_OFF * vdd, False, edge, stop)}
    rx_makes = {gate: first_crossing(time, gates[gate], SERIES_OFF * vdd, True, edge, stop)
                for gate in ("gate_rx1", "gate_rx2")}
    rx_makes["gate_srx"] = first_crossing(time, gates["gate_srx"], SHUNT_ON * vgh, False, edge, stop)
    return [("TX shunts on before M_TX opens", shunts_on, tx_opens),
            ("M_TX off before the RX arm makes", tx_off, rx_makes)]


def to_transmit_steps(gates, vdd, edge, stop):
    """RX to TX: RX arm open and M_SRX on before M_TX makes; M_TX on before the TX shunts turn off."""
    time, vgh = gates["time"], gates["vgh"]
    rx_open = {gate: event_time(time, gates[gate], SERIES_OFF * vdd, False, edge, stop)
               for gate in ("gate_rx1", "gate_rx2")}
    rx_open["gate_srx"] = event_time(time, gates["gate_srx"], SHUNT_ON * vgh, True, edge, stop)
    tx_makes = {"gate_tx": first_crossing(time, gates["gate_tx"], SERIES_OFF * vdd, True, edge, stop)}
    tx_on = {"gate_tx": event_time(time, gates["gate_tx"], SERIES_ON * vdd, True, edge, stop)}
    shunts_off = {gate: first_crossing(time, gates[gate], SHUNT_ON * vgh, False, edge, stop)
                  for gate in ("gate_stx1", "gate_stx2")}
    return [("RX arm open and M_SRX on before M_TX makes", rx_open, tx_makes),
            ("M_TX on before the TX shunts turn off", tx_on, shunts_off)]


def receiver_step(gates, vdd, edge, stop, to_receive):
    """The step that protects the LNA on one edge.

    The RX arm may conduct, and M_SRX release RX, only while M_TX is off and
    the TX shunts are on: TX to RX, the RX arm makes and M_SRX starts to turn
    off only after both; RX to TX, the RX arm is off and M_SRX on before M_TX
    makes or a TX shunt starts to release.
    """
    time, vgh = gates["time"], gates["vgh"]
    shunts = ("gate_stx1", "gate_stx2")
    arm = ("gate_rx1", "gate_rx2")
    if to_receive:
        ready = {"gate_tx": event_time(time, gates["gate_tx"], SERIES_OFF * vdd, False, edge, stop)}
        ready.update({gate: event_time(time, gates[gate], SHUNT_ON * vgh, True, edge, stop) for gate in shunts})
        starts = {gate: first_crossing(time, gates[gate], SERIES_OFF * vdd, True, edge, stop) for gate in arm}
        starts["gate_srx"] = first_crossing(time, gates["gate_srx"], SHUNT_ON * vgh, False, edge, stop)
        return "M_TX off and TX shunts on before the RX arm makes", ready, starts
    ready = {gate: event_time(time, gates[gate], SERIES_OFF * vdd, False, edge, stop) for gate in arm}
    ready["gate_srx"] = event_time(time, gates["gate_srx"], SHUNT_ON * vgh, True, edge, stop)
    starts = {"gate_tx": first_crossing(time, gates["gate_tx"], SERIES_OFF * vdd, True, edge, stop)}
    starts.update({gate: first_crossing(time, gates[gate], SHUNT_ON * vgh, False, edge, stop) for gate in shunts})
    return "RX arm off and M_SRX on before M_TX makes or a TX shunt releases", ready, starts
