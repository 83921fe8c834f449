"""Arm characterisation and transistor compression for the switch model"""

import json
import shutil

import numpy as np
import pytest

from conftest import CASES
from measure import MeasurementError
from model import characterise as ch
from model import transistors as tr

CELLS = CASES / "characterise_cells.spice"
KIT = CASES / "characterise_kit.spice"
CORNER = {"corner": "tt", "process": "tt", "temperature_c": 27.0, "vdd_v": 1.2, "vddh_v": 3.3}


def cells_text():
    return CELLS.read_text()


def without_line(text, start):
    lines = text.splitlines(keepends=True)
    kept = [line for line in lines if not line.startswith(start + " ")]
    assert len(kept) == len(lines) - 1, f"no line {start} in the case"
    return "".join(kept)


# netlist reading

def test_arms_read_from_flat_macro():
    print("reading the made-up flat macro", flush=True)
    arms = ch.read_arms(cells_text())
    assert sorted(arms) == sorted(ch.ARMS)
    expected = {
        "tx": (["ANT", "TX"], 0.5, "GTX", "lv"),
        "rx1": (["ANT", "mid_rx"], 0.2, "GRX", "lv"),
        "rx2": (["mid_rx", "RX"], 0.0, "GRX", "lv"),
        "stx1": (["TX", "mid_stx"], 0.0, "GSTX", "hv"),
        "stx2": (["mid_stx", "VSS"], 0.4, "GSTX", "hv"),
        "srx": (["RX", "VSS"], 0.0, "GSRX", "hv"),
    }
    for name, (terminals, resistance, line, kind) in expected.items():
        arm = arms[name]
        assert arm.terminals == terminals, name
        assert arm.path_resistance_ohm == pytest.approx(resistance, abs=1e-12), name
        assert arm.gate_line == line, name
        assert arm.kind == kind, name
    assert arms["tx"].size == (240.0, 0.13, 48)
    assert arms["stx1"].gate_resistor[0] == "xcore_xrg_stx1"
    assert arms["srx"].well_resistor[0] == "xcore_xrw_srx"


def test_swapped_drain_and_source_read_the_same_arm():
    text = cells_text()
    original = "xcore_xm_tx TX__xcore_xm_tx xcore_gate_tx ANT__xcore_xm_tx "
    swapped = "xcore_xm_tx ANT__xcore_xm_tx xcore_gate_tx TX__xcore_xm_tx "
    assert original in text
    first = ch.read_arms(text)["tx"]
    second = ch.read_arms(text.replace(original, swapped))["tx"]
    assert second.terminals == first.terminals == ["ANT", "TX"]
    assert second.channel_nets == first.channel_nets
    assert second.path_resistance_ohm == pytest.approx(first.path_resistance_ohm)


def test_elements_read_with_core_nets():
    elements = {name: (kind, nets) for name, kind, nets, _ in ch.read_elements(cells_text())}
    assert elements["xcb_rx"] == ("capacitor", ["ANT", "mid_rx"])
    assert elements["xrd_ant"] == ("resistor", ["VSS", "ANT"])
    assert "rgtx" not in elements


@pytest.mark.parametrize("line, message", [
    ("xcore_xm_srx", "arm srx"),
    ("xcore_xrg_rx2", "gate resistors"),
    ("xcore_xrb_tx", "body resistors"),
    ("xcore_xrw_stx1", "well resistors"),
    ("RPATH4", "path piece"),
])
def test_missing_part_of_an_arm_fails(line, message):
    with pytest.raises(MeasurementError, match=message):
        ch.read_arms(without_line(cells_text(), line))


def test_gate_resistor_off_the_gate_lines_fails():
    text = cells_text().replace("xcore_xrg_tx GTX xcore_gate_tx", "xcore_xrg_tx TXEN xcore_gate_tx")
    with pytest.raises(MeasurementError, match="not a gate line"):
        ch.read_arms(text)


def test_netlist_without_the_macro_fails():
    with pytest.raises(MeasurementError, match="no subcircuit ottis"):
        ch.read_arms(KIT.read_text())
    with pytest.raises(MeasurementError):
        ch.read_arms("")


# extraction from arrays

