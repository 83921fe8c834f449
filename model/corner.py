"""Model inputs at the bench's corner

Runs the characterisation of the extracted macro at the corner that signoff
gives the command bench (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and
the corner variables), adds each arm's body block from model/bodies.py
unless tables.json holds one already, and loads the tables and the core's
wiring.
"""

import json
import os
from pathlib import Path

from measure import MeasurementError
from model.bodies import FORMAT as BODIES_FORMAT
from model.bodies import characterise_bodies
from model.characterise import characterise, corner_from_environment
from model.netlist import read_wiring
from model.tables import parse


def log(text):
    print(f"model: {text}", flush=True)


def environment_file(name):
    value = os.environ.get(name)
    if not value or not Path(value).is_file():
        raise MeasurementError(f"{name} does not name a file")
    return Path(value)


def characterised(folder):
    """Tables and wiring of the corner, characterised afresh in folder."""
    header = environment_file("SIGNOFF_HEADER")
    netlist = environment_file("SIGNOFF_NETLIST")
    characterise(header, netlist, folder, corner_from_environment())
    data = json.loads((folder / "tables.json").read_text())
    if not all("body" in arm for arm in data.get("arms", {}).values()):
        data = with_bodies(data, characterise_bodies(header, netlist, folder))
    tables = parse(data, str(folder / "tables.json"))
    if tables.corner != os.environ.get("SIGNOFF_CORNER"):
        raise MeasurementError(f"tables hold corner {tables.corner}, not {os.environ.get('SIGNOFF_CORNER')}")
    return tables, read_wiring(tables.netlist)


def with_bodies(data, bodies):
    """Tables content with the body block of each arm added from a bodies record."""
    if bodies.get("format") != BODIES_FORMAT:
        raise MeasurementError(f"bodies record has format {bodies.get('format')!r}, not {BODIES_FORMAT!r}")
    for name, arm in data.get("arms", {}).items():
        if name not in bodies.get("arms", {}):
            raise MeasurementError(f"bodies record holds no arm {name}")
        arm["body"] = bodies["arms"][name]
    return data


def describe(switch):
    """Log what the model of one mode took from the core and what it left out."""
    shunts = ", ".join(f"{port} {value * 1e15:+.1f} fF" for port, value in switch.residual.items())
    log(f"{switch.mode} mode: port shunts from the core S-parameters {shunts}; "
        f"{switch.dropped_f * 1e15:.1f} fF of wiring to body and well nets left out")
    for note in switch.notes:
        log(note)
