"""The switching deck's window and its post script's WINDOW"""

import re

import pytest

from conftest import ROOT
from measure.netlist import parse_number


def deck_window():
    found = re.findall(r"(?im)^\.param .*\bwindow=(\S+)", (ROOT / "benches" / "switching.sp").read_text())
    assert len(found) == 1, "the deck sets its window once"
    return parse_number(found[0])


def post_window():
    found = re.findall(r"(?m)^WINDOW = ([0-9.e+-]+)", (ROOT / "benches" / "switching.py").read_text())
    assert len(found) == 1, "the post script sets WINDOW once"
    return float(found[0])


def test_deck_and_post_share_the_window():
    print(f"switching window: deck {deck_window() * 1e9:.0f} ns, post {post_window() * 1e9:.0f} ns")
    assert deck_window() == pytest.approx(post_window(), rel=1e-9)


def test_window_holds_a_50_ns_switch_and_its_final_level():
    # the 50 ns limit, then the final level's last 10 ns
    assert deck_window() >= 60e-9
