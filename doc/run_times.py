"""Bench run times of a sign-off run

Prints a markdown table of the wall time of every ngspice run with its post
script, per bench and corner, from the run folders that `signoff run` or
`signoff sim` leaves: from run.sp (or the first file) to the last file written.
With one thread per run and no more runs than cores, this is the run's CPU time.
The planted faults' runs of `signoff run` (faults/NAME/run/spec) follow the
benches, each as "BENCH, fault NAME".

    python3 doc/run_times.py build/signoff/ottis
"""

import argparse
import re
import sys
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")


class TimesError(Exception):
    """A run folder that can't give the table."""


def run_seconds(folder):
    """Seconds from the first file of a run folder to its last."""
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files")
    start = (folder / "run.sp").stat().st_mtime if (folder / "run.sp").is_file() else min(stamps)
    return max(stamps) - start


def split_name(name):
    """Corner and the rest (sample or parameter) of a run folder's name."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            return corner, name[len(corner):].lstrip("_")
    raise TimesError(f"run folder {name!r} names no corner")


def collect_spec(spec, times, suffix=""):
    """Add the runs of one spec folder to times, each bench's name followed by suffix."""
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for folder in sorted(path for path in bench.iterdir() if path.is_dir()):
            corner, variant = split_name(folder.name)
            times.setdefault(bench.name + suffix, {}).setdefault(corner, []).append((variant, run_seconds(folder)))


def collect(run_folder):
    """Seconds of each run by bench, then by corner: a list of (variant, seconds)."""
    spec = Path(run_folder) / "spec"
    if not spec.is_dir():
        raise TimesError(f"{spec} is missing")
    times = {}
    collect_spec(spec, times)
    if not times:
        raise TimesError(f"{spec} holds no runs")

    # planted faults' runs
    faults = Path(run_folder) / "faults"
    for fault in sorted(faults.iterdir()) if faults.is_dir() else []:
        if (fault / "run" / "spec").is_dir():
            collect_spec(fault / "run" / "spec", times, f", fault {fault.name}")
    return times


def cell(runs):
    if not runs:
        return ""
    seconds = [value for _, value in runs]
    if len(seconds) == 1:
        return f"{seconds[0]:.0f} s"
    return f"{len(seconds)} runs, {min(seconds):.0f} to {max(seconds):.0f} s each"


def table(times):
    lines = ["| Bench | " + " | ".join(CORNERS) + " | CPU minutes |", "|---|" + "---|" * (len(CORNERS) + 1)]
    total = 0.0
    for bench, corners in times.items():
        seconds = sum(value for runs in corners.values() for _, value in runs)
        total += seconds
        lines.append(f"| {bench} | " + " | ".join(cell(corners.get(corner, [])) for corner in CORNERS)
                     + f" | {seconds / 60:.1f} |")
    lines.append(f"| all | | | | | {total / 60:.1f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run_folder", type=Path)
    arguments = parser.parse_args()
    try:
        print(table(collect(arguments.run_folder)))
    except TimesError as error:
        print(f"run_times: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
