"""Idle bench: quiescent current of both supplies in each control state"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import (CONTROL_STATE_SECONDS, CONTROL_STATES, check_state_gates, macro_nets, main, run_folder,
                           simulated_netlist)
from measure.ngspice import find_plot, read_raw
from measure.spectrum import mean_between, value_at

WINDOW = 200e-9
SETTLED_UA = 0.2


def measure_idle():
    folder = run_folder()
    figures = {}
    _, others = simulated_netlist(folder)
    nets = macro_nets(others, "xdut")
    plot = find_plot(read_raw(folder / "idle.raw"), "transient")
    time = np.real(plot["time"])

    totals = []
    for index, (name, mode) in enumerate(CONTROL_STATES):
        end = (index + 1) * CONTROL_STATE_SECONDS

        # check the state by its gates
        check_state_gates(lambda net: value_at(time, np.real(plot[net]), end), nets, name, mode)

        # average each supply over two halves of the window
        halves = []
        for start, stop in ((end - WINDOW, end - WINDOW / 2), (end - WINDOW / 2, end)):
            halves.append(-1e6 * sum(mean_between(time, np.real(plot[supply]), start, stop)
                                     for supply in ("i(vvdd)", "i(vvddh)")))
        if abs(halves[1] - halves[0]) > max(SETTLED_UA, 0.05 * abs(halves[1])):
            raise MeasurementError(f"state {name}: current still moves ({halves[0]:.3f} then {halves[1]:.3f} uA)")
        total = float(np.mean(halves))
        vdd, vddh = (-1e6 * mean_between(time, np.real(plot[supply]), end - WINDOW, end)
                     for supply in ("i(vvdd)", "i(vvddh)"))
        print(f"state {name}: {total:.3f} uA ({vdd:.3f} uA from VDD, {vddh:.3f} uA from VDDH)", flush=True)
        totals.append(total)

    figures["iq_ua"] = max(totals)

    return figures

main(measure_idle)
