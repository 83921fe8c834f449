"""Save lists of transistor terminals"""

import shutil
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, run_ngspice
from measure import MeasurementError
from measure.netlist import Device, Instance, read_netlist
from measure.ngspice import read_raw
from measure.saves import check_saved, save_script, terminal_nets
from measure.stress import worst_stress

# terminals of the case's two transistors and its box, its gate lines and VGH, and ANT
CASE_NETS = ["ant", "tx", "txen", "vdd", "xdut.gsrx", "xdut.gstx", "xdut.grx", "xdut.gtx", "xdut.tx__xcore_xm_tx",
             "xdut.xcore_body_tx", "xdut.xcore_gate_tx", "xdut.xcore_well_tx", "xdut.xdrv_vgh"]


def chain_deck():
    """The stress chain case, saving only the list that it sources."""
    text = (CASES / "stress_chain.sp").read_text()
    return text.replace("tran 10p 3n 1n", "source terminals.cir\nsave $terminals\ntran 10p 3n 1n")


def case_folder(tmp_path):
    shutil.copy(CASES / "save_list_cells.spice", tmp_path / "cells.spice")
    text = (CASES / "save_list_run.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "run.sp").write_text(text)
    return tmp_path


def test_terminals_of_the_chain():
    devices, _ = read_netlist([CASES / "stress_chain.sp"])
    assert terminal_nets(devices, []) == ["in", "xdut.mid"]


def test_terminals_wires_boxes_and_extra_nets():
    devices = [Device("xdut.xm1", "sg13_lv_nmos", ["xdut.d__xm1", "xdut.g", "0", "xdut.b"], {},
                      ["xdut.d", "xdut.g", "0", "xdut.b"])]
    boxes = [Instance("xdut.xd1", ["xdut.b", "xdut.w", "0"], "isolbox")]
    names = terminal_nets(devices, boxes, {"vgh": "xdut.vgh"}, ["PA"])
    assert names == ["pa", "xdut.b", "xdut.d", "xdut.d__xm1", "xdut.g", "xdut.vgh", "xdut.w"]


def test_boxes_and_ground():
    devices = [Device("x.m1", "sg13_lv_nmos", ["d", "g", "0", "b"], {}),
               Device("x.m2", "sg13_hv_nmos", ["d", "g2", "s", "0"], {})]
    boxes = [Instance("x.box", ["b", "well", "0"], "isolbox")]
    assert terminal_nets(devices, boxes) == ["b", "d", "g", "g2", "s", "well"]
    with pytest.raises(MeasurementError):
        terminal_nets([], boxes)
    with pytest.raises(MeasurementError):
        terminal_nets(devices, [Instance("x.box", ["b", "well"], "isolbox")])


def test_script_text_and_bad_names():
    text = save_script(["a", "x.b"])
    assert "remcirc" in text and "set terminals = ( a x.b )" in text
    for bad in (["a b"], ["a>b"], ["v$x"], ["a(b)"], ["i(vdd)"]):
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


def test_script_lists_the_case(tmp_path):
    folder = case_folder(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "save_terminals.py"), "ANT"], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout.strip())
    assert result.returncode == 0
    text = (folder / "terminals.cir").read_text()
    listed = text.split("set terminals = ( ")[1].split(" )")[0].split()
    assert sorted(listed) == sorted(CASE_NETS)


def test_missing_netlist_fails(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "cells.spice").unlink()
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "save_terminals.py")], cwd=folder,
                            capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "Error" in result.stdout + result.stderr


def test_deck_saves_exactly_its_list_before_and_after_reset(tmp_path):
    print("running the save list case twice, with a reset between", flush=True)
    folder = case_folder(tmp_path)
    run_ngspice((folder / "run.sp").read_text(), folder)
    for name in ("saves.raw", "again.raw"):
        plot = read_raw(folder / name)[0]
        assert sorted(plot.names()) == sorted(["time"] + CASE_NETS)
        assert abs(max(plot["xdut.tx__xcore_xm_tx"]) - 1.0) < 0.01
