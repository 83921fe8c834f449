"""VDD-lost bench: ratings and the TX shunts against M_TX when VDD falls in TX mode, 12 dBm on TX"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import macro_parts, main, mode_error_between, run_folder
from measure.hot_edges import SHUNT_ON, core_net, gate_means
from measure.ngspice import find_plot, read_raw
from measure.saves import check_saved, terminal_nets
from measure.stress import rating_figures
from measure.supply_loss import first_below, on_for_good, supply_fall

FREQUENCY = 2.4e9
RUNS = {"fast": 10e-9, "slow": 100e-9}  # run and its VDD fall time
SETTLED = (-25e-9, -1e-9)       # TX mode is checked here, before VDD falls
GATE_TOLERANCE = 0.1            # gate lines at their rails in TX mode, V
# M_TX opens when its gate's one-period mean falls under this: the highest
# threshold of the four corners (ss_cold), at 100 nA x W/L and 50 mV drain.
THRESHOLD = 0.52
SAVED = ("ant", "tx", "rx", "txen", "rxen", "vdd")
RATINGS = ("vpeak_lv_v", "vpeak_hv_v", "junction_forward_v", "well_forward_v")


def transient(path):
    plot = find_plot(read_raw(path), "transient")
    return {name: np.real(plot[name]) for name in plot.names()}


def measure_run(name, fall_time, waves, nets):
    """The shunts' margin over M_TX opening and the TX node's peak in one run."""
    time = waves["time"]
    start, gone = supply_fall(time, waves[nets["vdd"]])
    print(f"{name} run: VDD leaves its level at {start * 1e9:.2f} ns and is gone at {gone * 1e9:.2f} ns "
          f"(set to fall in {fall_time * 1e9:.0f} ns); run ends at {time[-1] * 1e9:.2f} ns", flush=True)
    if not 0.9 * fall_time < gone - start < 1.1 * fall_time:
        raise MeasurementError(f"VDD falls in {(gone - start) * 1e9:.1f} ns, not {fall_time * 1e9:.0f}")

    # check TX mode before the fall
    error, gate = mode_error_between(waves, nets, "tx", start + SETTLED[0], start + SETTLED[1])
    print(f"  TX mode before the fall: gate line {gate} {error * 1e3:.1f} mV from its rail", flush=True)
    if error > GATE_TOLERANCE:
        raise MeasurementError(f"the {name} run is not in TX mode before VDD falls ({gate} off by {error:.3f} V)")

    # time M_TX opening and the TX shunts on the core's gate means
    gates = gate_means(waves, nets, FREQUENCY, time[0], time[-1])
    opens = first_below(gates["time"], gates["gate_tx"], THRESHOLD, start)
    shunts = {gate: on_for_good(gates["time"], gates[gate], SHUNT_ON * gates["vgh"], start)
              for gate in ("gate_stx1", "gate_stx2")}
    on = max(when for when, _ in shunts.values())
    late = [gate for gate, (_, reached) in shunts.items() if not reached]
    print(f"  M_TX's gate under {THRESHOLD:.2f} V at {(opens - start) * 1e9:.2f} ns after VDD starts to fall", flush=True)
    for gate, (when, reached) in shunts.items():
        if reached:
            print(f"  {gate} over 90% of VGH from {(when - start) * 1e9:.2f} ns", flush=True)
        else:
            print(f"  {gate} still under 90% of VGH at the run's end, {(when - start) * 1e9:.2f} ns", flush=True)
    margin = opens - on
    bound = " at most (a shunt is not on by the run's end)" if late else ""
    print(f"  TX shunts on {margin * 1e9:+.2f} ns before M_TX opens{bound}", flush=True)

    # print the TX node and VGH
    tx = np.abs(waves["tx"])
    before = float(np.max(tx[time < start]))
    after = float(np.max(tx[time >= start]))
    vgh_end = float(np.mean(gates["vgh"][gates["time"] >= gates["time"][-1] - 2e-9]))
    print(f"  TX node peak {before:.3f} V before the fall, {after:.3f} V after it; VGH {vgh_end:.3f} V at the end; "
          f"{core_net(waves, 'gate_tx')} {np.interp(time[-1], gates['time'], gates['gate_tx']):.3f} V at the end",
          flush=True)
    return margin, max(before, after)


def measure_vdd_lost():
    folder = run_folder()
    devices, boxes, nets = macro_parts(folder)
    terminals = terminal_nets(devices, boxes)
    figures = {}
    margins = []
    peaks = []
    for name, fall_time in RUNS.items():
        waves = transient(folder / f"{name}.raw")
        saved = check_saved(waves, terminals, SAVED + tuple(nets.values()))
        print(f"{name} run: {saved} vectors saved", flush=True)
        margin, peak = measure_run(name, fall_time, waves, nets)
        margins.append(margin)
        peaks.append(peak)

        # rate the whole run
        print(f"{name} run ratings:", flush=True)
        for key, value in rating_figures(devices, boxes, waves).items():
            figures[key] = max(value, figures.get(key, -np.inf))

    result = {key: figures[key] for key in RATINGS}
    result["shunts_margin_ns"] = min(margins) * 1e9
    result["tx_peak_v"] = max(peaks)
    return result


main(measure_vdd_lost)
