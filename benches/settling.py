"""Settling bench: 1% settling of the core's bias nodes after each mode change"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from crossings.settle import settle_time
from measure import MeasurementError
from measure.bench import main, run_folder
from measure.edges import single_edge
from measure.ngspice import find_plot, read_raw
from measure.spectrum import mean_between

POWER_UP = 100e-9
STATE = 1e-6
FINAL = 20e-9
NODES = ["mid_rx", "mid_stx", "body_tx", "body_rx1", "body_rx2", "body_stx1", "body_stx2", "body_srx",
         "well_tx", "well_rx1", "well_rx2", "well_stx1", "well_stx2", "well_srx"]


def measure_settling():
    plot = find_plot(read_raw(run_folder() / "settling.raw"), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    figures = {}

    # find the two edges on TXEN
    vdd = mean_between(time, waves["vdd"], time[-1] - FINAL, time[-1])
    edges = {"to_tx": single_edge(time, waves["txen"], vdd / 2, True, after=POWER_UP),
             "to_rx": single_edge(time, waves["txen"], vdd / 2, False, after=POWER_UP)}
    if abs(edges["to_rx"] - edges["to_tx"] - STATE) > 1e-9:
        raise MeasurementError("the mode changes are not one state apart")

    # settle each node after each edge
    for node in NODES:
        worst = 0.0
        for name, edge in edges.items():
            wave = waves[f"xdut.xcore.{node}"]
            seconds, final, excursion = settle_time(time, wave, edge, edge + STATE, FINAL)
            print(f"{node} {name}: final {final * 1e3:.2f} mV, excursion {excursion * 1e3:.2f} mV, "
                  f"1% in {seconds * 1e9:.1f} ns", flush=True)
            worst = max(worst, seconds)
        figures[f"{node}_ns"] = worst * 1e9

    figures["worst_ns"] = max(figures.values())
    return figures

main(measure_settling)
