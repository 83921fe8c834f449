"""Datasheet plots from made-up run folders"""

import importlib.util
import json
import math
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT

PLOT_CASES = CASES / "plots"
BOLTZMANN = 1.380649e-23
FREQUENCIES = (1e8, 2.4e9, 6e9)
CARRIER = 2.4e9
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PLOTS = ("plot_insertion_loss.png", "plot_isolation.png", "plot_return_loss.png", "plot_noise_figure.png",
         "plot_switching.png", "plot_compression.png", "plot_harmonics.png")

# load the generator as a module
specification = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def write_raw(path, plotname, names, columns, complex_data=False):
    """Write an ASCII ngspice raw file; columns[0] is the scale."""
    points = len(columns[0])
    lines = ["Title: made-up test input for tests/test_plots.py", f"Plotname: {plotname}",
             f"Flags: {'complex' if complex_data else 'real'}", f"No. Variables: {len(names)}",
             f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnotype" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(points):
        for index, column in enumerate(columns):
            value = column[point]
            text = f"{complex(value).real!r},{complex(value).imag!r}" if complex_data else repr(float(value))
            lines.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
    path.write_text("\n".join(lines) + "\n")


def write_network(path, s):
    """Three-port S-parameters, the same at every frequency: s[(to, source)] from 1."""
    names = ["frequency"] + [f"s_{to}_{source}" for to in (1, 2, 3) for source in (1, 2, 3)]
    columns = [list(FREQUENCIES)] + [[s[(to, source)]] * len(FREQUENCIES) for to in (1, 2, 3) for source in (1, 2, 3)]
    write_raw(path, "SP Analysis", names, columns, complex_data=True)


def write_noise(path, nf_db):
    """RX noise with the source at 290 K, a silent load and a gain of 0.5 to the output."""
    source = math.sqrt(4 * BOLTZMANN * 290 * 50)
    inoise = [source * 10 ** (value / 20) for value in nf_db]
    columns = [list(FREQUENCIES), inoise, [0.5 * value for value in inoise], [0.5 * source] * 3, [0.0] * 3]
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_rsrc", "onoise_rload"]
    write_raw(path, "Noise Spectral Density Curves", names, columns)


def write_switching(path, rising, edge=20e-9, stop=120e-9):
    """A mode change: the new path's carrier is 40 dB down until 10 ns after the edge, then 0.9 of matched."""
    time = np.arange(0, stop, 1 / CARRIER / 16)
    carrier = 0.1 * np.sin(2 * np.pi * CARRIER * time)
    share = np.where(time > edge + 10e-9, 0.45, 0.0045)
    control = np.clip((time - edge) / 100e-12, 0, 1) * 1.2
    txen = control if rising else 1.2 - control
    ramp = np.clip((time - edge - 8e-9) / 2e-9, 0, 1)
    waves = {"time": time, "ant": share * carrier, "antenna": carrier, "pa": carrier, "rx": share * carrier,
             "rxen": 1.2 - txen, "tx": carrier, "txen": txen, "vdd": np.full_like(time, 1.2),
             "xdut.gtx": 1.2 * ramp, "xdut.grx": 1.2 * (1 - ramp), "xdut.gstx": 2.3 * (1 - ramp),
             "xdut.gsrx": 2.3 * ramp, "xdut.xdrv_vgh": np.full_like(time, 2.3)}
    write_raw(path, "Transient Analysis", list(waves), list(waves.values()))


def copy_json(source, target, corner):
    data = json.loads(source.read_text())
    data["corner"] = corner
    target.write_text(json.dumps(data))


def make_runs(root, corners=("tt", "ss_hot"), rx_gain=None):
    """A signoff sim output folder with every bench the plots read."""
    rx_gain = rx_gain or {"tt": 0.5, "ss_hot": 0.4}
    for corner in corners:
        folders = {bench: root / "spec" / bench / corner for bench in ("rx", "tx", "model_small", "model")}
        for folder in folders.values():
            folder.mkdir(parents=True)
        for bench in ("rx", "tx"):
            shutil.copy(PLOT_CASES / "cells.spice", folders[bench] / "cells.spice")

        # RX mode: ANT 1, RX 2, TX 3
        write_network(folders["rx"] / "sp.raw", {(1, 1): 0.1, (1, 2): 0.7, (1, 3): 0.02, (2, 1): rx_gain[corner],
                                                  (2, 2): 0.15, (2, 3): 0.03, (3, 1): 0.01, (3, 2): 0.04, (3, 3): 0.5})
        write_noise(folders["rx"] / "noise.raw", (0.5, 1.0, 2.0))

        # TX mode: ANT 1, TX 2, RX 3
        write_network(folders["tx"] / "sp.raw", {(1, 1): 0.2, (1, 2): 0.8, (1, 3): 0.02, (2, 1): 0.6,
                                                  (2, 2): 0.3, (2, 3): 0.05, (3, 1): 0.03, (3, 2): 0.1, (3, 3): 0.5})

        copy_json(PLOT_CASES / "small_signal.json", folders["model_small"] / "small_signal.json", corner)
        copy_json(PLOT_CASES / "compression.json", folders["model"] / "compression.json", corner)

    switching = root / "spec" / "switching" / "tt"
    switching.mkdir(parents=True)
    for name in ("cells.spice", "run.sp", "post.log"):
        shutil.copy(PLOT_CASES / name, switching / name)
    write_switching(switching / "to_tx.raw", rising=True)
    write_switching(switching / "to_rx.raw", rising=False)
    return root


def run_plots(runs, out, *extra, run="test run"):
    out.mkdir(exist_ok=True)
    return plots.main([str(runs), "--run", run, "--out", str(out), "--corners", "tt,ss_hot", *extra])


def test_losses_from_each_port_pair(tmp_path):
    # unequal S-parameters in each direction catch swapped ports
    print("reading made-up rx and tx networks")
    runs = make_runs(tmp_path / "runs")
    curves, source = plots.extracted_curves([runs], "tt")
    assert source == "extracted"
    expected = {"il_rx": -20 * math.log10(0.5), "rl_ant_rx": 20.0, "iso_ant_tx": 40.0,
                "il_tx": -20 * math.log10(0.8), "iso_tx_rx": 20.0, "rl_ant_tx": -20 * math.log10(0.2)}
    for name, value in expected.items():
        frequency, values = curves[name]
        assert list(frequency) == list(FREQUENCIES)
        assert values == pytest.approx([value] * 3, abs=1e-6), name


def test_noise_figure_at_every_frequency(tmp_path):
    print("reading a made-up noise run of 0.5, 1 and 2 dB")
    runs = make_runs(tmp_path / "runs")
    curves, _ = plots.extracted_curves([runs], "tt")
    assert curves["nf"][1] == pytest.approx([0.5, 1.0, 2.0], abs=0.005)


def test_path_gain_of_a_switching_edge(tmp_path):
    # 0.45 of the EMF at a matched node is 0.9 of the through level
    print("enveloping a made-up mode change")
    path = tmp_path / "to_tx.raw"
    write_switching(path, rising=True)
    waves = plots.read_waves(path)
    centres, gain = plots.path_gain_db(waves, "ant", "pa", 20e-9)
    before = (centres > 21e-9) & (centres < 29e-9)
    after = centres > 40e-9
    assert np.mean(gain[after]) == pytest.approx(20 * math.log10(0.9), abs=0.02)
    assert np.mean(gain[before]) == pytest.approx(20 * math.log10(0.009), abs=0.1)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_worst_corner_in_both_orders(order):
    print(f"picking the worst of {order}")
    values = {"tt": 0.5, "ss_hot": 0.9}
    ordered = {corner: values[corner] for corner in order}
    assert plots.worst_corner(ordered, larger_is_worse=True) == "ss_hot"
    assert plots.worst_corner(ordered, larger_is_worse=False) == "tt"


def test_plots_from_made_up_runs(tmp_path, capsys):
    print("writing every plot from made-up runs")
    runs = make_runs(tmp_path / "runs")
    assert run_plots(runs, tmp_path / "out") == 0
    assert "il_rx: worst at ss_hot" in capsys.readouterr().out
    for name in PLOTS:
        data = (tmp_path / "out" / name).read_bytes()
        assert data.startswith(PNG_SIGNATURE), name
        assert len(data) < 100_000, name


def test_worst_corner_follows_the_data(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs", rx_gain={"tt": 0.4, "ss_hot": 0.5})
    assert run_plots(runs, tmp_path / "out", "--without-model") == 0
    output = capsys.readouterr().out
    assert "il_rx: worst at tt" in output
    assert not (tmp_path / "out" / "plot_compression.png").exists()


def test_empty_folder_fails(tmp_path, capsys):
    print("running on an empty folder")
    (tmp_path / "runs").mkdir()
    assert run_plots(tmp_path / "runs", tmp_path / "out") == 1
    assert "no run of bench rx at tt" in capsys.readouterr().err


def test_missing_noise_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    (runs / "spec" / "rx" / "ss_hot" / "noise.raw").unlink()
    assert run_plots(runs, tmp_path / "out") == 1
    assert "missing ngspice output" in capsys.readouterr().err


def test_truncated_network_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    path = runs / "spec" / "tx" / "tt" / "sp.raw"
    path.write_text(path.read_text()[:-200])
    assert run_plots(runs, tmp_path / "out") == 1
    assert "truncated" in capsys.readouterr().err


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[:-10], "garbled JSON"),
    (lambda text: text.replace('"corner": "tt"', '"corner": "ff_hot"'), "not tt"),
    (lambda text: text.replace("0.05", '"x"'), "not a number"),
    (lambda text: text.replace('"p1db_dbm": 17.8', '"p1db_dbm": "high"'), "p1db_dbm"),
    (lambda text: text.replace('"h3_dbc": -47.0', '"h4_dbc": -47.0'), "h3_dbc"),
])
def test_garbled_compression_fails(tmp_path, capsys, damage, message):
    runs = make_runs(tmp_path / "runs")
    path = runs / "spec" / "model" / "tt" / "compression.json"
    path.write_text(damage(json.dumps(json.loads(path.read_text()), indent=1)))
    assert run_plots(runs, tmp_path / "out") == 1
    assert message in capsys.readouterr().err


