"""Wrong-mode bench: ratings and RX port power with 12 dBm on TX in RX mode and isolate"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import macro_parts, main, mode_drift, run_folder
from measure.edges import single_edge
from measure.ngspice import find_plot, read_raw
from measure.rf import power_dbm
from measure.spectrum import fundamental, mean_between
from measure.stress import rating_figures

FREQUENCY = 2.4e9
PERIODS = 10
HOLD = 250e-9


def measure_wrong_mode():
    folder = run_folder()
    figures = {}
    devices, boxes, nets = macro_parts(folder)

    plot = find_plot(read_raw(folder / "wrong_mode.raw"), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    vdd = mean_between(time, waves["vdd"], time[0], time[0] + 1e-9)
    edge = single_edge(time, waves["rxen"], vdd / 2, rising=False)
    print(f"RX to isolate edge at {edge * 1e9:.2f} ns", flush=True)

    # windows: the last ten periods before the edge and before the end
    length = PERIODS / FREQUENCY
    windows = {"rx": edge - length - 1e-9, "isolate": time[-1] - 1.02 * length}
    if windows["isolate"] < edge + HOLD * 0.99:
        raise MeasurementError(f"isolate holds {(time[-1] - edge) * 1e9:.1f} ns, under {HOLD * 1e9:.0f} ns")
    for mode, start in windows.items():
        drift, gate = mode_drift(lambda net: mean_between(time, waves[net], start, start + length), nets, mode)
        print(f"{mode}: largest gate line shift at power {gate} {drift * 1e3:.0f} mV", flush=True)
        available = power_dbm(abs(fundamental(time, waves["pa"], FREQUENCY, start, PERIODS)) / 2)
        rx = power_dbm(abs(fundamental(time, waves["rx"], FREQUENCY, start, PERIODS)))
        ant = power_dbm(abs(fundamental(time, waves["ant"], FREQUENCY, start, PERIODS)))
        print(f"{mode}: {available:.2f} dBm available at TX, {rx:.2f} dBm at RX, {ant:.2f} dBm at ANT", flush=True)
        figures[f"rx_{mode}_dbm"] = rx

    # ratings over settled RX, the edge and isolate
    figures.update(rating_figures(devices, boxes, waves))
    return figures

main(measure_wrong_mode)
