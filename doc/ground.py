"""Common ground inductance record"""

import argparse
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.errors import MeasurementError  # noqa: E402

RECORD = ROOT / "doc" / "ground.md"
ROWS = {"il_tx": "TX to ANT insertion loss", "iso_tx_rx": "TX to RX isolation in TX mode"}
INDUCTANCES = [0.0, 1e-10, 3e-10]


def read_values(path):
    """Figures of a signoff sim run: (row, corner, inductance in H) -> value in dB."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing; run make ground first")
    values = {}
    with path.open(newline="") as handle:
        for line in csv.DictReader(handle):
            if line.get("row") not in ROWS:
                continue
            where = re.fullmatch(r"(\w+) lground=([0-9.eE+-]+)", line.get("where") or "")
            if where is None:
                raise MeasurementError(f"{path}: cannot read the place '{line.get('where')}' of {line['row']}")
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise MeasurementError(f"{path}: {line['row']} at {line['where']} has no number") from error
            if line.get("unit") != "dB":
                raise MeasurementError(f"{path}: {line['row']} is in {line.get('unit')}, not dB")
            values[(line["row"], where.group(1), float(where.group(2)))] = value
    if not values:
        raise MeasurementError(f"{path} holds no il_tx or iso_tx_rx figure")
    return values


def table(values, corners):
    """Markdown rows: each corner and inductance with both figures and their change from 0 nH."""
    lines = ["| Corner | Ground inductance | il_tx | Change | iso_tx_rx | Change |",
             "|---|---|---|---|---|---|"]
    for corner in corners:
        for inductance in INDUCTANCES:
            cells = [corner, f"{inductance * 1e9:.1f} nH"]
            for row in ROWS:
                key = (row, corner, inductance)
                base = (row, corner, 0.0)
                if key not in values or base not in values:
                    raise MeasurementError(f"no {row} at {corner} with {inductance * 1e9:.1f} nH in the run")
                cells += [f"{values[key]:.3f} dB", f"{values[key] - values[base]:+.3f} dB"]
            lines.append("| " + " | ".join(cells) + " |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of the make ground run")
    parser.add_argument("--corners", default="tt,ss_hot")
    parser.add_argument("--command", required=True, help="the command that made the run")
    parser.add_argument("--run", required=True, help="commit of the run")
    arguments = parser.parse_args()
    try:
        rows = table(read_values(arguments.values), arguments.corners.split(","))
    except MeasurementError as error:
        print(f"ground: error: {error}", file=sys.stderr)
        sys.exit(1)
    text = [
        "# Common ground inductance",
        "",
        "The macro's VSS reaches the bench ground through an inductance `lground` in",
        "benches/tx.sp, which every port source, supply and control source returns to.",
        "It stands for the integrator's ground: bond wires, bumps or vias under the",
        "ground pins. The figures are from the extracted top cell in TX mode at 2.4 GHz;",
        "a negative change in isolation is isolation lost.",
        "",
        *rows,
        "",
        f"Run: `{arguments.command}` at {arguments.run}, written by doc/ground.py.",
        "",
    ]
    RECORD.write_text("\n".join(text))
    print(f"ground: wrote {RECORD}")


if __name__ == "__main__":
    main()
