"""Own extraction: RF path resistance, gate counts, well rings and input checks"""

import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))

import extract  # noqa: E402


def test_strap_is_sheet_times_squares():
    # 30 um of TopMetal2, 6 um wide: 5 squares of 11 mohm
    assert extract.strap_resistance(0.011, 30.0, 6.0) == pytest.approx(0.055, rel=1e-9)
    # length and width swapped gives 25 times less
    assert extract.strap_resistance(0.011, 6.0, 30.0) == pytest.approx(0.0022, rel=1e-9)


def test_via_array_is_single_over_count():
    assert extract.array_resistance(2.2, 8) == pytest.approx(0.275, rel=1e-9)
    assert extract.array_resistance(9.0, 1) == pytest.approx(9.0, rel=1e-9)


def test_empty_array_or_strap_fails():
    with pytest.raises(extract.ExtractionError):
        extract.array_resistance(9.0, 0)
    with pytest.raises(extract.ExtractionError):
        extract.strap_resistance(0.011, 10.0, 0.0)
    with pytest.raises(extract.ExtractionError):
        extract.finger_resistance(0.088, 5.0, 0.5, 0.25, 0)


def test_fingers_gather_over_a_third_of_their_length():
    # 10 strips of 0.25 um: 5 um gathered counts as 5/3 um, plus 0.5 um run out to the bus
    expected = 0.088 * (5.0 / 3 + 0.5) / 0.25 / 10
    assert extract.finger_resistance(0.088, 5.0, 0.5, 0.25, 10) == pytest.approx(expected, rel=1e-9)


def test_drawn_strap_and_stack():
    # drawn in database units of 1 nm: a TopMetal2 strap 30 um long and 6 um wide
    strap = db.Box(0, 0, 30000, 6000)
    start = db.Point(0, 3000)
    label = db.Point(30000, 3000)
    assert extract.strap_to_label(strap, start, label, 0.001) == pytest.approx(0.055, rel=1e-9)
    # a label 10 um left of the device reads the same distance, not a negative one
    assert extract.strap_to_label(strap, db.Point(10000, 3000), db.Point(0, 3000), 0.001) == \
        pytest.approx(0.011 * 10 / 6, rel=1e-9)
    # four TopVia2 and eight Via2 inside the span, two Via2 outside it
    top_vias = db.Region([db.Box(x, 1000, x + 900, 1900) for x in (0, 2000, 4000, 6000)])
    low_vias = db.Region([db.Box(x, 1000, x + 190, 1190) for x in range(0, 9600, 1200)])
    span = db.Region(db.Box(0, 0, 8500, 6000))
    value = extract.stack_resistance({"TopVia2": top_vias, "Via2": low_vias}, span)
    assert value == pytest.approx(1.1 / 4 + 9.0 / 8, rel=1e-9)


def test_isolbox_sides_from_area_and_perimeter():
    width, length = extract.box_from_area(279.0, 80.0)
    assert (width, length) == (pytest.approx(31.0), pytest.approx(9.0))


def test_missing_gds_fails(tmp_path):
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.check_gds(tmp_path / "none.gds", "ottis_core")


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(extract.ExtractionError):
        extract.check_gds(garbled, "ottis_core")


def test_gds_without_the_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("other")
    path = tmp_path / "other.gds"
    layout.write(str(path))
    with pytest.raises(extract.ExtractionError, match="no cell"):
        extract.check_gds(path, "ottis_core")


def test_command_exits_non_zero_on_a_missing_gds(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "extract.py"), "--cell", "ottis_core",
                             "--gds", str(tmp_path / "none.gds"), "--schematic", str(ROOT / "ip" / "ottis_core.spice"),
                             "--output", str(tmp_path / "out.spice")], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_flat_names_follow_signoff():
    # a path a.b.c of the flattened schematic becomes xa_xb_c; a name with no path keeps its spelling
    spelling = {"XCORE": "XCORE", "MID_RX": "mid_rx", "XM_RX1": "XM_RX1", "VSS": "VSS", "XDRV": "XDRV",
                "XVGH": "XVGH", "XMD": "XMD"}
    print("flat names of nets and devices")
    assert extract.flat_name("CORE.MID_RX", spelling) == "xcore_mid_rx"
    assert extract.flat_name("CORE.M_RX1", spelling, "X") == "xcore_xm_rx1"
    assert extract.flat_name("DRV.VGH.MD", spelling, "X") == "xdrv_xvgh_xmd"
    assert extract.flat_name("M_RX1", spelling, "X") == "XM_RX1"
    assert extract.flat_name("VSS", spelling) == "VSS"


def tap_circuit():
    netlist = db.Netlist()
    circuit = db.Circuit()
    circuit.name = "cell"
    netlist.add(circuit)
    tap = db.DeviceClassResistor()
    tap.name = "ptap1"
    netlist.add(tap)
    resistor = db.DeviceClassResistor()
    resistor.name = "rhigh"
    netlist.add(resistor)
    nets = {}
    for name in ("VSS", "sub", "a"):
        nets[name] = circuit.create_net(name)
    for device_class, first, second in ((tap, "VSS", "sub"), (resistor, "a", "sub")):
        device = circuit.create_device(device_class)
        device.connect_terminal(device_class.terminal_id("A"), nets[first])
        device.connect_terminal(device_class.terminal_id("B"), nets[second])
    return netlist, circuit


