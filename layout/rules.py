"""OTTIS kit rule measurements"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# layers of the kit's DRC deck (libs.tech/klayout/tech/drc/rule_decks/layers_def.drc)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
    "IND": (27, 0),
}
NEEDED = ("Activ", "pSD", "Metal1")

# LU.b distance, in um
LU_B = 20.0
SEARCH_LIMIT = 200.0
RESOLUTION = 0.002
CIRCLE_POINTS = 512


@dataclass
class SpacingRule:
    """Least space beside lines wider than width over a parallel run above run (kit's name and values)."""
    name: str
    layer: str
    space: float
    width: float
    run: float


SPACING_RULES = [
    SpacingRule("M1.e", "Metal1", 0.22, 0.3, 1.0),
    SpacingRule("M1.f", "Metal1", 0.6, 10.0, 10.0),
] + [rule for number in range(2, 6) for rule in (
    SpacingRule(f"M{number}.e", f"Metal{number}", 0.24, 0.39, 1.0),
    SpacingRule(f"M{number}.f", f"Metal{number}", 0.6, 10.0, 10.0),
)] + [
    SpacingRule("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

# Spaces up to this many times the limit are searched, so that the smallest is printed.
SEARCH_FACTOR = 10.0


class RuleError(Exception):
    """A layout that cannot be checked."""


def load(path):
    """Layout and the top cell to check: the cell named as the file, else the only top cell."""
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {str(error).splitlines()[0]}") from error
    named = layout.cell(path.stem)
    tops = layout.top_cells()
    if named is not None:
        return layout, named
    if len(tops) != 1:
        raise RuleError(f"{path}: {len(tops)} top cells and none named {path.stem}")
    return layout, tops[0]


def regions(layout, cell):
    """Flat, merged region of every layer, in database units."""
    found = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region.merged()
    missing = [name for name in NEEDED if found[name].is_empty()]
    if missing:
        raise RuleError(f"no shapes on {', '.join(f'{name} {LAYERS[name]}' for name in missing)}")
    return found


def circle(radius):
    """Polygon with its vertices on a circle, so that sizing by it never reaches past radius."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def covered(targets, sources, radius):
    """True when every part of targets lies within radius of sources."""
    if radius <= 0:
        return (targets - sources).is_empty()
    grown = sources.minkowski_sum(circle(radius)) + sources
    return (targets - grown.merged()).is_empty()


def largest_distance(targets, sources, dbu):
    """Largest distance in um from any point of targets to the nearest of sources, by bisection."""
    if targets.is_empty():
        return 0.0
    if sources.is_empty():
        return math.inf
    low, high = 0.0, SEARCH_LIMIT / dbu
    if not covered(targets, sources, high):
        return math.inf
    if covered(targets, sources, 0):
        return 0.0
    while (high - low) * dbu > RESOLUTION:
        middle = (low + high) / 2
        if covered(targets, sources, middle):
            high = middle
        else:
            low = middle
    return high * dbu


def latchup(layers, dbu):
    """LU.b distances in um, by the kind of N+ area and tie.

    Substrate is what the kit calls p-well (neither NWell nor PWell:block) outside
    every isolated well (nBuLay). N+ in an isolated p-well is held to the ties of
    its own well, and its distance to a substrate tie is given for information.
    None stands for no N+ area of that kind.
    """
    activ, psd, isolated_wells = layers["Activ"], layers["pSD"], layers["nBuLay"]
    in_pwell = activ - layers["NWell"] - layers["PWell.block"]
    n_plus = in_pwell - psd - layers["nSD.block"]
    ties = in_pwell & psd
    substrate_n_plus = n_plus - isolated_wells
    substrate_ties = ties - isolated_wells
    isolated_n_plus = n_plus & isolated_wells

    # each isolated well against its own ties
    own = None
    for well in isolated_wells.each():
        inside = isolated_n_plus & db.Region(well)
        if not inside.is_empty():
            own = max(own or 0.0, largest_distance(inside, ties & db.Region(well), dbu))

    return {
        "substrate": largest_distance(substrate_n_plus, substrate_ties, dbu) if not substrate_n_plus.is_empty() else None,
        "isolated_own": own,
        "isolated_substrate": largest_distance(isolated_n_plus, substrate_ties, dbu)
        if not isolated_n_plus.is_empty() else None,
    }


def distance_text(value):
    if value is None:
        return "none (no such N+ area)"
    return f"over {SEARCH_LIMIT:g} um" if math.isinf(value) else f"{value:.3f} um"


def spacing(layers, rule, dbu):
    """Smallest space beside a wide line over a long enough run, and the violations."""
    metal = layers[rule.layer]
    if metal.is_empty():
        return None, 0
    half = round(rule.width / 2 / dbu)
    candidates = metal - layers["IND"] if rule.layer == "TopMetal2" else metal
    wide = candidates.sized(-half).sized(half)
    if wide.is_empty():
        return math.inf, 0
    search = round(rule.space * SEARCH_FACTOR / dbu)
    # Measure unshielded: a wide line's own edges, which it shares with the layer, shield
    # a neighbour that is wide too.
    pairs = metal.separation_check(wide, search, whole_edges=False, metrics=db.Region.Euclidian,
                                   min_projection=round(rule.run / dbu) + 1, shielded=False)
    if pairs.is_empty():
        return math.inf, 0
    smallest = min(pair.distance() for pair in pairs.each()) * dbu

    # count places, since a pair of wide lines is found from both sides
    limit = round(rule.space / dbu)
    markers = pairs.with_distance(0, limit, False).polygons(1).merged()
    return smallest, markers.count()


def check(path):
    """Print the figures of one GDS; return the count of violations."""
    layout, cell = load(path)
    dbu = layout.dbu
    print(f"rules: {path}: cell {cell.name}, database unit {dbu * 1e3:g} nm", flush=True)
    layers = regions(layout, cell)
    violations = 0

    # LU.b
    distances = latchup(layers, dbu)
    for key, words, judged in (("substrate", "N+ outside every well to a substrate tie", True),
                               ("isolated_own", "N+ in an isolated well to a tie of that well", True),
                               ("isolated_substrate", "N+ in an isolated well to a substrate tie", False)):
        value = distances[key]
        limit = f"at most {LU_B:g} um" if judged else "not judged"
        print(f"rules: {path}: LU.b largest distance from {words} = {distance_text(value)} ({limit})", flush=True)
        if judged and value is not None and value > LU_B:
            violations += 1

    # wide-line spacing
    for rule in SPACING_RULES:
        smallest, count = spacing(layers, rule, dbu)
        if smallest is None:
            text = f"no {rule.layer} shapes"
        elif math.isinf(smallest):
            text = f"no space under {rule.space * SEARCH_FACTOR:g} um beside lines wider than {rule.width:g} um"
        else:
            text = f"smallest space {smallest:.3f} um"
        print(f"rules: {path}: {rule.name} {text}, at least {rule.space:g} um: {count} violations", flush=True)
        violations += count
    return violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+", type=Path)
    arguments = parser.parse_args()
    failed = False
    for path in arguments.gds:
        try:
            violations = check(path)
        except RuleError as error:
            print(f"rules: error: {error}", flush=True)
            failed = True
            continue
        print(f"rules: {path}: {violations} violations", flush=True)
        failed |= violations > 0
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
