"""OTTIS datasheet plots"""

# Generates the datasheet's plots in doc/ from the run folders of signoff sim:
# plot_insertion_loss.png, plot_isolation.png, plot_return_loss.png,
# plot_noise_figure.png, plot_switching.png, plot_compression.png and
# plot_harmonics.png. Each PNG names the run that made it and this script.

import argparse
import io
import json
import math
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from PIL import Image

from measure import MeasurementError
from measure.bench import macro_nets, simulated_netlist
from measure.edges import single_edge
from measure.envelope import envelope
from measure.ngspice import find_plot, read_raw
from measure.noise import rx_noise_figure
from measure.rf import loss_db, network_from_plot, return_loss_db
from measure.spectrum import mean_between

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FREQUENCY = 2.4e9
LIMITS = ROOT / "signoff" / "ottis.limits.toml"
MAXIMUM_BYTES = 100_000
SIZE_INCHES = (9, 6)
DPI = 100
PALETTE = 64
GENERATOR = "made by doc/plots.py"

# switching plot: time span around each edge, and the final stretch
BEFORE_EDGE = 5e-9
AFTER_EDGE = 60e-9
CARRIER_LEAD = 0.5e-9
FINAL = 10e-9
# Keep every 8th envelope point (8 a period) to hold the PNG small.
ENVELOPE_STEP = 8

MODEL_KEYS = ("il_tx_db", "il_rx_db", "iso_db", "nf_db", "rl_ant_tx_db", "rl_ant_rx_db")


class PlotError(RuntimeError):
    """An input that cannot give a trustworthy plot."""


# inputs

def find_run(folders, bench, corner):
    """The one run folder of a bench at a corner among signoff sim output folders."""
    found = [folder / "spec" / bench / corner for folder in folders if (folder / "spec" / bench / corner).is_dir()]
    if not found:
        raise PlotError(f"no run of bench {bench} at {corner} in {', '.join(str(f) for f in folders)}")
    if len(found) > 1:
        raise PlotError(f"bench {bench} at {corner} was run in more than one folder: {', '.join(map(str, found))}")
    return found[0]


def netlist_source(folder):
    """Whether a run simulated the extracted layout or the schematic, from its cells.spice."""
    path = folder / "cells.spice"
    if not path.is_file():
        raise PlotError(f"missing {path}, so the netlist of the run is unknown")
    text = path.read_text(errors="replace")
    if "extracted by the project" in text:
        return "extracted"
    if ".subckt ottis_core " in text.lower():
        return "schematic"
    raise PlotError(f"{path} is neither the own extracted netlist nor the schematic")