def test_taps_become_wires():
    # a ptap1 between VSS and the substrate joins them, and other devices stay
    _, circuit = tap_circuit()
    extract.short_taps(circuit)
    kinds = [device.device_class().name for device in circuit.each_device()]
    assert kinds == ["rhigh"]
    resistor = next(circuit.each_device())
    ends = [resistor.net_for_terminal(terminal.id()) for terminal in resistor.device_class().terminal_definitions()]
    assert len(list(circuit.each_net())) == 2
    assert {ends[0].expanded_name(), ends[1].expanded_name()} == {"a", ends[1].expanded_name()}
    assert "VSS" in ends[1].expanded_name() and "sub" in ends[1].expanded_name()


def test_strap_with_a_jog_keeps_its_pin_width():
    # a 6 um strap that runs 30 um, jogs down 10 um, and runs 20 um on to its label
    strap = db.Region([db.Box(0, 10000, 36000, 16000), db.Box(30000, 0, 36000, 16000),
                       db.Box(30000, 0, 56000, 6000)]).merged()
    polygon = next(iter(strap.each()))
    start = db.Point(0, 13000)
    label = db.Point(55000, 3000)
    # 55 um along and 10 um down over 6 um: 65/6 squares, not 65/16 from the bounding box
    value = extract.strap_to_label(polygon, start, label, 0.001)
    print(f"jogged strap: {value:.4f} ohm")
    assert value == pytest.approx(0.011 * 65 / 6, rel=1e-9)


def test_temperature_coefficient_is_the_kits():
    # the kit's Rparasitic in resistors_mod.lib carries the metal temperature coefficient
    library = extract.KIT / "ngspice" / "models" / "resistors_mod.lib"
    text = library.read_text()
    block = text[text.index(".subckt Rparasitic"):]
    block = block[:block.index(".ends")]
    value = float(block.split("TC1=")[1].split()[0])
    assert extract.TEMPERATURE_COEFFICIENT == pytest.approx(value, rel=1e-9)
    assert "res_rpara" in block


# Small isolated-well cells, drawn by tests/cases/well_cell.py with the kit's PCells
WELL_SCHEMATIC = ROOT / "tests" / "cases" / "well_cell.spice"


@pytest.fixture(scope="module")
def well_cells(tmp_path_factory):
    """Draw the good, finger and ring variants of the well cell; returns their GDS paths."""
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not installed, so the well cells cannot be drawn"
    folder = tmp_path_factory.mktemp("well_cells")
    (folder / "tmp").mkdir()
    paths = {}
    for variant in ("good", "finger", "ring"):
        path = folder / variant / "well_cell.gds"
        environment = dict(os.environ, KLAYOUT_PATH=str(extract.KIT / "klayout"), TMPDIR=str(folder / "tmp"),
                           OTTIS_VARIANT=variant, OTTIS_OUTPUT=str(path))
        result = subprocess.run([klayout, "-zz", "-r", str(ROOT / "tests" / "cases" / "well_cell.py")],
                                env=environment, capture_output=True, text=True, timeout=300)
        print(result.stdout.strip())
        assert result.returncode == 0 and path.is_file(), result.stdout + result.stderr
        paths[variant] = path
    return paths


def test_good_well_cell_matches(well_cells, tmp_path):
    match = extract.match_layout(well_cells["good"], WELL_SCHEMATIC, "well_cell", tmp_path)
    # one transistor of two gates, counted from the drawing
    assert sorted(match.gates.values()) == [2]
    # the isolbox's nBuLay is joined to the net of the ring contact, W
    isolbox = [device for device in match.circuit.each_device() if device.device_class().name == "isolbox"][0]
    well = isolbox.net_for_terminal(isolbox.device_class().terminal_id("I"))
    assert "W" in well.name.split(",")


def test_missing_finger_fails_the_match(well_cells, tmp_path):
    # one 2 um finger where the schematic has two of 1 um: the same W, so only the gate count tells
    with pytest.raises(extract.ExtractionError, match="1 gates drawn where the schematic gives ng=2"):
        extract.match_layout(well_cells["finger"], WELL_SCHEMATIC, "well_cell", tmp_path)


def test_ring_off_its_well_fails_the_match(well_cells, tmp_path):
    # the W contact sits on an NWell beside the well, and the well's own ring is bare
    with pytest.raises(extract.ExtractionError, match="NWell ring on the nBuLay"):
        extract.match_layout(well_cells["ring"], WELL_SCHEMATIC, "well_cell", tmp_path)


def test_missing_schematic_fails(well_cells, tmp_path):
    with pytest.raises(extract.ExtractionError, match="missing"):
        extract.match_layout(well_cells["good"], tmp_path / "none.spice", "well_cell", tmp_path)
