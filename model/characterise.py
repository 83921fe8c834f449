"""Block characterisation for the switch model

Reads the six switch arms from the flat extracted macro (subckt ottis),
simulates each arm as drawn, the core's S-parameters and the gate-line levels
at one corner, and writes tables.json (format ottis-characterisation-1).

    python3 model/characterise.py --header H --netlist N --folder F
takes the corner from SIGNOFF_CORNER, _PROCESS, _TEMP, _VDD and _VDDH.
"""

import argparse
import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.bench import gate_error  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.netlist import TRANSISTOR_MODELS, logical_lines, parse_number, tokens  # noqa: E402
from measure.ngspice import find_plot, read_raw  # noqa: E402

FORMAT = "ottis-characterisation-1"
FREQUENCY = 2.4e9
OMEGA = 2 * np.pi * FREQUENCY
CORE_PREFIX = "xcore_"
TOP = "ottis"
CORE = "ottis_core"

# arm name: core device name
ARMS = {"tx": "xm_tx", "rx1": "xm_rx1", "rx2": "xm_rx2", "stx1": "xm_stx1", "stx2": "xm_stx2", "srx": "xm_srx"}

# core nets as the tables name them, keyed by lower case
CORE_NETS = {name.lower(): name for name in
             ("ANT", "TX", "RX", "mid_rx", "mid_stx", "VSS", "VDD", "GTX", "GRX", "GSTX", "GSRX")}
GATE_LINES = ("GTX", "GRX", "GSTX", "GSRX")

# Channel terminals are listed from the antenna towards ground; the first is the drain.
NET_RANK = {"ANT": 0, "TX": 1, "mid_rx": 2, "mid_stx": 2, "RX": 3, "VSS": 4}

# sweep limits by device kind: gate from, gate to, largest drain-source voltage
SWEEPS = {"lv": (-0.6, 2.2, 2.0), "hv": (-0.6, 3.6, 3.3)}
GATE_STEP = 0.02
DRAIN_STEP = 0.1
RON_VDS = 0.01
ELEMENT_VOLTS = 0.1
# Ron of a channel that carries less than 10 fA at 10 mV is read as 1 Tohm.
RON_CEILING = 1e12
REVERSE_LIMIT = 1e-9

# S-parameter sweep of the core
SP_POINTS = 60
SP_START = 0.1e9
SP_STOP = 6e9

# gate lines may sit this far from their rail at the operating point
LEVEL_TOLERANCE = 0.05

# ngspice output that voids a run even when it exits with 0
NGSPICE_FAILURES = re.compile(
    r"(^error\b|error on line|timestep too small|simulation interrupted|no simulations run|"
    r"unable to find definition|gmin stepping failed|source stepping failed|"
    r"cannot recover|fatal)", re.IGNORECASE | re.MULTILINE)


def log(text):
    print(f"characterise: {text}", flush=True)


@dataclass
class Arm:
    """One switch arm of the flat macro: its device and the networks on its gate and body."""

    name: str
    device: list
    kind: str
    terminals: list
    channel_nets: list
    path_resistance_ohm: float
    gate_line: str
    gate_resistor: list
    body_resistor: list
    isolbox: list
    well_resistor: list

    @property
    def size(self):
        parameters = statement_parameters(self.device)
        values = {}
        for key in ("w", "l", "ng"):
            value = parse_number(parameters.get(key, ""))
            if value is None:
                raise MeasurementError(f"{self.device[0]} has no numeric {key}")
            values[key] = value
        return round(values["w"] * 1e6, 6), round(values["l"] * 1e6, 6), int(round(values["ng"]))


# netlist reading

def subckt_statements(text, name):
    """Statements (token lists, lower case) of one subcircuit of a netlist text."""
    found = []
    current = None
    for line in logical_lines(text):
        words = tokens(line)
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name.lower():
            current = []
            found.append(current)
        elif current is not None and words[0].startswith(".ends"):
            current = None
        elif current is not None:
            current.append(words)
    if not found:
        raise MeasurementError(f"the netlist holds no subcircuit {name}")
    if len(found) > 1:
        raise MeasurementError(f"subcircuit {name} is defined {len(found)} times")
    if current is not None:
        raise MeasurementError(f"subcircuit {name} has no .ends")
    return found[0]


