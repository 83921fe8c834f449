"""Hot-edge bench: ratings, RX burst, step ordering and the rail after each edge, 12 dBm on TX"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_parts, main, run_folder
from measure.edges import single_edge
from measure.hot_edges import (SERIES_OFF, SERIES_ON, SHUNT_ON, dbm, gate_means, peak_between, period_average,
                               period_power, power_at, print_step, rail_deviation, receiver_step, settled_power,
                               to_receive_steps, to_transmit_steps)
from measure.ngspice import find_plot, read_raw
from measure.saves import check_saved, terminal_nets
from measure.stress import rating_figures

FREQUENCY = 2.4e9
SETTLED = (-25e-9, -1e-9)       # reference stretch before the first edge
DRIFT_DB = 0.2                  # most drift of a settled power between its halves
AFTER = 50e-9                   # the after-edge rows look here
BURST = 50e-9                   # an edge's burst is sought from the edge to here
GATE_TOLERANCE = 0.1            # mode check on the gate lines, V

# top-level nets that the deck saves beside the transistor terminals
SAVED = ("ant", "tx", "rx", "txen", "rxen", "vdd")


def transient(path):
    plot = find_plot(read_raw(path), "transient")
    return {name: np.real(plot[name]) for name in plot.names()}


def check_mode(waves, nets, mode, start, stop):
    """Fail unless every gate line sits at its rail for the mode over a stretch."""
    time = waves["time"]
    error, gate = gate_error(lambda net: float(np.mean(waves[net][(time >= start) & (time <= stop)])), nets, mode)
    print(f"{mode.upper()} mode from {start * 1e9:.1f} to {stop * 1e9:.1f} ns: gate line {gate} "
          f"{error * 1e3:.1f} mV from its rail", flush=True)
    if error > GATE_TOLERANCE:
        raise MeasurementError(f"not in {mode.upper()} mode at {stop * 1e9:.1f} ns ({gate} off by {error:.3f} V)")


def measure_hot_edges():
    folder = run_folder()
    devices, boxes, nets = macro_parts(folder)
    figures = {}

    # edges of the hot run
    hot = transient(folder / "hot.raw")
    saved = check_saved(hot, terminal_nets(devices, boxes), SAVED + tuple(nets.values()))
    print(f"hot run: {saved} vectors saved", flush=True)
    time = hot["time"]
    vdd = float(np.mean(hot[nets["vdd"]]))
    to_receive = single_edge(time, hot["txen"], vdd / 2, rising=False)
    to_transmit = single_edge(time, hot["txen"], vdd / 2, rising=True, after=to_receive)
    end = time[-1]
    print(f"edges at {to_receive * 1e9:.2f} ns (TX to RX) and {to_transmit * 1e9:.2f} ns (RX to TX), "
          f"run ends at {end * 1e9:.2f} ns", flush=True)
    if to_transmit - to_receive < AFTER + 5e-9 or end - to_transmit < AFTER + 5e-9:
        raise MeasurementError("the run leaves less than 55 ns after an edge")
    check_mode(hot, nets, "tx", to_receive + SETTLED[0], to_receive + SETTLED[1])

    # settled RX with the power amplifier on
    settled = transient(folder / "settled.raw")
    settled_end = settled["time"][-1]
    check_mode(settled, nets, "rx", settled_end + SETTLED[0], settled_end + SETTLED[1])

    # settled leakage and rail of each mode
    centres, power = period_power(time, hot["rx"], FREQUENCY, time[0], end)
    tx_leakage = settled_power(centres, power, to_receive + SETTLED[0], to_receive + SETTLED[1], DRIFT_DB)
    rx_centres, rx_power = period_power(settled["time"], settled["rx"], FREQUENCY, settled["time"][0], settled_end)
    rx_leakage = settled_power(rx_centres, rx_power, settled_end + SETTLED[0], settled_end + SETTLED[1], DRIFT_DB)
    rail_centres, rail = period_average(time, hot[nets["vgh"]], FREQUENCY, time[0], end)
    tx_vgh = float(np.mean(rail[(rail_centres >= to_receive + SETTLED[0]) & (rail_centres <= to_receive + SETTLED[1])]))
    settled_rail_centres, settled_rail = period_average(settled["time"], settled[nets["vgh"]], FREQUENCY,
                                                        settled["time"][0], settled_end)
    rx_vgh = float(np.mean(settled_rail[settled_rail_centres >= settled_end + SETTLED[0]]))
    print(f"settled RX port power: TX mode {dbm(tx_leakage):.2f} dBm, RX mode {dbm(rx_leakage):.2f} dBm; "
          f"settled VGH: TX mode {tx_vgh:.3f} V, RX mode {rx_vgh:.3f} V", flush=True)

    # ratings through both edges
    print("ratings through both edges:", flush=True)
    figures.update(rating_figures(devices, boxes, hot))

    # step ordering
    gates = gate_means(hot, nets, FREQUENCY, time[0], end)
    print(f"TX to RX steps (gates against {SERIES_ON:.0%}/{SERIES_OFF:.0%} of VDD and {SHUNT_ON:.0%} of VGH):",
          flush=True)
    tx_node = [print_step(*to_receive_steps(gates, vdd, to_receive, to_transmit)[0], to_receive)]
    lna = [print_step(*receiver_step(gates, vdd, to_receive, to_transmit, True), to_receive)]
    print("RX to TX steps:", flush=True)
    tx_node.append(print_step(*to_transmit_steps(gates, vdd, to_transmit, end)[1], to_transmit))
    lna.append(print_step(*receiver_step(gates, vdd, to_transmit, end, False), to_transmit))

    # The TX shunts and M_TX overlap by design; only the ratings hold the TX node.
    figures["order_margin_ns"] = min(lna) * 1e9
    figures["order_tx_node_ns"] = min(tx_node) * 1e9

    # RX burst through each edge against the settled leakage on either side of it
    # The RX port starts each edge at the settled level of the mode before it, so
    # the RX to TX edge begins at RX mode's leakage, about 10 dB over TX mode's: a
    # burst is what rises over the larger of the two settled levels.
    bursts = {}
    for name, edge, before, after in (("to_rx", to_receive, tx_leakage, rx_leakage),
                                      ("to_tx", to_transmit, rx_leakage, tx_leakage)):
        peak, when = peak_between(centres, power, edge, edge + BURST)
        bursts[name] = dbm(peak) - dbm(max(before, after))
        print(f"RX port through the {name.replace('_', ' ').upper()} edge: peak {dbm(peak):.2f} dBm at "
              f"{(when - edge) * 1e9:.2f} ns; {bursts[name]:+.2f} dB over the larger settled level "
              f"({dbm(max(before, after)):.2f} dBm), {dbm(peak) - dbm(after):+.2f} dB over the mode after it",
              flush=True)
        figures[f"burst_{name}_db"] = bursts[name]
    figures["burst_db"] = max(bursts.values())

    # after each edge: rail and RX-mode leakage
    deviations = {}
    for name, edge, reference in (("to_rx", to_receive, rx_vgh), ("to_tx", to_transmit, tx_vgh)):
        deviations[name] = rail_deviation(rail_centres, rail, edge + AFTER, reference)
        print(f"VGH 50 ns after the {name.replace('_', ' ').upper()} edge: "
              f"{np.interp(edge + AFTER, rail_centres, rail):.3f} V, {deviations[name]:.1%} from settled "
              f"{reference:.3f} V", flush=True)
    figures["vgh_after_pct"] = max(deviations.values()) * 100
    leakage = power_at(centres, power, to_receive + AFTER)
    figures["leakage_after_db"] = dbm(leakage) - dbm(rx_leakage)
    print(f"TX to RX leakage 50 ns after the TX to RX edge: {dbm(leakage):.2f} dBm, "
          f"{figures['leakage_after_db']:+.2f} dB over settled RX mode", flush=True)

    # the hot run ends settled in TX
    check_mode(hot, nets, "tx", end - 3e-9, end)
    return figures


main(measure_hot_edges)
