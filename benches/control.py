"""Control pin bench: switching levels, static current and capacitance of TXEN and RXEN"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bench import macro_nets, main, run_folder, simulated_netlist
from measure.ngspice import find_plot, read_raw
from measure.pins import input_capacitance, switching_level
from measure.spectrum import mean_between

FREQUENCY = 10e6
# the held states of the ramps: (pin, level, start, stop) in s
HOLDS = {"txen": ((0.2e-6, 0.9e-6), (5.2e-6, 5.9e-6)), "rxen": ((10.2e-6, 10.9e-6), (15.2e-6, 15.9e-6))}
LINES = {"txen": "gtx", "rxen": "grx"}


def measure_control():
    folder = run_folder()
    figures = {}
    _, others = simulated_netlist(folder)
    nets = macro_nets(others, "xdut")

    # capacitance of each pin alone
    for pin in ("txen", "rxen"):
        plot = find_plot(read_raw(folder / f"ac_{pin}.raw"), "ac analysis")
        capacitance = input_capacitance(plot[f"i(v{pin})"][0], FREQUENCY)
        print(f"{pin.upper()}: {capacitance * 1e15:.1f} fF at {FREQUENCY / 1e6:.0f} MHz", flush=True)
        figures[f"{pin}_cap_ff"] = capacitance * 1e15

    # switching levels from the line each pin drives, and the held current
    plot = find_plot(read_raw(folder / "ramps.raw"), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    vdd = mean_between(time, waves["vdd"], time[0], time[-1])
    for pin, line in LINES.items():
        window = (time >= HOLDS[pin][0][0]) & (time <= HOLDS[pin][1][1] + 4.1e-6)
        rise = switching_level(time[window], waves[pin][window], waves[nets[line]][window], vdd / 2, True)
        fall = switching_level(time[window], waves[pin][window], waves[nets[line]][window], vdd / 2, False)
        low, high = (abs(mean_between(time, waves[f"i(v{pin})"], *hold)) for hold in HOLDS[pin])
        print(f"{pin.upper()}: {line.upper()} rises at {rise:.3f} V and falls at {fall:.3f} V; "
              f"{low * 1e9:.3f} nA held low, {high * 1e9:.3f} nA held high", flush=True)
        figures[f"{pin}_rise_v"] = rise
        figures[f"{pin}_fall_v"] = fall
        figures[f"{pin}_current_na"] = max(low, high) * 1e9
    return figures

main(measure_control)