def test_resistor_reads_its_ohms():
    current = np.full(5, 0.01 / 47.0)
    assert ch.channel_resistance(0.01, current, current) == pytest.approx(np.full(5, 47.0), rel=0.01)


def test_leakage_to_the_body_cancels():
    # 1 uA into the channel through 100 ohm, 0.3 uA leaking from both terminals to the body
    channel, leak = 1e-4, 3e-7
    resistance = ch.channel_resistance(0.01, [channel + leak], [channel - leak])
    assert resistance[0] == pytest.approx(100.0, rel=0.01)


def test_off_channel_reads_the_ceiling_and_reversed_current_fails():
    values = ch.channel_resistance(0.01, [-1e-15, 1e-3], [1e-15, 1e-3])
    assert values[0] == ch.RON_CEILING
    assert values[1] == pytest.approx(10.0)
    with pytest.raises(MeasurementError, match="against"):
        ch.channel_resistance(0.01, [-1e-6, 1e-3], [-1e-6, 1e-3])
    with pytest.raises(MeasurementError, match="never conducts"):
        ch.channel_resistance(0.01, [-1e-3], [-1e-3])


@pytest.mark.parametrize("drain, source", [([], []), ([np.nan], [1e-3]), ([1e-3, 1e-3], [1e-3])])
def test_garbled_currents_fail(drain, source):
    with pytest.raises(MeasurementError):
        ch.channel_resistance(0.01, drain, source)


def test_capacitor_reads_its_farads():
    admittance = 1j * 2 * np.pi * ch.FREQUENCY * np.array([1e-12, 2e-12])
    assert ch.capacitance(admittance) == pytest.approx([1e-12, 2e-12], rel=0.01)
    with pytest.raises(MeasurementError):
        ch.capacitance([])


# whole characterisation on the made-up kit

@pytest.fixture(scope="module")
def made_up_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("characterise")
    print("characterising the made-up macro with ngspice", flush=True)
    tables = ch.characterise(KIT, CELLS, folder, CORNER)
    return folder, tables


def test_tables_file_and_levels(made_up_run):
    folder, tables = made_up_run
    assert json.loads((folder / "tables.json").read_text()) == tables
    assert tables["format"] == "ottis-characterisation-1"
    assert tables["corner"] == "tt" and tables["vddh_v"] == 3.3
    levels = tables["levels_v"]
    assert levels["tx"]["GTX"] == pytest.approx(1.2, abs=1e-3)
    assert levels["tx"]["GRX"] == pytest.approx(0.0, abs=1e-3)
    assert levels["tx"]["GSRX"] == pytest.approx(2.4, abs=1e-3)
    assert levels["rx"]["GSTX"] == pytest.approx(2.4, abs=1e-3)
    assert levels["rx"]["GTX"] == pytest.approx(0.0, abs=1e-3)
    assert levels["rx"]["VGH"] == pytest.approx(2.4, abs=1e-3)


def test_channel_resistance_against_gate(made_up_run):
    arms = made_up_run[1]["arms"]
    for name, on, off, threshold, top in (("rx1", 10.0, 1e4, 0.5, 2.2), ("srx", 50.0, 1e5, 1.0, 3.6)):
        arm = arms[name]
        gate = np.array(arm["vgs_v"])
        resistance = np.array(arm["ron_ohm"])
        assert gate[0] == pytest.approx(-0.6) and gate[-1] == pytest.approx(top)
        assert np.diff(gate) == pytest.approx(np.full(gate.size - 1, 0.02))
        assert resistance[gate < threshold - 0.03] == pytest.approx(off, rel=0.01)
        assert resistance[gate > threshold + 0.03] == pytest.approx(on, rel=0.01)


