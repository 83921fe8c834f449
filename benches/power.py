"""Power benches: compression, device stress and stack share at high TX power"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_parts, main, mode_drift, run_folder
from measure.compression import compression_db
from measure.ngspice import find_plot, read_raw
from measure.spectrum import fundamental, mean_between
from measure.stress import rating_figures, stack_share

FREQUENCY = 2.4e9
PERIODS = 10
GATE_TOLERANCE = 0.05


def window_waves(path):
    plot = find_plot(read_raw(path), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time = waves["time"]
    if time[-1] - time[0] < PERIODS / FREQUENCY * (1 - 1e-3):
        raise MeasurementError(f"{path.name} holds {(time[-1] - time[0]) * 1e9:.2f} ns, under {PERIODS} periods")
    return time, waves


def gain(time, waves):
    start = time[-1] - PERIODS / FREQUENCY
    return abs(fundamental(time, waves["ant"], FREQUENCY, start, PERIODS)), \
        abs(fundamental(time, waves["pa"], FREQUENCY, start, PERIODS))


def measure_power():
    folder = run_folder()
    figures = {}
    devices, boxes, nets = macro_parts(folder)

    small_time, small = window_waves(folder / "small.raw")
    large_time, large = window_waves(folder / "large.raw")

    # check TX mode: each gate line on its rail in the small run, and nearest it at power
    error, gate = gate_error(lambda net: mean_between(small_time, small[net], small_time[0], small_time[-1]), nets, "tx")
    if error > GATE_TOLERANCE:
        raise MeasurementError(f"small run: gate {gate} is {error:.3f} V from its TX rail")
    drift, gate = mode_drift(lambda net: mean_between(large_time, large[net], large_time[0], large_time[-1]), nets, "tx")
    print(f"largest gate line shift at power: {gate} {drift * 1e3:.0f} mV", flush=True)

    # compression of the ANT fundamental
    small_out, small_in = gain(small_time, small)
    large_out, large_in = gain(large_time, large)
    power_dbm = 10 * np.log10(large_in**2 / (8 * 50) / 1e-3)
    print(f"available power {power_dbm:.2f} dBm, ANT {large_out:.3f} V peak", flush=True)
    figures[f"comp{round(power_dbm)}_db"] = compression_db(small_out, small_in, large_out, large_in)

    # peak terminal voltages of every transistor, junctions and deep n-wells
    figures.update(rating_figures(devices, boxes, large))

    # off RX stack, found between ANT and RX
    lv_devices = [device for device in devices if device.kind == "lv"]
    figures["stack_share"] = stack_share(lv_devices, large, "ant", "rx")

    return figures

main(measure_power)