def read_limits(path=LIMITS):
    """Limits of the rows that the plots mark, by row name."""
    try:
        rows = tomllib.loads(Path(path).read_text())["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"cannot read the limits in {path}: {error}") from error
    limits = {}
    for row in rows:
        for bound in ("min", "max"):
            if bound in row:
                limits[row["name"]] = (bound, float(row[bound]))
    return limits


def read_json(path):
    if not path.is_file():
        raise PlotError(f"missing {path}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise PlotError(f"garbled JSON in {path}: {error}") from error


def number_list(data, key, path, minimum=1):
    """A list of finite numbers under key, at least minimum long."""
    values = data.get(key) if isinstance(data, dict) else None
    if not isinstance(values, list) or len(values) < minimum:
        raise PlotError(f"{path}: '{key}' is not a list of at least {minimum} numbers")
    try:
        array = np.array(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise PlotError(f"{path}: '{key}' holds a value that is not a number") from error
    if not np.all(np.isfinite(array)):
        raise PlotError(f"{path}: '{key}' holds a value that is not finite")
    return array


def number(data, key, path, allow_none=False):
    value = data.get(key, "missing") if isinstance(data, dict) else "missing"
    if value is None and allow_none:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise PlotError(f"{path}: '{key}' is not a finite number")
    return float(value)


def check_corner(data, corner, path):
    if not isinstance(data, dict) or data.get("corner") != corner:
        found = data.get("corner") if isinstance(data, dict) else None
        raise PlotError(f"{path} holds corner {found!r}, not {corner}")


# small-signal curves

def loss_curve(network, to, source):
    """Transmission loss in positive dB at every frequency of a network (ports from 1)."""
    return np.array([loss_db(network, frequency, to, source) for frequency in network.f])


def return_loss_curve(network, port):
    return np.array([return_loss_db(network, frequency, port) for frequency in network.f])


def read_network(folder):
    return network_from_plot(find_plot(read_raw(folder / "sp.raw"), "sp analysis"), 3)


def extracted_curves(folders, corner):
    """Curves of the rx and tx benches at one corner: name to (frequency in Hz, dB)."""
    curves = {}

    # read RX mode: ANT 1, RX 2, TX 3
    rx_folder = find_run(folders, "rx", corner)
    network = read_network(rx_folder)
    curves["il_rx"] = (network.f, loss_curve(network, 2, 1))
    curves["rl_ant_rx"] = (network.f, return_loss_curve(network, 1))
    curves["iso_ant_tx"] = (network.f, loss_curve(network, 3, 1))
    noise = find_plot(read_raw(rx_folder / "noise.raw"), "noise spectral density")
    frequency = np.real(noise[noise.scale])
    curves["nf"] = (frequency, np.array([rx_noise_figure(noise, point) for point in frequency]))

    # read TX mode: ANT 1, TX 2, RX 3
    tx_folder = find_run(folders, "tx", corner)
    network = read_network(tx_folder)
    curves["il_tx"] = (network.f, loss_curve(network, 1, 2))
    curves["iso_tx_rx"] = (network.f, loss_curve(network, 3, 2))
    curves["rl_ant_tx"] = (network.f, return_loss_curve(network, 1))

    sources = {netlist_source(rx_folder), netlist_source(tx_folder)}
    if len(sources) != 1:
        raise PlotError(f"rx and tx at {corner} simulated different netlists: {sorted(sources)}")
    return curves, sources.pop()


def model_curves(folders, corner):
    """The model's curves from the model_small bench: name to (frequency in Hz, dB)."""
    path = find_run(folders, "model_small", corner) / "small_signal.json"
    data = read_json(path)
    check_corner(data, corner, path)
    frequency = number_list(data, "frequency_hz", path, 2)
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency_hz does not increase")
    model = data.get("model")
    names = {"il_tx_db": "il_tx", "il_rx_db": "il_rx", "iso_db": "iso_tx_rx", "nf_db": "nf",
             "rl_ant_tx_db": "rl_ant_tx", "rl_ant_rx_db": "rl_ant_rx"}
    curves = {}
    for key in MODEL_KEYS:
        values = number_list(model, key, f"{path} model", 2)
        if values.size != frequency.size:
            raise PlotError(f"{path}: model {key} has {values.size} points against {frequency.size} frequencies")
        curves[names[key]] = (frequency, values)
    return curves


def value_at_carrier(curve):
    frequency, values = curve
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise PlotError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not hold {FREQUENCY:g} Hz")
    return float(np.interp(FREQUENCY, frequency, values))


def worst_corner(values, larger_is_worse):
    """The corner with the worst value; the first in order wins a tie."""
    if not values:
        raise PlotError("no corner to choose from")
    pick = max if larger_is_worse else min
    worst = pick(values.values())
    return next(corner for corner, value in values.items() if value == worst)


# drawing

def new_figure(rows=1, columns=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)
    return figure, axes


def save(figure, run, path):
    """Write a PNG with the run and the generator named, and hold it under the size limit."""
    figure.text(0.99, 0.005, f"{run}; {GENERATOR}", ha="right", va="bottom", fontsize=7, color="0.4")
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # Reduce to a palette, which keeps a line plot at a third of its size.
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)
    size = path.stat().st_size
    if size > MAXIMUM_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAXIMUM_BYTES}")
    print(f"wrote {path} ({size // 1000} kB)", flush=True)


def mark_limit(axes, limits, row):
    bound, value = limits[row]
    word = "at least" if bound == "min" else "at most"
    axes.axhline(value, color="0.3", linestyle=":", linewidth=1)
    axes.plot([FREQUENCY / 1e9], [value], marker="o", color="0.3", linestyle="none",
              label=f"{row}: {word} {value:g} dB at 2.4 GHz")


def frequency_plot(path, title, run, series, limits, rows, ylabel):
    """One quantity against frequency: series of (label, curve, colour, line style)."""
    figure, axes = new_figure()
    for label, (frequency, values), colour, style in series:
        axes.plot(frequency / 1e9, values, color=colour, linestyle=style, label=label)
    for row in rows:
        mark_limit(axes, limits, row)
    axes.axvline(FREQUENCY / 1e9, color="0.7", linewidth=0.8)
    axes.set_xlim(0, 6.1)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.set_title(f"{title}\n{run}", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7, loc="best")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, run, path)