def test_capacitances(made_up_run):
    arms = made_up_run[1]["arms"]
    # rx1 is written drain first: Cds rises with Vds
    rx1 = arms["rx1"]
    assert rx1["vds_v"][-1] == pytest.approx(2.0) and len(rx1["vds_v"]) == 21
    assert rx1["coff_f"][0] == pytest.approx(50e-15, rel=0.01)
    assert rx1["coff_f"][-1] == pytest.approx(70e-15, rel=0.01)
    # stx1 is written source first, so the sweep's drain is the device's source
    stx1 = arms["stx1"]
    assert stx1["vds_v"][-1] == pytest.approx(3.3) and len(stx1["vds_v"]) == 34
    assert stx1["coff_f"][-1] == pytest.approx(20e-15 - 2e-15 * 3.3, rel=0.01)
    assert rx1["cgg_f"][0] == pytest.approx(100e-15 - 20e-15 * 0.6, rel=0.01)
    assert rx1["cgg_f"][-1] == pytest.approx(100e-15 + 20e-15 * 2.2, rel=0.01)
    assert len(stx1["cgg_f"]) == len(stx1["vgs_v"]) == 211


def test_admittances_off_and_on(made_up_run):
    arms = made_up_run[1]["arms"]
    omega = 2 * np.pi * ch.FREQUENCY
    for name, off, on in (("tx", 1e-4, 0.1), ("srx", 1e-5, 0.02)):
        y_off = np.array(arms[name]["y_off"])
        y_on = np.array(arms[name]["y_on"])
        assert y_on[0][0][0] == pytest.approx(on, rel=0.01)
        assert y_on[0][1][0] == pytest.approx(-on, rel=0.01)
        assert y_off[1][1][0] == pytest.approx(off, rel=0.01)
        assert y_off[1][0][0] == pytest.approx(-off, rel=0.01)
    # Im(Y12) off is -omega Cds at Vds 0
    assert -np.array(arms["rx1"]["y_off"])[0][1][1] / omega == pytest.approx(50e-15, rel=0.01)


def test_resistor_values_and_elements(made_up_run):
    tables = made_up_run[1]
    assert tables["arms"]["tx"]["gate_resistor_ohm"] == pytest.approx(5000, rel=0.01)
    assert tables["arms"]["srx"]["body_resistor_ohm"] == pytest.approx(10000, rel=0.01)
    values = {element["name"]: element["value"] for element in tables["elements"]}
    assert values["xrd_ant"] == pytest.approx(20000, rel=0.01)
    assert values["xcb_rx"] == pytest.approx(30e-15, rel=0.01)


def test_core_sparameters(made_up_run):
    parts = made_up_run[1]["sparameters"]
    for mode in ("tx", "rx"):
        assert parts[mode]["ports"] == ["ANT", "TX", "RX"]
        assert np.array(parts[mode]["s_real"]).shape == (60, 3, 3)
    tx = np.array(parts["tx"]["s_real"])[0] + 1j * np.array(parts["tx"]["s_imag"])[0]
    rx = np.array(parts["rx"]["s_real"])[0] + 1j * np.array(parts["rx"]["s_imag"])[0]
    # 10 ohm between 50 ohm ports is 0.909; 20 ohm is 0.833 (less a little for the bias loads)
    assert abs(tx[0, 1]) == pytest.approx(0.909, abs=0.01)
    assert abs(rx[0, 2]) == pytest.approx(0.833, abs=0.01)
    assert abs(rx[0, 1]) < 0.05 and abs(tx[0, 2]) < 0.05


