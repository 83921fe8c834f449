"""Save lists of transistor terminals"""

import shutil

import pytest

from conftest import CASES, ROOT, run_ngspice
from measure import MeasurementError
from measure.netlist import Device, Instance
from measure.ngspice import read_raw
from measure.saves import main, save_lines, terminal_nets, write_save_list

# terminals of the case's two transistors and its box, its gate lines and VGH, and ANT
CASE_NETS = ["ant", "tx", "txen", "vdd", "xdut.gsrx", "xdut.gstx", "xdut.grx", "xdut.gtx", "xdut.tx__xcore_xm_tx",
             "xdut.xcore_body_tx", "xdut.xcore_gate_tx", "xdut.xcore_well_tx", "xdut.xdrv_vgh"]


def case_folder(tmp_path):
    shutil.copy(CASES / "save_list_cells.spice", tmp_path / "cells.spice")
    text = (CASES / "save_list_run.sp").read_text().replace("$ROOT", str(ROOT))
    (tmp_path / "run.sp").write_text(text)
    return tmp_path


def test_terminals_wires_boxes_and_extra_nets():
    devices = [Device("xdut.xm1", "sg13_lv_nmos", ["xdut.d__xm1", "xdut.g", "0", "xdut.b"], {},
                      ["xdut.d", "xdut.g", "0", "xdut.b"])]
    boxes = [Instance("xdut.xd1", ["xdut.b", "xdut.w", "0"], "isolbox")]
    names = terminal_nets(devices, boxes, {"vgh": "xdut.vgh"}, ["PA"])
    assert names == ["pa", "xdut.b", "xdut.d", "xdut.d__xm1", "xdut.g", "xdut.vgh", "xdut.w"]


def test_empty_or_unnamed_lists_fail():
    boxes = [Instance("xdut.xd1", ["b", "w", "0"], "isolbox")]
    device = Device("xdut.xm1", "sg13_lv_nmos", ["d", "g", "s", "b"], {})
    with pytest.raises(MeasurementError):
        terminal_nets([], boxes)
    with pytest.raises(MeasurementError):
        terminal_nets([device], [])
    with pytest.raises(MeasurementError):
        save_lines([])
    with pytest.raises(MeasurementError):
        save_lines(["i(vdd)"])
    assert save_lines(["a", "xdut.b"]) == "v(a)\nv(xdut.b)\n"


def test_list_of_the_case(tmp_path):
    folder = case_folder(tmp_path)
    assert write_save_list(folder, folder / "saves.txt", ["ANT"]) == len(CASE_NETS)
    lines = (folder / "saves.txt").read_text().splitlines()
    assert lines == [f"v({name})" for name in sorted(CASE_NETS)]
    assert "v(xdut.hidden)" not in lines


def test_missing_netlist_fails_and_leaves_no_list(tmp_path):
    folder = case_folder(tmp_path)
    (folder / "saves.txt").write_text("v(stale)\n")
    (folder / "cells.spice").unlink()
    assert main(["saves.txt", "--folder", str(folder)]) == 1
    assert not (folder / "saves.txt").exists()


def test_deck_saves_exactly_its_list_before_and_after_reset(tmp_path):
    print("running the save list case twice, with a reset between", flush=True)
    folder = case_folder(tmp_path)
    run_ngspice((folder / "run.sp").read_text(), folder)
    for name in ("saves.raw", "again.raw"):
        plot = read_raw(folder / name)[0]
        assert sorted(plot.names()) == sorted(["time"] + CASE_NETS)
        assert abs(max(plot["xdut.tx__xcore_xm_tx"]) - 1.0) < 0.01
