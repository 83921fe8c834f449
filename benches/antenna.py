"""Antenna bench: 12 dBm into a 3:1 load at one phase, ratings, delivered power, compression and leakage"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_parts, main, mode_drift, run_folder
from measure.compression import compression_db
from measure.ngspice import find_plot, read_raw
from measure.rf import power_dbm
from measure.spectrum import fundamental, mean_between
from measure.stress import rating_figures

FREQUENCY = 2.4e9
PERIODS = 10
GATE_TOLERANCE = 0.05


def window(path):
    plot = find_plot(read_raw(path), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    start = time[-1] - 1.02 * PERIODS / FREQUENCY
    if start < time[0]:
        raise MeasurementError(f"{path.name} holds {(time[-1] - time[0]) * 1e9:.2f} ns, under {PERIODS} periods")
    current = [name for name in ("i(lantenna)", "lantenna#branch") if name in waves]
    if len(current) != 1:
        raise MeasurementError(f"{path.name} holds no single current of the antenna load")
    waves["load"] = waves[current[0]]
    phasors = {node: fundamental(time, waves[node], FREQUENCY, start, PERIODS)
               for node in ("ant", "load", "pa", "rx")}
    return time, waves, start, phasors


def measure_antenna():
    folder = run_folder()
    figures = {}
    devices, boxes, nets = macro_parts(folder)

    # TX mode: each gate line on its rail in the small run, and nearest it at power
    small_time, small_waves, small_start, small = window(folder / "small.raw")
    error, gate = gate_error(lambda net: mean_between(small_time, small_waves[net], small_start, small_time[-1]),
                             nets, "tx")
    if error > GATE_TOLERANCE:
        raise MeasurementError(f"small run: gate {gate} is {error:.3f} V from its TX rail")
    large_time, large_waves, start, large = window(folder / "large.raw")
    drift, gate = mode_drift(lambda net: mean_between(large_time, large_waves[net], start, large_time[-1]), nets, "tx")
    print(f"largest gate line shift at power: {gate} {drift * 1e3:.0f} mV", flush=True)

    # power into the load (its L and C take none), and what reaches RX
    available = power_dbm(abs(large["pa"]) / 2)
    power = 0.5 * np.real(large["ant"] * np.conj(large["load"]))
    if not power > 0:
        raise MeasurementError(f"the antenna load takes {power:.3g} W")
    delivered = 10 * np.log10(power / 1e-3)
    leakage = power_dbm(abs(large["rx"]))
    impedance = large["ant"] / large["load"]
    print(f"load {impedance.real:.1f} {impedance.imag:+.1f}j ohm: {available:.2f} dBm available, "
          f"{delivered:.2f} dBm delivered, {leakage:.2f} dBm at RX", flush=True)
    figures["delivered_dbm"] = delivered
    figures["rx_dbm"] = leakage

    # compression of the ANT fundamental against the small-signal run
    figures["comp_db"] = compression_db(abs(small["ant"]), abs(small["pa"]), abs(large["ant"]), abs(large["pa"]))

    # ratings over the saved large run
    figures.update(rating_figures(devices, boxes, large_waves))
    return figures

main(measure_antenna)