# larger is worse, colour, label
QUANTITIES = {
    "il_tx": (True, "tab:red", "TX to ANT, TX mode"),
    "il_rx": (True, "tab:blue", "ANT to RX, RX mode"),
    "iso_tx_rx": (False, "tab:red", "TX to RX, TX mode"),
    "iso_ant_tx": (False, "tab:blue", "ANT to TX, RX mode"),
    "rl_ant_tx": (False, "tab:red", "ANT, TX mode"),
    "rl_ant_rx": (False, "tab:blue", "ANT, RX mode"),
    "nf": (True, "tab:blue", "ANT to RX, RX mode"),
}

PLOTS = (
    ("plot_insertion_loss.png", "Insertion loss", ("il_tx", "il_rx"), ("il_tx",), "Insertion loss (dB)"),
    ("plot_isolation.png", "Isolation", ("iso_tx_rx", "iso_ant_tx"), ("iso_tx_rx",), "Isolation (dB)"),
    ("plot_return_loss.png", "ANT return loss", ("rl_ant_rx", "rl_ant_tx"), ("rl_ant_rx",), "Return loss (dB)"),
    ("plot_noise_figure.png", "Noise figure", ("nf",), ("nf_rx",), "Noise figure (dB)"),
)


def small_signal_plots(folders, corners, out, run, limits, with_model):
    extracted = {}
    source = None
    for corner in corners:
        print(f"reading rx and tx at {corner}", flush=True)
        extracted[corner], corner_source = extracted_curves(folders, corner)
        if source not in (None, corner_source):
            raise PlotError(f"the corners simulated different netlists ({source} and {corner_source})")
        source = corner_source

    # pick each quantity's worst corner at 2.4 GHz
    worst = {}
    for name, (larger_is_worse, _, _) in QUANTITIES.items():
        values = {corner: value_at_carrier(extracted[corner][name]) for corner in corners}
        worst[name] = worst_corner(values, larger_is_worse)
        print(f"{name}: worst at {worst[name]} ({values[worst[name]]:.3f} dB at 2.4 GHz)", flush=True)

    model = {}
    if with_model:
        for corner in sorted({"tt", *worst.values()} & set(corners), key=corners.index):
            print(f"reading the model_small bench at {corner}", flush=True)
            model[corner] = model_curves(folders, corner)

    for filename, title, names, rows, ylabel in PLOTS:
        series = []
        for name in names:
            _, colour, label = QUANTITIES[name]
            shown = ["tt"] if worst[name] == "tt" else ["tt", worst[name]]
            for corner in shown:
                style = "-" if corner == "tt" else "--"
                series.append((f"{label}, {source}, {corner}", extracted[corner][name], colour, style))
                if with_model and name in model[corner]:
                    series.append((f"{label}, model, {corner}", model[corner][name], colour,
                                   ":" if corner == "tt" else "-."))
        note = "tt and the worst corner at 2.4 GHz" + ("" if with_model else ", model not shown")
        frequency_plot(out / filename, f"{title}, {note}", run, series, limits, rows, ylabel)


# switching

def read_waves(path):
    plot = find_plot(read_raw(path), "transient")
    return {name: np.real(plot[name]) for name in plot.names()}


def bench_figures(folder):
    """The figures that the bench's post script printed as 'name = value'."""
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"missing {path}")
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        name, separator, value = line.partition(" = ")
        if separator and name.strip().isidentifier():
            try:
                figures[name.strip()] = float(value)
            except ValueError as error:
                raise PlotError(f"{path}: unreadable figure line '{line}'") from error
    return figures


