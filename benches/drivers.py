"""Drivers bench: the RX shunt gate's rise after a switch to TX"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import main, rail_started, run_folder
from measure.edges import delay
from measure.ngspice import find_plot, read_raw
from measure.spectrum import mean_between

SETTLED = 2e-9
SHARE = 0.9


def gate_delay(time, txen, gsrx, vgh, vdd, vddh):
    """Time from TXEN's rise to GSRX reaching 90% of the settled VGH, and that VGH."""
    rail = mean_between(time, vgh, time[-1] - SETTLED, time[-1])
    if not rail_started(rail, mean_between(time, vddh, time[-1] - SETTLED, time[-1])):
        raise MeasurementError(f"VGH is {rail:.3f} V at the end of the run: the rail is not up")
    if mean_between(time, gsrx, time[0], time[0] + SETTLED) > 0.1 * rail:
        raise MeasurementError("GSRX is not low at the start: the run does not start in RX mode")
    supply = mean_between(time, vdd, time[-1] - SETTLED, time[-1])
    return delay(time, txen, supply / 2, True, gsrx, SHARE * rail, True), rail


def measure_drivers():
    folder = run_folder()
    plot = find_plot(read_raw(folder / "drivers.raw"), "transient")
    waves = {name: np.real(plot[name]) for name in ("time", "txen", "gsrx", "xdut.vgh", "vdd", "vddh")}
    delay, rail = gate_delay(waves["time"], waves["txen"], waves["gsrx"], waves["xdut.vgh"], waves["vdd"], waves["vddh"])
    print(f"GSRX reaches {SHARE:.0%} of VGH ({rail:.3f} V) {delay * 1e9:.2f} ns after TXEN rises", flush=True)
    return {"t_gsrx_ns": delay * 1e9, "vgh_v": rail}

main(measure_drivers)