def statement_parameters(words):
    return dict(word.split("=", 1) for word in words if "=" in word)


def statement_nets(words):
    """Nets of an instance line: the words between its name and its model."""
    positional = [word for word in words[1:] if "=" not in word and word != "params:"]
    return positional[:-1], positional[-1]


def core_net(net):
    """Name of a flat top net as a core net (ANT, mid_rx, ...)."""
    bare = net[len(CORE_PREFIX):] if net.startswith(CORE_PREFIX) else net
    if bare in ("0", "gnd"):
        bare = "vss"
    return CORE_NETS.get(bare, bare)


def read_arms(text):
    """The six arms of the flat extracted macro, by arm name."""
    statements = subckt_statements(text, TOP)
    instances = {}
    pieces = {}
    for words in statements:
        head = words[0]
        if head.startswith("x"):
            nets, model = statement_nets(words)
            instances[head] = (nets, model, words)
        elif head.startswith("r") and len(words) >= 4:
            # A path piece NET__DEVICE joins NET through the drawn RF path resistance.
            value = parse_number(words[3])
            if value is None:
                raise MeasurementError(f"resistor {head} has no numeric value")
            for piece, other in ((words[1], words[2]), (words[2], words[1])):
                if "__" in piece:
                    pieces[piece] = (other, value)

    def resistors_on(net):
        return [(name, nets, words) for name, (nets, model, words) in instances.items()
                if model == "rhigh" and net in nets[:2]]

    arms = {}
    for arm, device_name in ARMS.items():
        flat_name = CORE_PREFIX + device_name
        if flat_name not in instances:
            raise MeasurementError(f"arm {arm}: the netlist holds no device {flat_name}")
        nets, model, words = instances[flat_name]
        if model not in TRANSISTOR_MODELS or len(nets) != 4:
            raise MeasurementError(f"arm {arm}: {flat_name} is not a kit transistor with four terminals")
        kind = TRANSISTOR_MODELS[model][0]
        drain, gate, source, body = nets

        # fold path pieces into their nets
        channel = []
        resistance = 0.0
        for net in (drain, source):
            if net in pieces:
                wire, value = pieces[net]
                resistance += value
            elif "__" in net:
                raise MeasurementError(f"arm {arm}: path piece {net} has no resistor to its net")
            else:
                wire = net
            channel.append((core_net(wire), net))
        if any(name not in NET_RANK for name, _ in channel):
            raise MeasurementError(f"arm {arm}: channel nets {[n for n, _ in channel]} are not core RF nets")
        channel.sort(key=lambda pair: NET_RANK[pair[0]])
        if channel[0][0] == channel[1][0]:
            raise MeasurementError(f"arm {arm}: both channel terminals sit on {channel[0][0]}")

        # gate resistor and the gate line at its far end
        gates = resistors_on(gate)
        if len(gates) != 1:
            raise MeasurementError(f"arm {arm}: {len(gates)} gate resistors on {gate}, not one")
        gate_nets = gates[0][1]
        line = core_net(gate_nets[1] if gate_nets[0] == gate else gate_nets[0])
        if line not in GATE_LINES:
            raise MeasurementError(f"arm {arm}: gate resistor {gates[0][0]} ends on {line}, not a gate line")

        # body resistor to VSS, isolbox and well resistor to VDD
        bodies = [item for item in resistors_on(body) if "VSS" in (core_net(n) for n in item[1][:2])]
        boxes = [(name, nets_, words_) for name, (nets_, model_, words_) in instances.items()
                 if model_ == "isolbox" and nets_[0] == body]
        if len(bodies) != 1 or len(boxes) != 1:
            raise MeasurementError(f"arm {arm}: {len(bodies)} body resistors and {len(boxes)} isolboxes "
                                   f"on {body}, not one each")
        well = boxes[0][1][1]
        wells = [item for item in resistors_on(well) if "VDD" in (core_net(n) for n in item[1][:2])]
        if len(wells) != 1:
            raise MeasurementError(f"arm {arm}: {len(wells)} well resistors on {well}, not one")

        arms[arm] = Arm(arm, words, kind, [name for name, _ in channel], [net for _, net in channel],
                        resistance, line, gates[0][2], bodies[0][2], boxes[0][2], wells[0][2])
    return arms