def path_gain_db(waves, node, source, edge):
    """Gain from a carrier EMF to a matched node in dB, from just before the edge to the end."""
    time = waves["time"]
    stop = time[-1] - 1e-9
    _, source_envelope = envelope(time, waves[source], FREQUENCY, edge + 5e-9, stop)
    centres, node_envelope = envelope(time, waves[node], FREQUENCY, edge - CARRIER_LEAD, stop)
    return centres, 20 * np.log10(np.maximum(2 * node_envelope / np.mean(source_envelope), 1e-12))


def switching_plot(folders, corner, out, run):
    folder = find_run(folders, "switching", corner)
    source = netlist_source(folder)
    _, others = simulated_netlist(folder)
    nets = macro_nets(others, "xdut")
    figures = bench_figures(folder)
    figure, axes = new_figure(2, 2, sharex=True)

    # draw RX to TX, then TX to RX
    cases = (("to_tx.raw", True, "RX to TX", "t_to_tx_ns", (("ant", "pa", "TX to ANT"), ("rx", "pa", "TX to RX"))),
             ("to_rx.raw", False, "TX to RX", "t_to_rx_ns", (("rx", "antenna", "ANT to RX"),)))
    for column, (filename, rising, name, figure_name, paths) in enumerate(cases):
        print(f"reading {folder / filename}", flush=True)
        waves = read_waves(folder / filename)
        time = waves["time"]
        vdd = mean_between(time, waves["vdd"], time[-1] - FINAL, time[-1])
        edge = single_edge(time, waves["txen"], vdd / 2, rising)
        if figure_name not in figures:
            raise PlotError(f"{folder / 'post.log'} lacks {figure_name}")

        # draw path gains
        top = axes[0][column]
        for node, carrier, label in paths:
            centres, gain = path_gain_db(waves, node, carrier, edge)
            kept = centres <= edge + AFTER_EDGE
            top.plot((centres[kept][::ENVELOPE_STEP] - edge) * 1e9, gain[kept][::ENVELOPE_STEP], label=label,
                     linewidth=1)
        top.axvline(figures[figure_name], color="0.3", linestyle=":",
                    label=f"{figure_name} = {figures[figure_name]:.1f} ns (bench)")
        top.set_title(f"{name} edge", fontsize=10)
        top.set_ylabel("Gain from source (dB)")
        top.grid(True, color="0.9")
        top.legend(fontsize=7, loc="lower right")

        # draw gate lines and VGH
        bottom = axes[1][column]
        shown = (time >= edge - BEFORE_EDGE) & (time <= edge + AFTER_EDGE)
        for line in ("gtx", "grx", "gstx", "gsrx", "vgh"):
            bottom.plot((time[shown] - edge) * 1e9, waves[nets[line]][shown], label=line.upper())
        bottom.set_xlabel("Time from TXEN edge (ns)")
        bottom.set_ylabel("Voltage (V)")
        bottom.grid(True, color="0.9")
        bottom.legend(fontsize=7, loc="center right")
    axes[0][0].set_xlim(-BEFORE_EDGE * 1e9, AFTER_EDGE * 1e9)
    figure.suptitle(f"Mode changes at {corner}, {source}, small carriers\n{run}", fontsize=10)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, run, out / "plot_switching.png")


# compression and harmonics

def read_compression(folders, corner):
    path = find_run(folders, "model", corner) / "compression.json"
    data = read_json(path)
    check_corner(data, corner, path)
    result = {}
    for part, minimum in (("model", 2), ("transistors", 1)):
        block = data.get(part)
        label = f"{path} {part}"
        power = number_list(block, "power_dbm", label, minimum)
        compression = number_list(block, "compression_db", label, minimum)
        if power.size != compression.size:
            raise PlotError(f"{label}: {power.size} powers against {compression.size} compression values")
        if np.any(np.diff(power) <= 0):
            raise PlotError(f"{label}: power_dbm does not increase")
        result[part] = {"power": power, "compression": compression,
                        "h2": number(block, "h2_dbc", label), "h3": number(block, "h3_dbc", label)}
    result["model"]["p1db"] = number(data["model"], "p1db_dbm", f"{path} model", allow_none=True)
    return result


COLOURS = {"tt": "tab:green", "ss_cold": "tab:blue", "ss_hot": "tab:orange", "ff_hot": "tab:red"}


