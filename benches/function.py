"""Function bench: through paths and isolation in every mode after both supply orders"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_parts, main, rail_started, run_folder, waves_until
from measure.ngspice import find_plot, read_raw
from measure.rail import rail_start_up
from measure.spectrum import fundamental, mean_between
from measure.stress import rating_figures, terminal_peaks

FREQUENCY = 2.4e9
START = 300e-9
STATE = 400e-9
STATES = ["isolate_low", "tx", "rx", "isolate_high", "tx", "vdd_lost"]
MODES = {"isolate_low": "isolate", "tx": "tx", "rx": "rx", "isolate_high": "isolate", "vdd_lost": "isolate"}
TX_TONE = (-18e-9, -12e-9)
ANT_TONE = (-8e-9, -2e-9)
THROUGH_LOSS_DB = 3.0
OTHER_BELOW_DB = 20.0
GATE_TOLERANCE = 0.1


def tone_gains(waves, end, window, source, nodes):
    """Gain in dB from a tone source to each node, over a window before the state's end."""
    time = waves["time"]
    start = end + window[0]
    periods = int((window[1] - window[0]) * FREQUENCY)
    drive = abs(fundamental(time, waves[source], FREQUENCY, start, periods))
    if drive <= 0:
        raise MeasurementError(f"no tone from {source} at {start * 1e9:.0f} ns")
    return {node: 20 * np.log10(abs(fundamental(time, waves[node], FREQUENCY, start, periods)) / drive)
            for node in nodes}


def read_waves(path):
    """Every saved wave of one run, by name."""
    plot = find_plot(read_raw(path), "transient")
    return {name: np.real(plot[name]) for name in plot.names()}


def check_order(waves, order, nets):
    """Through and isolation levels in each state of one supply order."""
    time = waves["time"]

    states = {}
    for index, state in enumerate(STATES):
        end = START + (index + 1) * STATE
        gains = tone_gains(waves, end, TX_TONE, "pa", ("ant", "rx"))
        gains.update({f"ant_{node}": value for node, value in
                      tone_gains(waves, end, ANT_TONE, "antenna", ("rx", "tx")).items()})
        error, gate = gate_error(lambda net: mean_between(time, waves[net], end - 24e-9, end - 21e-9),
                                 nets, MODES[state], ("gtx", "grx", "gstx", "gsrx"))
        gains["gate_error"] = error
        gains["vgh"] = mean_between(time, waves[nets["vgh"]], end - 24e-9, end - 21e-9)
        gains["vgh_started"] = rail_started(gains["vgh"], mean_between(time, waves["vddh"], end - 24e-9, end - 21e-9))
        states.setdefault(state, []).append(gains)
        print(f"{order} {state}: TX>ANT {gains['ant']:.2f} TX>RX {gains['rx']:.2f} ANT>RX {gains['ant_rx']:.2f} "
              f"ANT>TX {gains['ant_tx']:.2f} dB, gate error {error:.3f} V ({gate}), VGH {gains['vgh']:.3f} V", flush=True)
    return states


def supply_run(waves, folder, devices, boxes, nets, name):
    """Device peaks, gate lines, VGH and path gains of one run up to the end of the first state."""
    waves = waves_until(waves, START + STATE, name)
    time = waves["time"]
    end = START + STATE

    # every transistor's peaks, written to the run folder, the worst printed
    rows = []
    for device in devices:
        for pair, value in terminal_peaks(device, waves).items():
            rows.append((value, device.path, device.kind, pair))
    rows.sort(reverse=True)
    table = folder / f"{name}.stress.txt"
    table.write_text("".join(f"{value:.4f} {kind} {device} {pair}\n" for value, device, kind, pair in rows))
    figures = rating_figures(devices, boxes, waves)
    print(f"{name}: every transistor's peak |Vgs|, |Vgd|, |Vds| in {table.name}", flush=True)

    # what the macro does at the end of the run
    levels = {gate: mean_between(time, waves[nets[gate]], end - 24e-9, end - 21e-9)
              for gate in ("gtx", "grx", "gstx", "gsrx", "vgh")}
    gains = tone_gains(waves, end, TX_TONE, "pa", ("ant", "rx"))
    gains.update({f"ant_{node}": value for node, value in tone_gains(waves, end, ANT_TONE, "antenna", ("rx",)).items()})
    on = [label for gate, label, threshold in (("gtx", "M_TX", 0.6), ("grx", "M_RX1,2", 0.6),
                                              ("gstx", "M_STX1,2", 1.0), ("gsrx", "M_SRX", 1.0))
          if levels[gate] > threshold]
    print(f"{name}: GTX {levels['gtx']:.3f} GRX {levels['grx']:.3f} GSTX {levels['gstx']:.3f} "
          f"GSRX {levels['gsrx']:.3f} VGH {levels['vgh']:.3f} V; on: {', '.join(on) or 'none'}; "
          f"TX>ANT {gains['ant']:.1f} dB, ANT>RX {gains['ant_rx']:.1f} dB", flush=True)
    return figures, time, waves[nets["vgh"]], waves["vddh"]


