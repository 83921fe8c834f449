"""Reversal benches: ratings, RX burst and the mode after each reversal, 12 dBm on TX

Run as `python3 benches/reversal.py tx` for the benches that start in TX
(reversal_to_rx_early and _late) and `... rx` for those that start in RX
(reversal_to_tx_early and _late). Each bench holds one run of events; a bench
that starts in TX holds a settled RX run too, for the reference.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import macro_parts, main, mode_error_between, run_folder
from measure.hot_edges import (SERIES_OFF, SHUNT_ON, dbm, gate_means, peak_between, period_power, settled_power)
from measure.ngspice import find_plot, read_raw
from measure.reversal import control_events, exposed_time
from measure.saves import check_saved, terminal_nets
from measure.stress import rating_figures

FREQUENCY = 2.4e9
RUNS = ("events",)
EVENTS = 4                      # three reversals and a runt in each run
GAP = 30e-9                     # control crossings closer than this are one event
SETTLED = (-25e-9, -1e-9)       # reference stretch before the first event
DRIFT_DB = 0.2                  # most drift of a settled power between its halves
AFTER = 30e-9                   # least run left after the last event's last crossing
MODE = (-2.5e-9, -0.5e-9)       # the mode is read here, before the next event or the run's end
GATE_TOLERANCE = 0.1            # gate lines at their rails before an event, V
SAVED = ("ant", "tx", "rx", "txen", "rxen", "vdd")
RATINGS = ("vpeak_lv_v", "vpeak_hv_v", "junction_forward_v", "well_forward_v")


def transient(path):
    plot = find_plot(read_raw(path), "transient")
    return {name: np.real(plot[name]) for name in plot.names()}


def check_mode(waves, nets, mode, start, stop):
    """Fail unless the gate lines sit at their rails for a mode over a stretch."""
    error, gate = mode_error_between(waves, nets, mode, start, stop)
    print(f"{mode.upper()} mode from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: gate line {gate} "
          f"{error * 1e3:.1f} mV from its rail", flush=True)
    if error > GATE_TOLERANCE:
        raise MeasurementError(f"not in {mode.upper()} mode at {stop * 1e9:.1f} ns ({gate} off by {error:.3f} V)")


def exposure_flags(gates, vdd):
    """Whether the RX arm conducts, and whether M_TX conducts or a TX shunt is released, on the gate means."""
    receiving = np.maximum(gates["gate_rx1"], gates["gate_rx2"]) > SERIES_OFF * vdd
    open_path = ((gates["gate_tx"] > SERIES_OFF * vdd)
                 | (np.minimum(gates["gate_stx1"], gates["gate_stx2"]) < SHUNT_ON * gates["vgh"]))
    return receiving, open_path


def settled_receive(folder, nets):
    """RX port power of settled RX mode from the settled run."""
    settled = transient(folder / "settled.raw")
    time = settled["time"]
    end = time[-1]
    check_mode(settled, nets, "rx", end + SETTLED[0], end + SETTLED[1])
    centres, power = period_power(time, settled["rx"], FREQUENCY, time[0], end)
    return settled_power(centres, power, end + SETTLED[0], end + SETTLED[1], DRIFT_DB)


def measure_run(name, waves, nets, start_mode, reference):
    """Each event of one run: RX burst over the reference, the RX arm's exposure and the mode after it."""
    time = waves["time"]
    vdd = float(np.mean(waves[nets["vdd"]]))
    events = control_events(time, {"txen": waves["txen"], "rxen": waves["rxen"]}, vdd / 2, GAP)
    if len(events) != EVENTS:
        raise MeasurementError(f"the {name} run holds {len(events)} control events, not {EVENTS}")
    if time[-1] - events[-1].end < AFTER:
        raise MeasurementError(f"the {name} run ends {(time[-1] - events[-1].end) * 1e9:.1f} ns after its last "
                               f"event, not {AFTER * 1e9:.0f}")

    # check the settled start and its RX level
    first = events[0].start
    check_mode(waves, nets, start_mode, first + SETTLED[0], first + SETTLED[1])
    centres, power = period_power(time, waves["rx"], FREQUENCY, time[0], time[-1])
    before = settled_power(centres, power, first + SETTLED[0], first + SETTLED[1], DRIFT_DB)
    if reference is None:
        reference = before
    print(f"{name} run: RX port {dbm(before):.2f} dBm settled in {start_mode.upper()}, "
          f"reference {dbm(reference):.2f} dBm settled in RX", flush=True)

    # measure each event up to the next
    gates = gate_means(waves, nets, FREQUENCY, time[0], time[-1])
    receiving, open_path = exposure_flags(gates, vdd)
    results = []
    for index, event in enumerate(events):
        stop = events[index + 1].start if index + 1 < len(events) else time[-1]
        peak, when = peak_between(centres, power, event.start, stop)
        inside = (gates["time"] >= event.start) & (gates["time"] <= stop)
        exposed = exposed_time(gates["time"][inside], receiving[inside], open_path[inside])
        error, gate = mode_error_between(waves, nets, start_mode, stop + MODE[0], stop + MODE[1])
        burst = dbm(peak) - dbm(reference)
        print(f"  at {event.start * 1e9:.2f} ns, {event.describe()}: RX peak "
              f"{dbm(peak):.2f} dBm at {(when - event.start) * 1e9:.2f} ns, {burst:+.2f} dB over settled RX; "
              f"RX arm exposed {exposed * 1e9:.2f} ns; back in {start_mode.upper()} with {gate} "
              f"{error * 1e3:.1f} mV from its rail", flush=True)
        results.append((burst, exposed, error))
    return results


def measure_reversal():
    if len(sys.argv) != 2 or sys.argv[1] not in ("tx", "rx"):
        raise MeasurementError("give the starting mode, tx or rx")
    start_mode = sys.argv[1]
    folder = run_folder()
    devices, boxes, nets = macro_parts(folder)
    terminals = terminal_nets(devices, boxes)

    # take the settled RX reference: its own run, or each run's start
    reference = settled_receive(folder, nets) if start_mode == "tx" else None

    figures = {}
    results = []
    for name in RUNS:
        waves = transient(folder / f"{name}.raw")
        saved = check_saved(waves, terminals, SAVED + tuple(nets.values()))
        print(f"{name} run: {saved} vectors saved, {waves['time'][0] * 1e9:.1f} to {waves['time'][-1] * 1e9:.1f} ns",
              flush=True)
        results += measure_run(name, waves, nets, start_mode, reference)

        # rate the whole run
        print(f"{name} run ratings:", flush=True)
        for key, value in rating_figures(devices, boxes, waves).items():
            figures[key] = max(value, figures.get(key, -np.inf))

    figures["burst_db"] = max(burst for burst, _, _ in results)
    figures["exposed_ns"] = max(exposed for _, exposed, _ in results) * 1e9
    figures["mode_error_v"] = max(error for _, _, error in results)
    print(f"worst: RX burst {figures['burst_db']:+.2f} dB over settled RX, RX arm exposed "
          f"{figures['exposed_ns']:.2f} ns, gate line {figures['mode_error_v'] * 1e3:.1f} mV from its rail "
          f"before the next event", flush=True)
    return {**{key: figures[key] for key in RATINGS}, **{key: figures[key] for key in
                                                        ("burst_db", "exposed_ns", "mode_error_v")}}


main(measure_reversal)
