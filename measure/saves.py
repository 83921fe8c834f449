"""Save lists of transistor terminals

A rating deck saves only what its post reads. Its control section writes the
list from the netlist that the run simulates, sources it and saves it before
each run (reset drops every save):

    shell python3 $ROOT/benches/save_terminals.py NET ...
    source terminals.cir
    save $terminals
"""

import re

from measure.errors import MeasurementError

# ngspice splits a list at blanks and brackets, reads $ as a variable and > as a redirection
PLAIN_NET = re.compile(r"[a-z0-9_.]+")


def terminal_nets(devices, boxes, nets=None, extra=()):
    """Sorted flat nets of every transistor terminal (device side and wiring side), box, and named net.

    An isolation box gives its p-well, deep n-well and substrate nets; ground is left out.
    """
    if not devices:
        raise MeasurementError("no transistors to list")
    found = set()
    for device in devices:
        found.update(device.terminals.values())
        found.update(device.wire_terminals.values())
    for box in boxes:
        if len(box.nets) < 3:
            raise MeasurementError(f"isolation box {box.name} has {len(box.nets)} nets, not 3")
        found.update(box.nets[:3])
    found.update((nets or {}).values())
    found.update(net.lower() for net in extra)
    found.discard("0")
    return sorted(found)


def save_script(nets, variable="terminals"):
    """Text of an ngspice file that a deck sources to get its save list.

    Sourcing a file loads it as a circuit of its own; remcirc drops that empty
    circuit at once, so the deck's own circuit is current again and the list
    variable stays set.
    """
    if not nets:
        raise MeasurementError("empty save list")
    for net in nets:
        if not PLAIN_NET.fullmatch(net):
            raise MeasurementError(f"net name '{net}' cannot stand in an ngspice list")
    if not re.fullmatch(r"[a-z]\w*", variable):
        raise MeasurementError(f"'{variable}' is no ngspice variable name")
    return f"* save list\n.control\nremcirc\nset {variable} = ( {' '.join(nets)} )\n.endc\n"


def check_saved(names, wanted, others=()):
    """Fail unless a run saved every wanted net and nothing beyond the wanted nets, the others and time.

    A vector beyond the list means the deck fell back to saving every node.
    """
    names = {name.lower() for name in names}
    allowed = {net.lower() for net in wanted} | {net.lower() for net in others} | {"time"}
    missing = sorted({net.lower() for net in wanted} - names)
    if missing:
        raise MeasurementError(f"the run did not save {len(missing)} listed nets, such as {missing[0]}")
    extra = sorted(names - allowed)
    if extra:
        raise MeasurementError(f"the run saved {len(extra)} vectors beyond its list, such as {extra[0]}: "
                               "its save list was not applied")
    return len(names) - 1