@pytest.mark.parametrize("name", ["sweep.raw", "y.raw", "ron_lv.raw"])
def test_garbled_or_empty_output_fails(made_up_run, tmp_path, name):
    folder, _ = made_up_run
    for raw in (folder / "characterisation").glob("*.raw"):
        shutil.copy(raw, tmp_path / raw.name)
    data = (tmp_path / name).read_bytes()
    arms = ch.read_arms(cells_text())
    elements = ch.read_elements(cells_text())
    gates = {kind: ch.sweep(start, stop, ch.GATE_STEP) for kind, (start, stop, _) in ch.SWEEPS.items()}
    drains = {kind: ch.sweep(0, top, ch.DRAIN_STEP) for kind, (_, _, top) in ch.SWEEPS.items()}
    for broken in (data[: len(data) // 2], b""):
        (tmp_path / name).write_bytes(broken)
        with pytest.raises(MeasurementError):
            ch.read_arm_results(tmp_path, arms, elements, gates, drains, 211)


def test_wrong_rail_at_the_operating_point_is_recorded(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text().replace("egsrx GSRX 0 TXEN 0 2", "egsrx GSRX 0 RXEN 0 2"))
    tables = ch.characterise(KIT, cells, tmp_path / "run", CORNER)
    assert tables["levels_v"]["tx"]["GSRX"] == pytest.approx(0.0, abs=1e-3)
    assert tables["levels_v"]["rx"]["GSRX"] == pytest.approx(2.4, abs=1e-3)
    assert tables["level_errors_v"]["tx"] == pytest.approx(2.4, abs=1e-3)
    assert tables["level_errors_v"]["rx"] == pytest.approx(2.4, abs=1e-3)


def test_line_between_rails_fails(tmp_path):
    cells = tmp_path / "cells.spice"
    cells.write_text(cells_text().replace("egsrx GSRX 0 TXEN 0 2", "egsrx GSRX 0 TXEN 0 0.7"))
    with pytest.raises(MeasurementError, match="TX mode: gate gsrx .* from every rail"):
        ch.characterise(KIT, cells, tmp_path / "run", CORNER)


def test_failed_simulation_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(KIT.read_text().replace(".subckt isolbox", ".subckt nokit_isolbox"))
    with pytest.raises(MeasurementError, match="failed"):
        ch.characterise(header, CELLS, tmp_path / "run", CORNER)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ch.characterise(tmp_path / "none.spice", CELLS, tmp_path, CORNER)


# A current into a capacitor has no DC solution; ngspice's default transient
# operating point would charge it for 10 us and report 10 V.
NO_SOLUTION = """* operating point without a DC solution
i1 0 a dc 1u
{element}
.control
op
write op.raw
.endc
.end
"""


def test_operating_point_without_a_solution_fails(tmp_path):
    print("running an operating point that only a transient could give", flush=True)
    runner = ch.Runner(tmp_path / "run", KIT)
    assert "optran 1 1 1 0 0 0" in (tmp_path / "run" / ".spiceinit").read_text().splitlines()
    with pytest.raises(MeasurementError, match="failed"):
        runner.run("capacitor", NO_SOLUTION.format(element="c1 a 0 1p"), ["op.raw"])
    runner.run("resistor", NO_SOLUTION.format(element="r1 a 0 1meg"), ["op.raw"])
    plot = ch.find_plot(ch.read_raw(tmp_path / "run" / "op.raw"), "operating point")
    assert float(np.real(plot["a"][0])) == pytest.approx(1.0, rel=1e-3)


def test_transistor_runs_hold_their_power():
    deck = tr.power_deck(KIT, CELLS, [12.0, 16.0])
    runs = [line.split() for line in deck.splitlines() if line.startswith("tran ")]
    stop = 1.05 * tr.PERIODS / tr.FREQUENCY
    assert [float(run[3]) for run in runs] == [30e-9, 250e-9, 250e-9]
    assert [float(run[2]) for run in runs] == pytest.approx([30e-9 + stop, 250e-9 + stop, 250e-9 + stop], rel=1e-5)
    assert [line for line in deck.splitlines() if line.startswith("alterparam")] == \
        ["alterparam pin=-10", "alterparam pin=12", "alterparam pin=16"]


# transistor compression from made-up waveforms

def write_raw(path, time_axis, vectors):
    """An ASCII ngspice raw file of one transient plot."""
    names = ["time"] + list(vectors)
    lines = ["Title: made-up waveforms", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {time_axis.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    lines.append("Values:")
    columns = [time_axis] + [np.broadcast_to(vector, time_axis.shape) for vector in vectors.values()]
    for point in range(time_axis.size):
        lines.append(f" {point}\t{columns[0][point]:.15e}")
        lines += [f"\t{column[point]:.15e}" for column in columns[1:]]
    path.write_text("\n".join(lines) + "\n")


def made_up_run_file(path, power_dbm, gain, h2_dbc=-200.0, h3_dbc=-200.0, gsrx=2.4, periods=10.5, grx=0.0):
    frequency = tr.FREQUENCY
    time_axis = np.arange(0, periods / frequency, 2e-12)
    amplitude = np.sqrt(8 * 50 * 1e-3 * 10 ** (power_dbm / 10))
    phase = 2 * np.pi * frequency * time_axis
    ant = gain * amplitude * (np.sin(phase + 0.3) + 10 ** (h2_dbc / 20) * np.sin(2 * phase)
                              + 10 ** (h3_dbc / 20) * np.sin(3 * phase))
    write_raw(path, time_axis, {"ant": ant, "pa": amplitude * np.sin(phase), "xdut.gtx": 1.2, "xdut.grx": grx,
                                "xdut.gstx": 0.0, "xdut.gsrx": gsrx, "xdut.xdrv_vgh": 2.4, "vdd": 1.2})


def test_compression_and_harmonics_known_answer(tmp_path):
    print("measuring made-up waveforms", flush=True)
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5)
    made_up_run_file(tmp_path / tr.waveform_name(12), 12, 0.5 * 10 ** (-1 / 20), h2_dbc=-40, h3_dbc=-50)
    made_up_run_file(tmp_path / tr.waveform_name(16), 16, 0.5 * 10 ** (-2 / 20))
    results = tr.measure(tmp_path, [12, 16])
    assert results["compression_db"]["12"] == pytest.approx(1.0, abs=0.005)
    assert results["compression_db"]["16"] == pytest.approx(2.0, abs=0.005)
    assert results["h2_dbc"] == pytest.approx(-40, abs=0.05)
    assert results["h3_dbc"] == pytest.approx(-50, abs=0.05)
    assert results["waveforms"]["16"] == "power_16dbm.raw"


def test_expansion_reads_negative(tmp_path):
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5)
    made_up_run_file(tmp_path / tr.waveform_name(12), 12, 0.5 * 10 ** (0.5 / 20))
    assert tr.measure(tmp_path, [12])["compression_db"]["12"] == pytest.approx(-0.5, abs=0.005)


def test_run_out_of_tx_mode_fails(tmp_path):
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5)
    made_up_run_file(tmp_path / tr.waveform_name(12), 12, 0.5, gsrx=0.0)
    with pytest.raises(MeasurementError, match="gsrx is nearer the 0 rail"):
        tr.measure(tmp_path, [12])


def test_gate_drift_at_power_is_recorded(tmp_path):
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5)
    made_up_run_file(tmp_path / tr.waveform_name(12), 12, 0.5, gsrx=2.3)
    made_up_run_file(tmp_path / tr.waveform_name(16), 16, 0.5, grx=0.2)
    results = tr.measure(tmp_path, [12, 16])
    assert results["gate_drift_v"]["12"]["gate"] == "gsrx"
    assert results["gate_drift_v"]["12"]["volts"] == pytest.approx(0.1, abs=1e-6)
    assert results["gate_drift_v"]["16"]["gate"] == "grx"
    assert results["gate_drift_v"]["16"]["volts"] == pytest.approx(0.2, abs=1e-6)


