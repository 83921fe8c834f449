"""Transistor compression of the extracted macro

The same method as benches/power.sp on the netlist of a model bench: TX mode
through 50 ohm, a 50 ohm source on TX, ANT and RX loaded by 50 ohm; each run
holds its power 250 ns, then the ANT fundamental is taken over 10 periods.
A -10 dBm run is the reference; it starts settled, from the operating point,
and is taken after 30 ns, as in benches/power.sp. All runs go one after the
other in one ngspice.

    python3 model/transistors.py --header H --netlist N --folder F 12 16
"""

import argparse
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from measure.bench import gate_error, mode_drift  # noqa: E402
from measure.compression import compression_db  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402
from measure.ngspice import find_plot, read_raw  # noqa: E402
from measure.spectrum import fundamental, mean_between  # noqa: E402
from model.characterise import TOP, Runner, deck_head, mode_nodeset  # noqa: E402

FREQUENCY = 2.4e9
PERIODS = 10
REFERENCE_DBM = -10.0
HARMONIC_DBM = 12.0
# five time constants of the slowest bias node, as in benches/power.sp
HOLD = 250e-9
REFERENCE_HOLD = 30e-9
STEP = 6e-12
GATE_TOLERANCE = 0.05
SAVED = ["ant", "pa", "tx", "rx", "xdut.gtx", "xdut.grx", "xdut.gstx", "xdut.gsrx", "xdut.xdrv_vgh", "vdd"]


def log(text):
    print(f"transistors: {text}", flush=True)


def tag(power_dbm):
    """File tag of a power: -10 is m10dbm, 12.5 is 12p5dbm."""
    return f"{power_dbm:g}".replace("-", "m").replace(".", "p") + "dbm"


def waveform_name(power_dbm):
    return f"power_{tag(power_dbm)}.raw"


