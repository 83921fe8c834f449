"""The reversal decks' timing and their post script's windows"""

import re

import pytest

from conftest import ROOT
from measure.netlist import parse_number

DECKS = sorted((ROOT / "benches").glob("reversal_to_*.sp"))


def parameters(text):
    """Plain-number .param values of a deck or include, by name."""
    values = {}
    for line in re.findall(r"(?im)^\.param (.*)$", text):
        for name, value in re.findall(r"(\w+)=(\S+)", line):
            number = parse_number(value)
            if number is not None:
                values[name] = number
    return values


def post_constant(name):
    found = re.findall(rf"(?m)^{name} = \(?([0-9.e+-]+)", (ROOT / "benches" / "reversal.py").read_text())
    assert len(found) == 1, f"the post script sets {name} once"
    return float(found[0])


def test_four_decks_share_the_timing():
    print("reversal decks:", ", ".join(deck.name for deck in DECKS))
    assert len(DECKS) == 4
    for deck in DECKS:
        assert "$ROOT/benches/reversal.inc" in deck.read_text()


@pytest.mark.parametrize("deck", DECKS, ids=[deck.stem for deck in DECKS])
def test_each_event_fits_the_post_windows(deck):
    timing = parameters((ROOT / "benches" / "reversal.inc").read_text())
    points = parameters(deck.read_text())
    widths = [points[name] for name in ("d1", "d2", "d3", "d4")]
    gap, after = post_constant("GAP"), post_constant("AFTER")
    print(f"{deck.stem}: events {', '.join(f'{width * 1e9:g}' for width in widths)} ns, "
          f"tafter {timing['tafter'] * 1e9:g} ns, gap {gap * 1e9:g} ns, after {after * 1e9:g} ns")
    # one event's crossings stay together, and events stay apart
    assert max(widths) < gap < timing["tafter"]
    # the last event leaves the post script its run
    assert after <= timing["tafter"]
    # the saved stretch holds the settled reference
    assert timing["tsettle"] >= 30e-9


def test_points_reach_past_the_slowest_mode_change():
    # the new sequence ends within about 25 ns; each direction reverses after it once
    for direction in ("rx", "tx"):
        widths = [parameters(deck.read_text())["d3"] for deck in DECKS if f"_to_{direction}_" in deck.name]
        print(f"to {direction}: last reversal points {', '.join(f'{width * 1e9:g}' for width in widths)} ns")
        assert max(widths) >= 19e-9