def test_gate_off_its_rail_in_the_reference_run_fails(tmp_path):
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5, grx=0.067)
    made_up_run_file(tmp_path / tr.waveform_name(12), 12, 0.5)
    with pytest.raises(MeasurementError, match="reference run: gate grx is 0.067 V from its TX rail"):
        tr.measure(tmp_path, [12])


def test_wrong_source_power_fails(tmp_path):
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5)
    made_up_run_file(tmp_path / tr.waveform_name(12), 6, 0.5)
    with pytest.raises(MeasurementError, match="PA amplitude"):
        tr.measure(tmp_path, [12])


def test_short_or_missing_run_fails(tmp_path):
    made_up_run_file(tmp_path / tr.waveform_name(-10), -10, 0.5)
    with pytest.raises(MeasurementError, match="missing"):
        tr.measure(tmp_path, [12])
    made_up_run_file(tmp_path / tr.waveform_name(12), 12, 0.5, periods=8)
    with pytest.raises(MeasurementError, match="under 10 periods"):
        tr.measure(tmp_path, [12])


def test_macro_defined_twice_or_unended_fails():
    text = cells_text()
    macro = text[text.index(".subckt ottis "):text.index(".ends ottis") + len(".ends ottis")]
    with pytest.raises(MeasurementError, match="2 times"):
        ch.read_arms(text + "\n" + macro + "\n")
    with pytest.raises(MeasurementError, match="no .ends"):
        ch.read_arms(macro.replace(".ends ottis", ""))
