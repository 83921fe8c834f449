"""Bench post-processing helpers"""

import math
import os
import sys
import traceback
from pathlib import Path

import numpy as np

from measure.errors import MeasurementError
from measure.netlist import find_instances, read_netlist
from measure.ngspice import find_plot, read_raw

# commanded gate rails of each mode: series gates 0/VDD, shunt gates 0/VGH
MODES = {
    "tx": {"gtx": "vdd", "grx": "0", "gstx": "0", "gsrx": "vgh"},
    "rx": {"gtx": "0", "grx": "vdd", "gstx": "vgh", "gsrx": "0"},
    "isolate": {"gtx": "0", "grx": "0", "gstx": "vgh", "gsrx": "vgh"},
}

# control states of benches/control_states.inc: (name, mode), each CONTROL_STATE_SECONDS long
CONTROL_STATES = [("isolate_low", "isolate"), ("tx", "tx"), ("rx", "rx"), ("isolate_high", "isolate")]
CONTROL_STATE_SECONDS = 2e-6


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise MeasurementError("SIGNOFF_DIR does not name the run folder")
    return Path(folder)


def environment_number(name):
    try:
        return float(os.environ[name])
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"{name} is not set to a number") from error


def simulated_netlist(folder):
    """Transistors and other calls of the netlist that the run simulated."""
    return read_netlist([folder / "cells.spice", folder / "run.sp"])


def macro_parts(folder, macro="xdut"):
    """Transistors, isolation boxes and gate-line nets of one macro in the netlist that a run simulated."""
    devices, others = simulated_netlist(folder)
    nets = macro_nets(others, macro)
    devices = [device for device in devices if device.path.startswith(f"{macro}.")]
    boxes = [box for box in find_instances(others, "isolbox") if box.name.startswith(f"{macro}.")]
    print(f"scanning {sum(d.kind == 'lv' for d in devices)} lv and {sum(d.kind == 'hv' for d in devices)} hv "
          f"transistors and {len(boxes)} isolation boxes of the simulated netlist", flush=True)
    return devices, boxes, nets


def macro_nets(others, macro):
    """Flat names of the gate lines and VGH of one instance of the macro."""
    cores = [call for call in others if call.subcircuit == "ottis_core" and call.name.startswith(f"{macro}.")]
    if not cores:
        return flat_macro_nets(others, macro)
    rails = [call.nets[1] for call in find_instances(others, "ottis_vgh") if call.name.startswith(f"{macro}.")]
    # An extracted ottis_drv is flat: its rail is its own net vgh.
    if not rails:
        rails = [f"{call.name}.vgh" for call in find_instances(others, "ottis_drv") if call.name.startswith(f"{macro}.")]
    if len(cores) != 1 or len(rails) != 1:
        raise MeasurementError(f"{macro} holds {len(cores)} cores and {len(rails)} VGH rails, not one each")
    gtx, grx, gstx, gsrx = cores[0].nets[3:7]
    return {"gtx": gtx, "grx": grx, "gstx": gstx, "gsrx": gsrx, "vgh": rails[0], "vdd": cores[0].nets[7]}


def flat_macro_nets(others, macro):
    """Gate lines and VGH of an extracted, flat ottis, whose inner nets keep the schematic's names."""
    tops = [call for call in others if call.name == macro and call.subcircuit == "ottis"]
    inner = [call for call in others if call.name.startswith(f"{macro}.")
             and call.subcircuit in ("ottis_core", "ottis_drv", "ottis_vgh")]
    if len(tops) != 1 or inner:
        raise MeasurementError(f"{macro} is neither a schematic macro with one core nor one flat extracted ottis")
    nets = {gate: f"{macro}.{gate}" for gate in ("gtx", "grx", "gstx", "gsrx")}
    nets["vgh"] = f"{macro}.xdrv_vgh"
    nets["vdd"] = tops[0].nets[5]
    return nets