def power_deck(header, netlist, powers_dbm):
    """Transient runs of the flat macro at the reference power, then at each power."""
    lines = deck_head("OTTIS transistor compression", header, netlist)
    lines += ["* source power",
              f".param pin={REFERENCE_DBM:g} frequency={FREQUENCY:g}",
              ".param amplitude={sqrt(8*50*1e-3*pwr(10, pin/10))}", "",
              "* supplies", "vvdd vdd 0 dc {vdd}", "vvddh vddh 0 dc {vddh}", "",
              "* TX mode through 50 ohm", "vtxen txen_source 0 dc {vdd}", "vrxen rxen_source 0 dc 0",
              "rtxen txen_source txen 50", "rrxen rxen_source rxen 50", "",
              "* power amplifier: 50 ohm source, ANT and RX loaded by 50 ohm",
              "vpa pa 0 dc 0 sin(0 {amplitude} {frequency} 0)", "rpa pa tx 50", "rant ant 0 50", "rrx rx 0 50",
              f"xdut ant tx rx txen rxen vdd vddh 0 {TOP}", mode_nodeset("xdut", "tx"), "",
              ".control", "set num_threads=1", "save " + " ".join(SAVED)]
    # Run 5% past the 10 periods, since the first saved point falls just after the hold.
    for power, hold in [(REFERENCE_DBM, REFERENCE_HOLD)] + [(power, HOLD) for power in powers_dbm]:
        stop = hold + 1.05 * PERIODS / FREQUENCY
        lines += [f"alterparam pin={power:g}", "reset",
                  f"tran {STEP:g} {stop:g} {hold:g} {STEP:g}", f"write {waveform_name(power)}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def window(path):
    """Waveforms of one run's window; fails on fewer than 10 periods."""
    plot = find_plot(read_raw(path), "transient")
    waves = {name: np.real(plot[name]) for name in plot.names()}
    time_axis = waves["time"]
    if time_axis[-1] - time_axis[0] < PERIODS / FREQUENCY * (1 - 1e-3):
        raise MeasurementError(f"{Path(path).name} holds {(time_axis[-1] - time_axis[0]) * 1e9:.2f} ns, "
                               f"under {PERIODS} periods")
    return time_axis, waves


def gate_means(time_axis, waves):
    """Mean of each gate line, VGH and VDD over a run's window, by name."""
    nets = {gate: f"xdut.{gate}" for gate in ("gtx", "grx", "gstx", "gsrx")}
    nets.update({"vgh": "xdut.xdrv_vgh", "vdd": "vdd"})
    return {name: mean_between(time_axis, waves[net], time_axis[0], time_axis[-1]) for name, net in nets.items()}


def tx_error(means):
    """Largest distance of a gate line from its TX rail, and its gate."""
    return gate_error(lambda name: means[name], {name: name for name in means}, "tx")


def check_tx_mode(time_axis, waves, name):
    """Fail unless every gate line sits within GATE_TOLERANCE of its TX rail (the small-signal run)."""
    error, gate = tx_error(gate_means(time_axis, waves))
    if error > GATE_TOLERANCE:
        raise MeasurementError(f"{name}: gate {gate} is {error:.3f} V from its TX rail")


def gate_drift(time_axis, waves, name):
    """Largest shift of a gate line from its TX rail at power, and its gate; fails if TX mode is lost."""
    means = gate_means(time_axis, waves)
    try:
        return mode_drift(lambda gate: means[gate], {gate: gate for gate in means}, "tx")
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from error


def tones(time_axis, waves, harmonics=1):
    """Complex ANT and PA amplitudes at the fundamental (and ANT at harmonics) over the last 10 periods."""
    start = time_axis[-1] - PERIODS / FREQUENCY
    ant = [fundamental(time_axis, waves["ant"], k * FREQUENCY, start, k * PERIODS) for k in range(1, harmonics + 1)]
    pa = fundamental(time_axis, waves["pa"], FREQUENCY, start, PERIODS)
    return ant, pa


def harmonics_dbc(ant):
    """Second and third harmonics of ANT against its fundamental, dBc."""
    if abs(ant[0]) <= 0:
        raise MeasurementError("ANT has no fundamental")
    return {f"h{k + 1}_dbc": float(20 * np.log10(max(abs(ant[k]), 1e-30) / abs(ant[0]))) for k in (1, 2)}


def measure(folder, powers_dbm):
    """Compression per power and the harmonics at 12 dBm from the runs in folder."""
    folder = Path(folder)
    time_axis, waves = window(folder / waveform_name(REFERENCE_DBM))
    check_tx_mode(time_axis, waves, "reference run")
    (small_out,), small_in = tones(time_axis, waves)
    results = {"reference_dbm": REFERENCE_DBM, "reference_waveform": waveform_name(REFERENCE_DBM),
               "powers_dbm": list(powers_dbm), "compression_db": {}, "ant_peak_v": {}, "waveforms": {},
               "gate_drift_v": {}}
    for power in powers_dbm:
        name = waveform_name(power)
        time_axis, waves = window(folder / name)
        drift, gate = gate_drift(time_axis, waves, f"{power:g} dBm run")
        ant, large_in = tones(time_axis, waves, harmonics=3)
        expected = np.sqrt(8 * 50 * 1e-3 * 10 ** (power / 10))
        if abs(abs(large_in) / expected - 1) > 0.01:
            raise MeasurementError(f"{name}: PA amplitude {abs(large_in):.3f} V, not {expected:.3f} V")
        key = f"{power:g}"
        results["compression_db"][key] = compression_db(small_out, small_in, ant[0], large_in)
        results["ant_peak_v"][key] = float(abs(ant[0]))
        results["waveforms"][key] = name
        results["gate_drift_v"][key] = {"gate": gate, "volts": drift}
        if power == HARMONIC_DBM:
            results.update(harmonics_dbc(ant))
        log(f"{power:g} dBm: ANT {abs(ant[0]):.3f} V peak, compression {results['compression_db'][key]:.3f} dB, "
            f"{gate} {drift * 1e3:.0f} mV off its rail")
    return results


def compression(header, netlist, folder, powers_dbm):
    """Run the reference and each power on the netlist's flat macro; write and return transistors.json.

    The waveforms (vectors ant and pa) are the files results["waveforms"][power] in results["folder"].
    """
    header, netlist, folder = Path(header), Path(netlist), Path(folder)
    for path in (header, netlist):
        if not path.is_file():
            raise MeasurementError(f"missing input {path}")
    powers_dbm = [float(power) for power in powers_dbm]
    if not powers_dbm:
        raise MeasurementError("no power given")
    start = time.monotonic()
    # The deck and its waveforms go in a folder of their own, which holds their .spiceinit.
    waves = folder / "transistors"
    runner = Runner(waves, header, timeout=3600, log=log)
    outputs = [waveform_name(power) for power in [REFERENCE_DBM] + powers_dbm]
    runner.run("power", power_deck(header, netlist, powers_dbm), outputs)
    results = measure(waves, powers_dbm)
    results["netlist"] = str(netlist)
    results["folder"] = str(waves)
    results["ngspice_cpu_s"] = runner.cpu_seconds
    partial = folder / "transistors.json.partial"
    partial.write_text(json.dumps(results, indent=1) + "\n")
    partial.replace(folder / "transistors.json")
    log(f"wrote {folder / 'transistors.json'}: {runner.cpu_seconds:.0f} CPU s of ngspice, "
        f"{time.monotonic() - start:.0f} s wall")
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("powers", nargs="+", type=float, help="available powers, dBm")
    options = parser.parse_args(arguments)
    try:
        if not (options.header and options.netlist and options.folder):
            raise MeasurementError("header, netlist and folder must be given or set in SIGNOFF_*")
        compression(options.header, options.netlist, options.folder, options.powers)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