def read_elements(text):
    """Every rhigh and cap_cmim of the core in the flat macro: (name, kind, core nets, words)."""
    elements = []
    for words in subckt_statements(text, TOP):
        if not words[0].startswith(CORE_PREFIX):
            continue
        nets, model = statement_nets(words)
        if model in ("rhigh", "cap_cmim"):
            kind = "resistor" if model == "rhigh" else "capacitor"
            elements.append((words[0][len(CORE_PREFIX):], kind, [core_net(net) for net in nets[:2]], words))
    if not elements:
        raise MeasurementError("the macro holds no core resistors or capacitors")
    return elements


# measured quantities

def channel_resistance(vds, drain_in, source_out):
    """Channel resistance from Vds, the current into the drain and the current out of the source.

    The mean of the two drops leakage that leaves both terminals alike to the body.
    Where the channel carries under Vds / RON_CEILING the resistance is the ceiling;
    a reversed current above REVERSE_LIMIT, or no conduction at all, fails.
    """
    drain_in = np.asarray(drain_in, dtype=float)
    source_out = np.asarray(source_out, dtype=float)
    if drain_in.size == 0 or drain_in.size != source_out.size:
        raise MeasurementError("channel currents are empty or differ in length")
    if not (np.all(np.isfinite(drain_in)) and np.all(np.isfinite(source_out))):
        raise MeasurementError("channel current is not finite")
    current = (drain_in + source_out) / 2
    if np.max(current) <= vds / RON_CEILING:
        raise MeasurementError("the channel never conducts: wrong wiring or sign")
    if np.min(current) < -REVERSE_LIMIT:
        raise MeasurementError(f"the channel carries {np.min(current):.3g} A against its voltage")
    return np.where(current > vds / RON_CEILING, vds / np.maximum(current, vds / RON_CEILING), RON_CEILING)


def capacitance(admittance, frequency=FREQUENCY):
    """Capacitance from an admittance, Im(Y) / omega."""
    admittance = np.asarray(admittance, dtype=complex)
    if admittance.size == 0 or not np.all(np.isfinite(admittance)):
        raise MeasurementError("admittance is empty or not finite")
    return np.imag(admittance) / (2 * np.pi * frequency)


