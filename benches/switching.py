"""Switching bench: settling of the RF envelopes after each mode change"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_nets, main, run_folder, simulated_netlist
from measure.edges import single_edge
from measure.envelope import envelope, final_level, isolation_at, isolation_db, level_error_db, settling_time
from measure.hot_edges import gate_means, print_step, receiver_step, to_receive_steps, to_transmit_steps
from measure.ngspice import find_plot, read_raw
from measure.spectrum import mean_between, value_at

FREQUENCY = 2.4e9
WINDOW = 70e-9                  # after each edge, as the deck's window
ISOLATION_DELAY = 50e-9
RAIL_DRIFT = 2e-3
REFERENCE = (-20e-9, -4e-9)
FINAL = 10e-9
TOLERANCE_DB = 0.5
GATE_TOLERANCE = 0.1
SHUNTS = ("gstx", "gsrx")


def transient(path):
    plot = find_plot(read_raw(path), "transient")
    return {name: np.real(plot[name]) for name in plot.names()}


def level(waves, node, source, start, stop):
    """Mean gain from a carrier source to a node over a steady stretch."""
    time = waves["time"]
    _, node_envelope = envelope(time, waves[node], FREQUENCY, start, stop)
    _, source_envelope = envelope(time, waves[source], FREQUENCY, start, stop)
    return float(np.mean(node_envelope) / np.mean(source_envelope))


def timing(waves, nets, before_path, after_path, mode, rising_txen):
    """Gain of one path before the edge; settling, final gain and shunt gate error of another after it, and the edge.

    Each path is (node, carrier source).
    """
    time = waves["time"]
    vdd = mean_between(time, waves["vdd"], time[-1] - FINAL, time[-1])
    edge = single_edge(time, waves["txen"], vdd / 2, rising_txen)
    if time[-1] < edge + WINDOW * 0.999:
        raise MeasurementError(f"run ends {(time[-1] - edge) * 1e9:.1f} ns after the edge, not {WINDOW * 1e9:.0f}")

    # A rail that still moves before the edge would flatter or hide its sag.
    drift = (mean_between(time, waves[nets["vgh"]], edge - 5e-9, edge)
             - mean_between(time, waves[nets["vgh"]], edge - 25e-9, edge - 20e-9))
    print(f"VGH {mean_between(time, waves[nets['vgh']], edge - 5e-9, edge):.3f} V before the edge, "
          f"{drift * 1e3:+.2f} mV over 20 ns", flush=True)
    if abs(drift) > RAIL_DRIFT:
        raise MeasurementError(f"VGH moves {drift * 1e3:.2f} mV in the 20 ns before the edge: the run is not settled")

    # reference from the settled start, in the mode before the edge
    before = level(waves, *before_path, edge + REFERENCE[0], edge + REFERENCE[1])

    # envelope after the edge, normalized to the source
    node, source = after_path
    _, source_envelope = envelope(time, waves[source], FREQUENCY, edge + 5e-9, edge + WINDOW)
    centres, node_envelope = envelope(time, waves[node], FREQUENCY, edge, edge + WINDOW)
    gain = node_envelope / np.mean(source_envelope)
    final = final_level(centres, gain, FINAL)
    settle = settling_time(centres, gain, edge, final, TOLERANCE_DB)

    # shunt gates at the end of the window
    error, gate = gate_error(lambda net: mean_between(time, waves[net], time[-1] - 2e-9, time[-1]), nets, mode, SHUNTS)
    return before, final, settle, error, edge


def ordering(waves, nets, edge, to_receive):
    """Margins of the LNA-protecting step and of the TX node's step on one edge, printed with every step."""
    time = waves["time"]
    vdd = mean_between(time, waves[nets["vdd"]], time[-1] - FINAL, time[-1])
    gates = gate_means(waves, nets, FREQUENCY, edge - 10e-9, time[-1])
    stop = edge + WINDOW
    steps = (to_receive_steps if to_receive else to_transmit_steps)(gates, vdd, edge, stop)
    print(f"{'TX to RX' if to_receive else 'RX to TX'} steps:", flush=True)
    margins = [print_step(title, ready, starts, edge) for title, ready, starts in steps]
    # the TX node's step: shunts on before M_TX opens, or M_TX on before the shunts release
    tx_node = margins[0] if to_receive else margins[1]
    lna = print_step(*receiver_step(gates, vdd, edge, stop, to_receive), edge)
    return lna, tx_node