def gate_error(voltages, nets, mode, gates=("gtx", "grx", "gstx", "gsrx")):
    """Largest distance of a gate line from its commanded rail, and its name."""
    rails = {"0": 0.0, "vdd": voltages(nets["vdd"]), "vgh": voltages(nets["vgh"])}
    worst = (-1.0, "")
    for gate in gates:
        rail = MODES[mode][gate]
        error = abs(voltages(nets[gate]) - rails[rail])
        if error > worst[0]:
            worst = (error, gate)
    return worst


def check_state_gates(voltages, nets, name, mode, tolerance=0.05):
    """Fail unless every gate line sits within tolerance of its rail for the mode of a named state."""
    error, gate = gate_error(voltages, nets, mode)
    if error > tolerance:
        raise MeasurementError(f"state {name}: gate {gate} is {error:.3f} V from its rail")


def mode_error_between(waves, nets, mode, start, stop):
    """Largest distance of a gate line's mean over a stretch from its rail for a mode, and its gate."""
    time = np.asarray(waves["time"], dtype=float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"no data between {start:g} and {stop:g} s for the mode check")

    def mean(net):
        if net not in waves:
            raise MeasurementError(f"the run holds no wave of {net}")
        values = np.asarray(waves[net], dtype=float)[inside]
        if not np.all(np.isfinite(values)):
            raise MeasurementError(f"{net} holds non-finite values")
        return float(np.mean(values))

    return gate_error(mean, nets, mode)


def mode_drift(voltages, nets, mode):
    """Largest shift of a gate line from its rail at power, and its gate; fails if the mode is lost.

    At power the off switches conduct on the signal's peaks and pump their gate lines through the gate
    resistors, so a mean shift of tens of millivolts is part of what is measured. Only a gate line
    nearer another rail than its own means the macro left the mode.
    """
    rails = {"0": 0.0, "vdd": voltages(nets["vdd"]), "vgh": voltages(nets["vgh"])}
    for gate, rail in MODES[mode].items():
        level = voltages(nets[gate])
        nearest = min(rails, key=lambda other: abs(level - rails[other]))
        if abs(level - rails[rail]) > abs(level - rails[nearest]):
            raise MeasurementError(f"gate {gate} is nearer the {nearest} rail than its {mode.upper()} rail")
    return gate_error(voltages, nets, mode)


def rail_started(vgh, vddh, share=0.5):
    """Whether VGH has come up: at least a share of VDDH, and not above it."""
    if not (math.isfinite(vgh) and math.isfinite(vddh)) or vddh <= 0:
        raise MeasurementError(f"VGH {vgh} V or VDDH {vddh} V is not a usable level")
    return share * vddh <= vgh <= vddh


def waves_until(waves, end, name):
    """The waves of a run up to time end; fails on a run that stops before it."""
    time = np.asarray(waves["time"], dtype=float)
    if time.size < 2 or time[-1] < end * (1 - 1e-3):
        raise MeasurementError(f"{name} stops at {time[-1] * 1e9:.0f} ns, before {end * 1e9:.0f} ns")
    keep = time <= end * (1 + 1e-9)
    return {key: np.asarray(wave)[keep] for key, wave in waves.items()}


def check_operating_point(folder, others, mode, macros=("xdut",), tolerance=0.05):
    """Fail unless every gate line of each macro sits at its rail for the mode at the operating point."""
    operating_point = find_plot(read_raw(folder / "op.raw"), "operating point")
    for macro in macros:
        error, gate = gate_error(lambda net: float(operating_point[net][0]), macro_nets(others, macro), mode)
        print(f"{macro}: gate {gate} is {error * 1e3:.1f} mV from its rail", flush=True)
        if error > tolerance:
            raise MeasurementError(f"{macro} is not in {mode.upper()} mode at the operating point "
                                   f"({gate} off by {error:.3f} V)")


def main(measurement):
    """Run a bench's measurement and print its figures, or exit non-zero.

    The measurement returns its figures by name. None is printed until all
    are measured, so that a failure late in the script voids every figure.
    """
    try:
        figures = measurement()
        for name, value in figures.items():
            value = float(value)
            if not math.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
        for name, value in figures.items():
            print(f"{name} = {float(value):.6g}", flush=True)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    except Exception:
        traceback.print_exc()
        sys.exit(1)
