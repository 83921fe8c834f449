"""Body characterisation of the switch arms

Each arm's isolated body floats at 2.4 GHz, so at high power its junctions to
drain and source forward-bias and its bias lowers the threshold of the end
that conducts. This module measures, for each arm as drawn (device, gate
resistor, body resistor, isolbox and well resistor copied from the netlist
by model/characterise.py's reader), with the body driven by a source:

  junction_v, junction_i_a  DC current from the body into drain and source together,
                            drain, source and gate line at 0 V
  cj_v, cj_f                capacitance from the body to drain and source together at 2.4 GHz
  shunt_y                   admittance from the body to ground at 2.4 GHz at 0 V, without the junctions
  vbs_v, ron_ohm            channel resistance at Vds = 10 mV on the arm's Vgs sweep at each
                            body-to-source voltage, less the junctions' gate-independent current

and writes them as bodies.json, the key "body" of each arm in tables.json.
"""

import json
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.ngspice import find_plot, read_raw
from model.characterise import FREQUENCY, GATE_STEP, RON_CEILING, RON_VDS, SWEEPS, Runner, arm_lines, \
    deck_head, read_arms, sweep

FORMAT = "ottis-bodies-1"
OMEGA = 2 * np.pi * FREQUENCY
JUNCTION_SWEEP = (-3.4, 1.0, 0.02)
CAPACITANCE_STEP = 0.1
BODY_SWEEP = (-1.5, 0.8, 0.1)


def log(text):
    print(f"bodies: {text}", flush=True)


def bodies_deck(arms, header, netlist):
    """One deck for every arm: junction DC sweep, junction AC at each body bias, Ron against gate and body."""
    lines = deck_head("OTTIS arm bodies", header, netlist)
    lines += ["* supplies and drives", "vvdd vdd 0 dc {vdd}", "vbody body 0 dc 0 ac 1",
              "vline_lv line_lv 0 dc 0", "vline_hv line_hv 0 dc 0", ""]
    for a, arm in arms.items():
        prefix = f"b_{a}"
        lines += arm_lines(arm, "b")
        lines += [f"vline_{prefix} {prefix}_line line_{arm.kind} dc 0",
                  f"v{prefix}_d {prefix}_d 0 dc 0", f"v{prefix}_s {prefix}_s 0 dc 0",
                  f"v{prefix}_body body {prefix}_b dc 0", ""]
    saves = " ".join(f"i(vb_{a}_d) i(vb_{a}_s) i(vb_{a}_body)" for a in arms)
    lines += [".control", "set num_threads=1", "save " + saves]

    # junctions: DC, then 2.4 GHz at each body bias
    start, stop, step = JUNCTION_SWEEP
    lines += [f"dc vbody {start:g} {stop:g} {step:g}", "write junction.raw", "unset appendwrite"]
    for bias in sweep(start, stop, CAPACITANCE_STEP):
        lines += [f"alter vbody dc = {bias:.6g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write body_ac.raw",
                  "set appendwrite"]

    # channel against gate line and body, drain 10 mV above the source
    lines += ["alter vbody dc = 0"] + [f"alter vb_{a}_d dc = {RON_VDS}" for a in arms]
    low, high, body_step = BODY_SWEEP
    for kind, (gate_low, gate_high, _) in SWEEPS.items():
        lines += [f"dc vline_{kind} {gate_low:g} {gate_high:g} {GATE_STEP:g} vbody {low:g} {high:g} {body_step:g}",
                  f"write body_ron_{kind}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def read_bodies(folder, arms):
    """Body blocks of every arm from the deck's raw files."""
    junction = find_plot(read_raw(folder / "junction.raw"), "dc transfer")
    junction_v = np.real(junction[junction.scale])
    expected = sweep(*JUNCTION_SWEEP)
    if junction_v.size != expected.size or np.max(np.abs(junction_v - expected)) > 1e-6:
        raise MeasurementError("the junction sweep does not run its full range")
    ac_bias = sweep(JUNCTION_SWEEP[0], JUNCTION_SWEEP[1], CAPACITANCE_STEP)
    ac_plots = read_raw(folder / "body_ac.raw")
    if len(ac_plots) != ac_bias.size:
        raise MeasurementError(f"body_ac.raw holds {len(ac_plots)} plots, not {ac_bias.size}")
    body_bias = sweep(*BODY_SWEEP)
    zero = int(np.argmin(np.abs(ac_bias)))

    blocks = {}
    for a, arm in arms.items():
        # current from the body out through drain and source
        current = np.real(junction[f"i(vb_{a}_d)"]) + np.real(junction[f"i(vb_{a}_s)"])
        to_channel = np.array([complex(p[f"i(vb_{a}_d)"][0] + p[f"i(vb_{a}_s)"][0]) for p in ac_plots])
        into_body = np.array([complex(p[f"i(vb_{a}_body)"][0]) for p in ac_plots])
        shunt = into_body[zero] - to_channel[zero]

        # channel: mean of drain in and source out, less its value with the gate fully off
        plot = find_plot(read_raw(folder / f"body_ron_{arm.kind}.raw"), "dc transfer")
        gate = sweep(SWEEPS[arm.kind][0], SWEEPS[arm.kind][1], GATE_STEP)
        shape = (body_bias.size, gate.size)
        drain_in = -np.real(plot[f"i(vb_{a}_d)"])
        source_out = np.real(plot[f"i(vb_{a}_s)"])
        if drain_in.size != body_bias.size * gate.size:
            raise MeasurementError(f"arm {a}: the Ron sweep holds {drain_in.size} points, not {shape}")
        mean = ((drain_in + source_out) / 2).reshape(shape)
        channel = mean - mean[:, :1]
        with np.errstate(divide="ignore"):
            resistance = np.where(np.abs(channel) > RON_VDS / RON_CEILING, RON_VDS / np.abs(channel), RON_CEILING)

        blocks[a] = {"junction_v": junction_v.tolist(), "junction_i_a": current.tolist(),
                     "cj_v": ac_bias.tolist(), "cj_f": np.maximum(to_channel.imag / OMEGA, 0.0).tolist(),
                     "shunt_y": [float(shunt.real), float(shunt.imag)],
                     "vbs_v": body_bias.tolist(), "ron_ohm": resistance.tolist()}
        log(f"arm {a}: junction {np.interp(0.6, junction_v, current) * 1e6:.1f} uA at 0.6 V, "
            f"Cj {to_channel[zero].imag / OMEGA * 1e15:.1f} fF, body shunt {shunt.imag / OMEGA * 1e15:.1f} fF "
            f"and {shunt.real * 1e6:.0f} uS")
    return blocks


def characterise_bodies(header, netlist, folder):
    """Run the body deck for every arm of the netlist's flat macro; write and return bodies.json."""
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"missing input {path}")
    arms = read_arms(netlist.read_text(errors="replace"))
    runner = Runner(folder / "bodies", header, log=log)
    outputs = ["junction.raw", "body_ac.raw"] + [f"body_ron_{kind}.raw" for kind in SWEEPS]
    runner.run("bodies", bodies_deck(arms, header, netlist), outputs)
    blocks = read_bodies(runner.folder, arms)
    record = {"format": FORMAT, "netlist": str(netlist), "arms": blocks, "ngspice_cpu_s": runner.cpu_seconds}
    (folder / "bodies.json").write_text(json.dumps(record) + "\n")
    return record
