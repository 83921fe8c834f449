"""States bench: device ratings through power-up and each control state, no RF"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_parts, main, run_folder
from measure.ngspice import find_plot, read_raw
from measure.spectrum import value_at
from measure.stress import stress_figures

STATE = 2e-6
STATES = [("isolate_low", "isolate"), ("tx", "tx"), ("rx", "rx"), ("isolate_high", "isolate")]
GATE_TOLERANCE = 0.05


def measure_states():
    folder = run_folder()
    devices, _, nets = macro_parts(folder)
    plot = find_plot(read_raw(folder / "states.raw"), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    if time[-1] < len(STATES) * STATE * (1 - 1e-3):
        raise MeasurementError(f"the run stops at {time[-1] * 1e6:.2f} us, before the last state ends")
    figures = {}

    # check each state by its gates, then scan it from its edge to its end
    for index, (name, mode) in enumerate(STATES):
        start, end = index * STATE, (index + 1) * STATE
        error, gate = gate_error(lambda net: value_at(time, waves[net], end), nets, mode)
        if error > GATE_TOLERANCE:
            raise MeasurementError(f"state {name}: gate {gate} is {error:.3f} V from its rail")
        inside = (time >= start) & (time <= end)
        print(f"state {name}:", flush=True)
        state = stress_figures(devices, {key: wave[inside] for key, wave in waves.items()})
        figures.update({f"{name}_{key}": value for key, value in state.items()})

    # whole run, power-up included
    print("whole run:", flush=True)
    figures.update(stress_figures(devices, waves))
    return figures


main(measure_states)