def compression_plots(folders, corners, out, run, limits):
    data = {}
    for corner in corners:
        print(f"reading the model bench at {corner}", flush=True)
        data[corner] = read_compression(folders, corner)

    # draw compression curves
    figure, axes = new_figure()
    for corner in corners:
        model, transistors = data[corner]["model"], data[corner]["transistors"]
        p1db = model["p1db"]
        note = f"P1dB {p1db:.1f} dBm" if p1db is not None else "no P1dB in the sweep"
        colour = COLOURS.get(corner, "black")
        axes.plot(model["power"], model["compression"], color=colour, label=f"model, {corner} ({note})")
        axes.plot(transistors["power"], transistors["compression"], color=colour, marker="o",
                  linestyle="none", label=f"transistors, {corner}")
    _, value = limits["comp_12dbm"]
    axes.axhline(value, color="0.3", linestyle=":", linewidth=1, label=f"comp_12dbm: at most {value:g} dB at 12 dBm")
    axes.axvline(12, color="0.7", linewidth=0.8)
    axes.set_xlabel("Available power at TX (dBm)")
    axes.set_ylabel("Compression (dB)")
    axes.set_title(f"TX to ANT compression, model and transistors\n{run}", fontsize=10)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, run, out / "plot_compression.png")

    # draw harmonics at 12 dBm
    figure, axes = new_figure()
    width = 0.2
    positions = np.arange(len(corners))
    bars = (("h2", "model", -1.5, "tab:blue", None), ("h2", "transistors", -0.5, "tab:blue", "//"),
            ("h3", "model", 0.5, "tab:orange", None), ("h3", "transistors", 1.5, "tab:orange", "//"))
    for harmonic, part, offset, colour, hatch in bars:
        values = [data[corner][part][harmonic] for corner in corners]
        drawn = axes.bar(positions + offset * width, values, width, color=colour, hatch=hatch, edgecolor="black",
                         linewidth=0.5, label=f"{harmonic.upper()}, {part}")
        axes.bar_label(drawn, fmt="%.1f", fontsize=7)
    axes.set_xticks(positions, corners)
    axes.set_ylabel("Harmonic at ANT (dBc)")
    axes.set_title(f"Harmonics at 12 dBm, model and transistors\n{run}", fontsize=10)
    axes.grid(True, axis="y", color="0.9")
    axes.legend(fontsize=7, loc="lower right")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    save(figure, run, out / "plot_harmonics.png")


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's plots from signoff sim run folders.")
    parser.add_argument("folders", nargs="+", type=Path, help="signoff sim --out folders")
    parser.add_argument("--run", required=True, help="the run named in every plot, such as 'signoff sim at <commit>'")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners of the small-signal and model plots")
    parser.add_argument("--switching-corner", default="tt")
    parser.add_argument("--switching-run", help="the run named in the switching plot, if not --run")
    parser.add_argument("--keep-compression", action="store_true",
                        help="write no compression or harmonics plot, leaving those of an earlier run in place")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model's curves and the compression and harmonics plots")
    options = parser.parse_args(arguments)

    try:
        run = options.run.strip()
        if not run:
            raise PlotError("--run names no run")
        corners = [corner.strip() for corner in options.corners.split(",") if corner.strip()]
        if not corners or len(set(corners)) != len(corners):
            raise PlotError(f"--corners '{options.corners}' names no corner or one twice")
        if "tt" not in corners:
            raise PlotError("--corners must hold tt, which every small-signal plot shows")
        if not options.out.is_dir():
            raise PlotError(f"output folder {options.out} does not exist")
        limits = read_limits()

        small_signal_plots(options.folders, corners, options.out, run, limits, not options.without_model)
        switching_run = (options.switching_run or run).strip()
        switching_plot(options.folders, options.switching_corner, options.out, switching_run)
        if options.without_model:
            print("model left out: no compression or harmonics plot written", flush=True)
        elif options.keep_compression:
            print("compression and harmonics plots kept from their earlier run", flush=True)
        else:
            compression_plots(options.folders, corners, options.out, run, limits)
    except (PlotError, MeasurementError) as error:
        print(f"plots: error: {error}", file=sys.stderr, flush=True)
        return 1
    print("plots: done", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
