"""Save lists of transistor terminals, through ngspice"""

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from measure import MeasurementError
from measure.netlist import Device, Instance, read_netlist
from measure.ngspice import read_raw
from measure.saves import check_saved, save_script, terminal_nets
from measure.stress import worst_stress


def chain_deck():
    """The stress chain case, saving only the list that it sources."""
    text = (CASES / "stress_chain.sp").read_text()
    return text.replace("tran 10p 3n 1n", "source terminals.cir\nsave $terminals\ntran 10p 3n 1n")


def test_terminals_of_the_chain():
    devices, _ = read_netlist([CASES / "stress_chain.sp"])
    assert sorted(terminal_nets(devices, [])) == ["in", "xdut.mid"]


def test_sourced_list_saves_only_the_terminals(tmp_path):
    # the chain's ratings from its two terminal nets match the known answer
    print("running the stress chain with its save list")
    devices, _ = read_netlist([CASES / "stress_chain.sp"])
    nets = terminal_nets(devices, [])
    (tmp_path / "terminals.cir").write_text(save_script(nets))
    run_ngspice(chain_deck(), tmp_path)
    plot = read_raw(tmp_path / "stress.raw")[0]
    waves = {name: np.real(plot[name]) for name in plot.names()}
    assert check_saved(waves, nets) == 2
    worst = worst_stress(devices, waves)
    assert worst["hv"].value == pytest.approx(2.0, abs=0.01)
    assert worst["lv"].value == pytest.approx(2.0, abs=0.01)


def test_missing_list_stops_the_run(tmp_path):
    # without the file ngspice stops with an error and writes no output
    with pytest.raises(AssertionError, match="(?i)error"):
        run_ngspice(chain_deck(), tmp_path)
    assert not (tmp_path / "stress.raw").exists()


def test_boxes_and_ground():
    devices = [Device("x.m1", "sg13_lv_nmos", ["d", "g", "0", "b"], {}),
               Device("x.m2", "sg13_hv_nmos", ["d", "g2", "s", "0"], {})]
    boxes = [Instance("x.box", ["b", "well", "0"], "isolbox")]
    assert terminal_nets(devices, boxes) == ["d", "g", "b", "g2", "s", "well"]
    with pytest.raises(MeasurementError):
        terminal_nets([], boxes)
    with pytest.raises(MeasurementError):
        terminal_nets(devices, [Instance("x.box", ["b", "well"], "isolbox")])


def test_script_text_and_bad_names():
    text = save_script(["a", "x.b"])
    assert "remcirc" in text and "set terminals = ( a x.b )" in text
    for bad in (["a b"], ["a>b"], ["v$x"], ["a(b)"]):
        with pytest.raises(MeasurementError):
            save_script(bad)
    with pytest.raises(MeasurementError):
        save_script([])


def test_check_saved_needs_every_listed_net():
    assert check_saved(["time", "a", "b", "rx"], ["a", "b"], ["rx"]) == 3
    with pytest.raises(MeasurementError, match="did not save"):
        check_saved(["time", "a"], ["a", "b"])
    with pytest.raises(MeasurementError, match="beyond its list"):
        check_saved(["time", "a", "b", "n.x.m1#gp"], ["a", "b"])