def measure_switching():
    folder = run_folder()
    figures = {}
    devices, others = simulated_netlist(folder)
    nets = macro_nets(others, "xdut")
    devices = [device for device in devices if device.path.startswith("xdut.")]

    # timing with small carriers
    to_tx = transient(folder / "to_tx.raw")
    rx_reference, tx_final, t_to_tx, tx_gate_error, tx_edge = timing(
        to_tx, nets, ("rx", "antenna"), ("ant", "pa"), "tx", True)
    to_rx = transient(folder / "to_rx.raw")
    tx_reference, rx_final, t_to_rx, rx_gate_error, rx_edge = timing(
        to_rx, nets, ("ant", "pa"), ("rx", "antenna"), "rx", False)
    tx_isolation = level(to_rx, "rx", "pa", rx_edge + REFERENCE[0], rx_edge + REFERENCE[1])

    # TX to RX isolation 50 ns after the RX to TX edge, against the settled TX mode before the TX to RX edge
    when = tx_edge + ISOLATION_DELAY
    iso_after = isolation_at(to_tx["time"], to_tx["rx"], to_tx["pa"], FREQUENCY, tx_edge + 5e-9, tx_edge + WINDOW, when)
    vgh_after = value_at(to_tx["time"], to_tx[nets["vgh"]], when)
    iso_settled = isolation_db(tx_isolation, 1.0)
    print(f"TX to RX isolation {iso_after:.2f} dB 50 ns after the RX to TX edge (VGH {vgh_after:.3f} V), "
          f"{iso_settled:.2f} dB settled", flush=True)
    figures["iso_edge_db"] = iso_after
    figures["iso_settled_db"] = iso_settled
    figures["iso_edge_change_db"] = iso_after - iso_settled

    # order the steps on the core's gates
    to_tx_lna, to_tx_node = ordering(to_tx, nets, tx_edge, False)
    to_rx_lna, to_rx_node = ordering(to_rx, nets, rx_edge, True)
    figures["order_lna_ns"] = min(to_tx_lna, to_rx_lna) * 1e9
    figures["order_tx_node_ns"] = min(to_tx_node, to_rx_node) * 1e9

    # compare each final level with the level reached from the settled start
    errors = {"tx": level_error_db(tx_final, tx_reference), "rx": level_error_db(rx_final, rx_reference)}
    gate_errors = {"tx": tx_gate_error, "rx": rx_gate_error}
    print(f"TX gain {20 * np.log10(tx_final):.2f} dB after the edge, {20 * np.log10(tx_reference):.2f} dB "
          f"from the settled start; RX {20 * np.log10(rx_final):.2f} dB, {20 * np.log10(rx_reference):.2f} dB", flush=True)

    # A mode that never arrives must miss the limit, so its time is the whole window.
    times = {"tx": t_to_tx, "rx": t_to_rx}
    for mode in ("tx", "rx"):
        if errors[mode] > TOLERANCE_DB or gate_errors[mode] > GATE_TOLERANCE:
            print(f"{mode} mode not reached: level off by {errors[mode]:.2f} dB, shunt gate off by "
                  f"{gate_errors[mode]:.3f} V", flush=True)
            times[mode] = WINDOW
    figures["t_to_tx_ns"] = times["tx"] * 1e9
    figures["t_to_rx_ns"] = times["rx"] * 1e9
    figures["final_error_db"] = max(errors.values())
    figures["shunt_gate_error_v"] = max(gate_errors.values())

    return figures

main(measure_switching)
