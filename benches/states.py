"""States bench: device ratings through power-up and each control state, no RF"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import CONTROL_STATE_SECONDS, CONTROL_STATES, check_state_gates, macro_parts, main, run_folder
from measure.ngspice import find_plot, read_raw
from measure.spectrum import value_at
from measure.stress import stress_figures



def measure_states():
    folder = run_folder()
    devices, _, nets = macro_parts(folder)
    plot = find_plot(read_raw(folder / "states.raw"), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    if time[-1] < len(CONTROL_STATES) * CONTROL_STATE_SECONDS * (1 - 1e-3):
        raise MeasurementError(f"the run stops at {time[-1] * 1e6:.2f} us, before the last state ends")
    figures = {}

    # check each state by its gates, then scan it from its edge to its end
    for index, (name, mode) in enumerate(CONTROL_STATES):
        start, end = index * CONTROL_STATE_SECONDS, (index + 1) * CONTROL_STATE_SECONDS
        check_state_gates(lambda net: value_at(time, waves[net], end), nets, name, mode)
        inside = (time >= start) & (time <= end)
        print(f"state {name}:", flush=True)
        state = stress_figures(devices, {key: wave[inside] for key, wave in waves.items()})
        figures.update({f"{name}_{key}": value for key, value in state.items()})

    # whole run, power-up included
    print("whole run:", flush=True)
    figures.update(stress_figures(devices, waves))
    return figures


main(measure_states)