def test_short_model_curve_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    path = runs / "spec" / "model_small" / "ss_hot" / "small_signal.json"
    data = json.loads(path.read_text())
    data["model"]["nf_db"] = data["model"]["nf_db"][:2]
    path.write_text(json.dumps(data))
    assert run_plots(runs, tmp_path / "out") == 1
    assert "nf_db has 2 points" in capsys.readouterr().err


def test_missing_settling_figure_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    path = runs / "spec" / "switching" / "tt" / "post.log"
    path.write_text(path.read_text().replace("t_to_rx_ns = 9.5\n", ""))
    assert run_plots(runs, tmp_path / "out", "--without-model") == 1
    assert "lacks t_to_rx_ns" in capsys.readouterr().err


def test_unknown_netlist_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    (runs / "spec" / "rx" / "tt" / "cells.spice").write_text("* cells\n.subckt other a b\n.ends other\n")
    assert run_plots(runs, tmp_path / "out") == 1
    assert "neither the own extracted netlist nor the schematic" in capsys.readouterr().err


def test_unnamed_run_fails(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    assert run_plots(runs, tmp_path / "out", run="  ") == 1
    assert "names no run" in capsys.readouterr().err


def test_kept_compression_plots_are_not_written(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    assert run_plots(runs, tmp_path / "out", "--keep-compression", "--switching-run", "switching run") == 0
    assert "kept from their earlier run" in capsys.readouterr().out
    assert (tmp_path / "out" / "plot_switching.png").exists()
    assert not (tmp_path / "out" / "plot_compression.png").exists()
    assert not (tmp_path / "out" / "plot_harmonics.png").exists()