def sweep(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return np.round(start + step * np.arange(count), 6)


# decks

def kit_models(header):
    """The kit's ngspice folder, from the header's .lib lines (or PDK_ROOT)."""
    for line in Path(header).read_text().splitlines():
        match = re.match(r"\s*\.lib\s+(\S+)", line, re.IGNORECASE)
        if match and "/libs.tech/ngspice/" in match.group(1):
            return Path(match.group(1).split("/libs.tech/ngspice/")[0]) / "libs.tech" / "ngspice"
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def write_spiceinit(folder, header):
    """Load the kit's compact models for decks run in folder, and end a failed operating point at once."""
    osdi = kit_models(header) / "osdi"
    # ngspice's default transient operating point (optran 1 1 1 100n 10u 0) runs
    # for many minutes on a macro that oscillates, such as a planted fault. With a
    # step of 0 it is off, and the operating point ends after Newton, gmin and
    # source stepping, each limited by iteration counts; every deck of the model
    # converges in gmin stepping at every corner.
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "optran 1 1 1 0 0 0"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        if not (osdi / name).is_file():
            raise MeasurementError(f"the kit's model {osdi / name} is missing")
        lines.append(f"osdi {osdi / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck_head(title, header, netlist):
    return [f"* {title}", f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}",
            ".options method=gear reltol=1e-4", ""]


def copy_line(words, mapping, name):
    """An instance line with a new name and its nets renamed; parameters kept."""
    nets, model = statement_nets(words)
    renamed = [mapping.get(net, net) for net in nets]
    parameters = [word for word in words[1:] if "=" in word]
    return " ".join([name] + renamed + [model] + parameters)


def arm_lines(arm, tag, gate_resistor=True):
    """Lines of one arm as drawn, on nets TAG_ARM_d/s/g/b/w and line TAG_ARM_line."""
    prefix = f"{tag}_{arm.name}"
    device_nets, _ = statement_nets(arm.device)
    _, gate, _, body = device_nets
    well = statement_nets(arm.isolbox)[0][1]
    mapping = {arm.channel_nets[0]: f"{prefix}_d", arm.channel_nets[1]: f"{prefix}_s",
               gate: f"{prefix}_g", body: f"{prefix}_b", well: f"{prefix}_w"}
    for net in statement_nets(arm.gate_resistor)[0][:2]:
        if net != gate:
            mapping[net] = f"{prefix}_line"
    # A channel terminal on VSS keeps its own node, so that its source measures the channel.
    channel = dict(mapping)
    for net in ("vss", "0", "gnd"):
        mapping[net] = "0"
    mapping["vdd"] = "vdd"
    lines = [f"* arm {arm.name}, copy {tag}", copy_line(arm.device, channel, f"x{prefix}_m")]
    if gate_resistor:
        lines.append(copy_line(arm.gate_resistor, mapping, f"x{prefix}_rg"))
    lines += [copy_line(arm.body_resistor, mapping, f"x{prefix}_rb"),
              copy_line(arm.isolbox, mapping, f"x{prefix}_d"),
              copy_line(arm.well_resistor, mapping, f"x{prefix}_rw")]
    return lines


def on_level(arm, levels):
    """The arm's gate-line level in the mode where it conducts (the higher one)."""
    return max(levels["tx"][arm.gate_line], levels["rx"][arm.gate_line])


def arms_deck(arms, elements, levels, header, netlist):
    """One deck for all arms and elements: Ron (.dc), then Coff, Cgg and Y (.ac at 2.4 GHz)."""
    lines = deck_head("OTTIS arm characterisation", header, netlist)
    lines += ["* supplies", "vvdd vdd 0 dc {vdd}", "vline_lv line_lv 0 dc 0", "vline_hv line_hv 0 dc 0", ""]

    # copy a: gate through its resistor from the kind's line, channel on two sources
    for arm in arms.values():
        prefix = f"a_{arm.name}"
        lines += arm_lines(arm, "a")
        lines += [f"vline_{prefix} {prefix}_line line_{arm.kind} dc 0",
                  f"v{prefix}_d {prefix}_d 0 dc 0 ac 0",
                  f"v{prefix}_s {prefix}_s 0 dc 0 ac 1", ""]

    # copy c: gate driven directly for its capacitance, drain and source at 0 V
    for arm in arms.values():
        prefix = f"c_{arm.name}"
        lines += arm_lines(arm, "c", gate_resistor=False)
        lines += [f"v{prefix}_g {prefix}_g 0 dc 0 ac 1",
                  f"v{prefix}_d {prefix}_d 0 dc 0", f"v{prefix}_s {prefix}_s 0 dc 0", ""]

    # elements, each on its own source
    lines.append("* core resistors and capacitors")
    for index, (name, kind, _, words) in enumerate(elements):
        nets, _ = statement_nets(words)
        # Terminals are renamed by position: a resistor may list VSS as an end and as its bulk.
        renamed = [f"e{index}_p", "0"] + ["0"] * (len(nets) - 2)
        lines.append(" ".join([f"xe{index}"] + renamed + [statement_nets(words)[1]]
                              + [word for word in words[1:] if "=" in word]))
        lines.append(f"ve{index} e{index}_p 0 dc {ELEMENT_VOLTS} ac 1")
    lines.append("")

    saves = [f"i(va_{a}_d) i(va_{a}_s) i(vc_{a}_g)" for a in arms]
    saves += [f"i(ve{index})" for index in range(len(elements))]
    lines += [".control", "set num_threads=1", "save " + " ".join(saves)]

    # Ron against gate voltage, both kinds
    lines += [f"alter va_{a}_d dc = {RON_VDS}" for a in arms]
    for kind, (start, stop, _) in SWEEPS.items():
        lines += [f"dc vline_{kind} {start} {stop} {GATE_STEP}", f"write ron_{kind}.raw"]
    lines += [f"alter va_{a}_d dc = 0" for a in arms]
    lines += ["alter vline_lv dc = 0", "alter vline_hv dc = 0"]

    # Coff against Vds (copy a) with Cgg against Vgs (copy c), one .ac point per step
    gates = {kind: sweep(start, stop, GATE_STEP) for kind, (start, stop, _) in SWEEPS.items()}
    drains = {kind: sweep(0, top, DRAIN_STEP) for kind, (_, _, top) in SWEEPS.items()}
    steps = max(len(values) for values in list(gates.values()) + list(drains.values()))
    lines.append("unset appendwrite")
    for step in range(steps):
        for a, arm in arms.items():
            gate = gates[arm.kind][min(step, len(gates[arm.kind]) - 1)]
            drain = drains[arm.kind][min(step, len(drains[arm.kind]) - 1)]
            lines += [f"alter vc_{a}_g dc = {gate:.6g}", f"alter va_{a}_d dc = {drain:.6g}"]
        lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write sweep.raw", "set appendwrite"]

    # Y of each arm at Vds 0, off then on, driven at the source then at the drain
    lines += [f"alter va_{a}_d dc = 0" for a in arms]
    lines.append("unset appendwrite")
    for state in ("off", "on"):
        for a, arm in arms.items():
            level = 0.0 if state == "off" else on_level(arm, levels)
            lines.append(f"alter vline_a_{a} dc = {level:.6g}")
        for drive in ("s", "d"):
            other = "d" if drive == "s" else "s"
            lines += [f"alter va_{a}_{drive} acmag = 1" for a in arms]
            lines += [f"alter va_{a}_{other} acmag = 0" for a in arms]
            lines += [f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", "write y.raw", "set appendwrite"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines), gates, drains, steps


def mode_nodeset(instance, mode):
    """A .nodeset of an instance's gate lines at their rails in a mode.

    The sequenced decode holds loops through the sensed gate lines, and some
    corners find no operating point without a guide.
    """
    levels = {"tx": ("{vdd}", "0", "0", "{vddh-0.9}"), "rx": ("0", "{vdd}", "{vddh-0.9}", "0")}[mode]
    return ".nodeset " + " ".join(f"v({instance}.{line})={level}"
                                  for line, level in zip(("gtx", "grx", "gstx", "gsrx"), levels))


def levels_deck(header, netlist):
    """Operating point of two flat macros, one in TX and one in RX mode, enables through 50 ohm."""
    lines = deck_head("OTTIS gate-line levels", header, netlist)
    lines += ["* supplies", "vvdd vdd 0 dc {vdd}", "vvddh vddh 0 dc {vddh}", ""]
    for mode, (txen, rxen) in (("tx", ("{vdd}", "0")), ("rx", ("0", "{vdd}"))):
        lines += [f"* {mode.upper()} mode", f"vtxen_{mode} txen_source_{mode} 0 dc {txen}",
                  f"vrxen_{mode} rxen_source_{mode} 0 dc {rxen}",
                  f"rtxen_{mode} txen_source_{mode} txen_{mode} 50", f"rrxen_{mode} rxen_source_{mode} rxen_{mode} 50",
                  f"x{mode} ant_{mode} tx_{mode} rx_{mode} txen_{mode} rxen_{mode} vdd vddh 0 {TOP}",
                  f"rant_{mode} ant_{mode} 0 50", f"rtx_{mode} tx_{mode} 0 50", f"rrx_{mode} rx_{mode} 0 50",
                  mode_nodeset(f"x{mode}", mode), ""]
    lines += [".control", "set num_threads=1", "op", "write levels.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def sparameter_deck(levels, header, netlist):
    """S-parameters of the extracted core with its gate lines held by DC sources, TX then RX."""
    lines = deck_head("OTTIS core S-parameters", header, netlist)
    lines += ["* supplies and gate lines", "vvdd vdd 0 dc {vdd}"]
    lines += [f"v{line.lower()} {line.lower()} 0 dc {levels['tx'][line]:.6g}" for line in GATE_LINES]
    lines += ["", "* ports: ANT 1, TX 2, RX 3",
              f"xcore ant tx rx {' '.join(line.lower() for line in GATE_LINES)} vdd 0 {CORE}",
              "vant ant 0 dc 0 ac 1 portnum 1 z0=50", "vtx tx 0 dc 0 ac 1 portnum 2 z0=50",
              "vrx rx 0 dc 0 ac 1 portnum 3 z0=50", ""]
    lines += [".control", "set num_threads=1"]
    for mode in ("tx", "rx"):
        lines += [f"alter v{line.lower()} dc = {levels[mode][line]:.6g}" for line in GATE_LINES]
        lines += [f"sp lin {SP_POINTS} {SP_START:g} {SP_STOP:g}", f"write sp_{mode}.raw"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


# running

class Runner:
    """Runs decks one after the other in a folder and adds up ngspice's CPU time."""

    def __init__(self, folder, header, timeout=600, log=log):
        self.folder = Path(folder)
        self.log = log
        self.timeout = timeout
        self.cpu_seconds = 0.0
        self.ngspice = shutil.which("ngspice")
        if not self.ngspice:
            raise MeasurementError("ngspice is not installed")
        self.folder.mkdir(parents=True, exist_ok=True)
        write_spiceinit(self.folder, header)

    def run(self, name, text, outputs):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        for output in outputs:
            (self.folder / output).unlink(missing_ok=True)
        self.log(f"running {deck.name}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        try:
            result = subprocess.run([self.ngspice, "-b", deck.name], cwd=self.folder, capture_output=True,
                                    text=True, timeout=self.timeout)
        except subprocess.TimeoutExpired as error:
            raise MeasurementError(f"{deck.name} ran over {self.timeout} s") from error
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        self.cpu_seconds += seconds
        # drop the kit resistor's vmax notes, thousands a run
        output = "".join(line for line in (result.stdout + result.stderr).splitlines(keepends=True)
                         if "greater than specified by vmax" not in line)
        (self.folder / f"{name}.log").write_text(output)
        failure = NGSPICE_FAILURES.search(output)
        if result.returncode != 0 or failure:
            reason = failure.group(0) if failure else f"exit code {result.returncode}"
            raise MeasurementError(f"{deck.name} failed ({reason}); see {name}.log")
        for output in outputs:
            if not (self.folder / output).is_file():
                raise MeasurementError(f"{deck.name} wrote no {output}")
        self.log(f"{deck.name} done in {seconds:.1f} CPU s")
        return result.stdout


# reading the results

def read_levels(path):
    """Gate-line levels and VGH of each mode, and each mode's largest distance from its commanded rails.

    A line between rails (a metastable shifter after a failed operating point) fails. A line
    on the wrong rail is recorded, not refused: the model takes the levels as they are, so a
    slip in the drivers shows in its figures.
    """
    plot = find_plot(read_raw(path), "operating point")
    levels = {}
    errors = {}
    for mode in ("tx", "rx"):
        nets = {gate: f"x{mode}.{gate}" for gate in ("gtx", "grx", "gstx", "gsrx")}
        nets["vgh"] = f"x{mode}.xdrv_vgh"
        nets["vdd"] = "vdd"
        voltage = {name: float(np.real(plot[net][0])) for name, net in nets.items()}

        # refuse a line between rails
        rails = (0.0, voltage["vdd"], voltage["vgh"])
        for gate in ("gtx", "grx", "gstx", "gsrx"):
            distance = min(abs(voltage[gate] - rail) for rail in rails)
            if distance > LEVEL_TOLERANCE:
                raise MeasurementError(f"{mode.upper()} mode: gate {gate} at {voltage[gate]:.3f} V "
                                       f"is {distance:.3f} V from every rail")

        # record the distance from the commanded rails
        error, gate = gate_error(lambda name: voltage[name], {name: name for name in nets}, mode)
        if error > LEVEL_TOLERANCE:
            print(f"characterise: {mode.upper()} mode: gate {gate} is {error:.3f} V from its commanded rail",
                  flush=True)
        errors[mode] = error
        levels[mode] = {line: voltage[line.lower()] for line in GATE_LINES}
        levels[mode]["VGH"] = voltage["vgh"]
    return levels, errors


def complex_pair(value):
    return [float(np.real(value)), float(np.imag(value))]


def read_arm_results(folder, arms, elements, gates, drains, steps):
    """Arm tables and element values from the arm deck's raw files."""
    tables = {}
    ron = {kind: find_plot(read_raw(folder / f"ron_{kind}.raw"), "dc transfer") for kind in SWEEPS}
    sweeps = read_raw(folder / "sweep.raw")
    if len(sweeps) != steps:
        raise MeasurementError(f"sweep.raw holds {len(sweeps)} plots, not {steps}")
    admittances = read_raw(folder / "y.raw")
    if len(admittances) != 4:
        raise MeasurementError(f"y.raw holds {len(admittances)} plots, not 4")

    def response(plot, source):
        # admittance into the circuit at a 1 V drive: the negative source current
        return -complex(plot[f"i({source})"][0])

    for a, arm in arms.items():
        w_um, l_um, ng = arm.size
        plot = ron[arm.kind]
        gate_axis = np.real(plot[plot.scale])
        expected = gates[arm.kind]
        if gate_axis.size != expected.size or np.max(np.abs(gate_axis - expected)) > 1e-6:
            raise MeasurementError(f"arm {a}: the Ron sweep does not run {expected[0]} to {expected[-1]} V")
        resistance = channel_resistance(RON_VDS, -np.real(plot[f"i(va_{a}_d)"]), np.real(plot[f"i(va_{a}_s)"]))

        drain = drains[arm.kind]
        coff = [-np.imag(response(sweeps[k], f"va_{a}_d")) / OMEGA for k in range(drain.size)]
        gate = gates[arm.kind]
        cgg = capacitance([response(sweeps[k], f"vc_{a}_g") for k in range(gate.size)])

        y = {}
        for index, state in enumerate(("off", "on")):
            from_source, from_drain = admittances[2 * index], admittances[2 * index + 1]
            matrix = [[response(from_drain, f"va_{a}_d"), response(from_source, f"va_{a}_d")],
                      [response(from_drain, f"va_{a}_s"), response(from_source, f"va_{a}_s")]]
            y[state] = [[complex_pair(value) for value in row] for row in matrix]

        tables[a] = {
            "device": arm.device[0][len(CORE_PREFIX):], "kind": arm.kind, "w_um": w_um, "l_um": l_um, "ng": ng,
            "terminals": arm.terminals, "path_resistance_ohm": arm.path_resistance_ohm,
            "gate_line": arm.gate_line,
            "vgs_v": gate.tolist(), "ron_ohm": [float(value) for value in resistance],
            "vds_v": drain.tolist(), "coff_f": [float(value) for value in coff],
            "cgg_f": [float(value) for value in cgg],
            "y_off": y["off"], "y_on": y["on"],
        }

    # elements: resistors from the Ron run's first point, capacitors from the first .ac
    values = {}
    element_table = []
    for index, (name, kind, nets, _) in enumerate(elements):
        if kind == "resistor":
            current = -float(np.real(ron["lv"][f"i(ve{index})"][0]))
            if not current > 0:
                raise MeasurementError(f"resistor {name} carries no current")
            value = ELEMENT_VOLTS / current
        else:
            value = float(capacitance(response(sweeps[0], f"ve{index}")))
            if not value > 0:
                raise MeasurementError(f"capacitor {name} has no capacitance")
        values[name] = value
        element_table.append({"name": name, "kind": kind, "nodes": nets, "value": value})
    for a, arm in arms.items():
        tables[a]["gate_resistor_ohm"] = values[arm.gate_resistor[0][len(CORE_PREFIX):]]
        tables[a]["body_resistor_ohm"] = values[arm.body_resistor[0][len(CORE_PREFIX):]]
    return tables, element_table


def read_sparameters(folder):
    tables = {}
    for mode in ("tx", "rx"):
        plot = find_plot(read_raw(folder / f"sp_{mode}.raw"), "sp analysis")
        frequency = np.real(plot["frequency"])
        if frequency.size != SP_POINTS:
            raise MeasurementError(f"sp_{mode}.raw holds {frequency.size} points, not {SP_POINTS}")
        s = np.empty((frequency.size, 3, 3), dtype=complex)
        for to in range(3):
            for source in range(3):
                s[:, to, source] = plot[f"s_{to + 1}_{source + 1}"]
        tables[mode] = {"frequency_hz": frequency.tolist(), "ports": ["ANT", "TX", "RX"],
                        "s_real": s.real.tolist(), "s_imag": s.imag.tolist()}
    return tables


# entry points

def corner_from_environment():
    """Corner facts from the SIGNOFF_* variables."""
    info = {}
    for key, variable, number in (("corner", "SIGNOFF_CORNER", False), ("process", "SIGNOFF_PROCESS", False),
                                  ("temperature_c", "SIGNOFF_TEMP", True), ("vdd_v", "SIGNOFF_VDD", True),
                                  ("vddh_v", "SIGNOFF_VDDH", True)):
        value = os.environ.get(variable)
        if value is None or value == "":
            raise MeasurementError(f"{variable} is not set")
        if number:
            try:
                value = float(value)
            except ValueError as error:
                raise MeasurementError(f"{variable} is not a number: {value}") from error
        info[key] = value
    return info


def characterise(header, netlist, folder, corner_info):
    """Characterise the arms, elements, levels and core S-parameters; write and return tables.json."""
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"missing input {path}")
    text = netlist.read_text(errors="replace")
    arms = read_arms(text)
    elements = read_elements(text)
    subckt_statements(text, CORE)
    log(f"read {len(arms)} arms and {len(elements)} core elements from {netlist}")

    # Decks run in a folder of their own, which holds their .spiceinit.
    start = time.monotonic()
    decks = folder / "characterisation"
    runner = Runner(decks, header)
    runner.run("levels", levels_deck(header, netlist), ["levels.raw"])
    levels, level_errors = read_levels(decks / "levels.raw")
    log("levels: " + ", ".join(f"{mode} {line} {value:.3f}" for mode in levels
                                for line, value in levels[mode].items()))

    deck, gates, drains, steps = arms_deck(arms, elements, levels, header, netlist)
    runner.run("arms", deck, ["ron_lv.raw", "ron_hv.raw", "sweep.raw", "y.raw"])
    arm_tables, element_table = read_arm_results(decks, arms, elements, gates, drains, steps)

    runner.run("sparameters", sparameter_deck(levels, header, netlist), ["sp_tx.raw", "sp_rx.raw"])
    sparameters = read_sparameters(decks)

    tables = {"format": FORMAT}
    tables.update({key: corner_info[key] for key in ("corner", "process", "temperature_c", "vdd_v", "vddh_v")})
    tables.update({"netlist": str(netlist), "levels_v": levels, "level_errors_v": level_errors, "arms": arm_tables, "elements": element_table,
                   "sparameters": sparameters, "ngspice_cpu_s": runner.cpu_seconds})
    # write then rename, so that a reader never sees half a file
    partial = folder / "tables.json.partial"
    partial.write_text(json.dumps(tables, indent=1) + "\n")
    partial.replace(folder / "tables.json")
    log(f"wrote {folder / 'tables.json'}: {runner.cpu_seconds:.1f} CPU s of ngspice, "
        f"{time.monotonic() - start:.1f} s wall")
    return tables


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    options = parser.parse_args(arguments)
    try:
        if not (options.header and options.netlist and options.folder):
            raise MeasurementError("header, netlist and folder must be given or set in SIGNOFF_*")
        characterise(options.header, options.netlist, options.folder, corner_from_environment())
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
