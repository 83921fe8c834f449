"""Save lists of transistor terminals

A rating deck writes its own save list at the start of its control section,
from the netlist that the run simulates, reads it into a variable one line at
a time, and saves it before each run (reset drops every save):

    shell python3 $ROOT/measure/saves.py saves.txt ant pa rx
    set saves = ( v(pa) )
    fopen list saves.txt r
    fread net $list length
    while $length >= 0
      set saves = ( $saves $net )
      fread net $list length
    end
    fclose $list
    save $saves

The list holds every terminal of every transistor of the macro (as connected
and on the wiring's nets), the nets of its isolation boxes, its gate lines,
VGH and VDD, and the extra nets given. It is written in the run folder, which
holds cells.spice and run.sp.
"""

import argparse
import sys
from pathlib import Path

if __name__ == "__main__":
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.errors import MeasurementError  # noqa: E402


def terminal_nets(devices, boxes, nets=None, extra=()):
    """Sorted flat nets of every transistor terminal, box, gate line and extra net; ground left out."""
    if not devices:
        raise MeasurementError("no transistors to save")
    if not boxes:
        raise MeasurementError("no isolation boxes to save")
    found = set()
    for device in devices:
        found.update(device.terminals.values())
        found.update(device.wire_terminals.values())
    for box in boxes:
        found.update(box.nets[:3])
    found.update((nets or {}).values())
    found.update(net.lower() for net in extra)
    found.discard("0")
    return sorted(found)


def save_lines(names):
    """One ngspice save argument a line, v(NET) for each net."""
    if not names:
        raise MeasurementError("empty save list")
    for name in names:
        if not name or any(character in name for character in " ()\t"):
            raise MeasurementError(f"net {name!r} can't be saved by name")
    return "".join(f"v({name})\n" for name in names)


def write_save_list(folder, output, extra=(), macro="xdut"):
    """Write the save list of the run in folder to output; return the number of nets."""
    from measure.bench import macro_parts

    devices, boxes, nets = macro_parts(Path(folder), macro)
    names = terminal_nets(devices, boxes, nets, extra)
    Path(output).write_text(save_lines(names))
    return len(names)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("output", type=Path, help="save list to write, in the run folder")
    parser.add_argument("nets", nargs="*", help="further nets the post script reads")
    parser.add_argument("--folder", type=Path, default=Path.cwd(), help="run folder (default: here)")
    options = parser.parse_args(arguments)
    output = options.output if options.output.is_absolute() else options.folder / options.output
    try:
        # remove a stale list first, so that a failure leaves none
        output.unlink(missing_ok=True)
        count = write_save_list(options.folder, output, options.nets)
    except MeasurementError as error:
        print(f"saves: error: {error}", file=sys.stderr, flush=True)
        return 1
    print(f"saves: {count} nets in {output.name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
