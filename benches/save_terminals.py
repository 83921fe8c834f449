"""Save list of the macro's transistor terminals

A rating deck runs this from its control section, in its run folder, before
its first analysis:

    shell python3 $ROOT/benches/save_terminals.py NET ...
    source terminals.cir
    save $terminals

It reads the netlist that the run simulates (run.sp and cells.spice), and
writes terminals.cir, which sets the ngspice list variable terminals to every
terminal net of the transistors and isolation boxes of xdut, its gate lines,
VGH and VDD, and the top-level nets given as arguments.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import macro_parts
from measure.saves import save_script, terminal_nets

OUTPUT = "terminals.cir"


def write_save_list(folder, extra):
    devices, boxes, nets = macro_parts(folder)
    terminals = terminal_nets(devices, boxes)
    listed = list(dict.fromkeys(terminals + list(nets.values()) + [net.lower() for net in extra]))
    (folder / OUTPUT).write_text(save_script(listed))
    print(f"save list: {len(terminals)} terminal nets and {len(listed) - len(terminals)} others in {OUTPUT}",
          flush=True)


# The failure line starts with "Error", which signoff reads as a failed run.
try:
    write_save_list(Path.cwd(), sys.argv[1:])
except MeasurementError as error:
    print(f"Error: save list: {error}", flush=True)
    sys.exit(1)