def start_up(time, vgh, vddh, settled, name):
    """Print and return the start-up of VGH against its settled level."""
    result = rail_start_up(time, vgh, vddh, settled)
    within = "not within 2% by the end" if result.settle_ns is None else \
        f"within 2% {result.settle_ns:.0f} ns after VDDH is up"
    print(f"{name}: VGH peak {result.peak_v:.3f} V, {result.error_pct:+.1f}% from {settled:.3f} V settled "
          f"at {time[-1] * 1e9:.0f} ns, {within}", flush=True)
    return result.peak_v, result.error_pct, result.settle_ns


def measure_function():
    folder = run_folder()
    figures = {}
    devices, boxes, nets = macro_parts(folder)

    # A matched through path has a gain of -6.02 dB from the source EMF.
    # A shunt gate at a dead VGH reads as at its rail, so a mode counts only once VGH is up.
    matched = 20 * np.log10(0.5)
    tx_ok, rx_ok, isolate_ok, vgh = True, True, True, []
    waves = {order: read_waves(folder / f"{order}.raw") for order in ("vdd_first", "vddh_first")}
    for order in ("vdd_first", "vddh_first"):
        states = check_order(waves[order], order, nets)
        through_tx = min(gains["ant"] for gains in states["tx"])
        through_rx = min(gains["ant_rx"] for gains in states["rx"])
        settled_vgh = states["tx"][-1]["vgh"]
        for gains in states["tx"]:
            tx_ok &= matched - gains["ant"] < THROUGH_LOSS_DB and gains["rx"] <= gains["ant"] - OTHER_BELOW_DB
            tx_ok &= gains["gate_error"] <= GATE_TOLERANCE and gains["vgh_started"]
            vgh.append(gains["vgh"])
        for gains in states["rx"]:
            rx_ok &= matched - gains["ant_rx"] < THROUGH_LOSS_DB and gains["ant_tx"] <= gains["ant_rx"] - OTHER_BELOW_DB
            rx_ok &= gains["gate_error"] <= GATE_TOLERANCE and gains["vgh_started"]
        for name in ("isolate_low", "isolate_high", "vdd_lost"):
            for gains in states[name]:
                isolate_ok &= gains["ant"] <= through_tx - OTHER_BELOW_DB
                isolate_ok &= gains["ant_rx"] <= through_rx - OTHER_BELOW_DB

    # device ratings through both power-ups (the full runs' first state) and in each single-supply state
    peaks = {}
    for run, source, group in (("vdd_first_up", "vdd_first", "powerup"), ("vddh_first_up", "vddh_first", "powerup"),
                               ("vddh_only", "vddh_only", "single_supply"), ("vdd_only", "vdd_only", "single_supply")):
        run_waves = waves[source] if source in waves else read_waves(folder / f"{source}.raw")
        stress, time, vgh_wave, vddh_wave = supply_run(run_waves, folder, devices, boxes, nets, run)
        for kind in ("lv", "hv"):
            key = f"{group}_{kind}_v"
            peaks[key] = max(peaks.get(key, 0.0), stress[f"vpeak_{kind}_v"])
        if run != "vdd_only":
            peak, error, settle = start_up(time, vgh_wave, vddh_wave, settled_vgh, run)
            figures[f"{run}_vgh_error_pct"] = error
            if settle is not None:
                figures[f"{run}_settle_ns"] = settle
            figures["powerup_vgh_peak_v"] = max(figures.get("powerup_vgh_peak_v", 0.0), peak)
    figures.update(peaks)

    figures["modes_ok"] = int(tx_ok) + int(rx_ok)
    figures["isolate_ok"] = int(isolate_ok)
    figures["vgh_v"] = max(vgh)

    return figures

main(measure_function)
