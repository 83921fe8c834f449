"""VGH loop bench: loop gain and margins at bleed-only and gate-charge load"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import main, run_folder
from measure.loop import loop_margins, tian_loop_gain
from measure.ngspice import find_plot, read_raw

LOADS = {"bleed": "bleed only", "charge": "80 uA of gate charge"}


def ac_plot(path):
    plot = find_plot(read_raw(path), "ac")
    return np.real(plot["frequency"]), plot


def load_margins(folder, load):
    """Margins of one load from its voltage and current injection runs."""
    frequency, voltage = ac_plot(folder / f"{load}_voltage.raw")
    current_frequency, current = ac_plot(folder / f"{load}_current.raw")
    if len(frequency) != len(current_frequency) or not np.allclose(frequency, current_frequency):
        raise MeasurementError(f"the {load} runs do not share one frequency sweep")

    # voltage injection: x is SENSE, y is VGH
    return_side, amplifier_side = voltage["vgh"], voltage["sense"]
    if np.any(amplifier_side == 0):
        raise MeasurementError(f"SENSE is zero in the {load} voltage run")
    voltage_ratio = -return_side / amplifier_side

    # current injection of 1 A: the source's current flows into VGH, the rest into SENSE
    into_return = current["i(vinj)"]
    into_amplifier = 1 - into_return
    if np.any(into_amplifier == 0):
        raise MeasurementError(f"no current into SENSE in the {load} current run")
    current_ratio = into_return / into_amplifier

    return loop_margins(frequency, tian_loop_gain(voltage_ratio, current_ratio))


def measure_loop():
    folder = run_folder()
    figures = {}
    for load, label in LOADS.items():
        margins = load_margins(folder, load)
        gain_margin = "none (phase stays above -180 degrees)" if margins.gain_margin_db is None \
            else f"{margins.gain_margin_db:.1f} dB"
        print(f"{label}: phase margin {margins.phase_margin_deg:.1f} deg, low-frequency gain "
              f"{margins.low_frequency_gain_db:.1f} dB, unity gain at {margins.unity_frequency_hz / 1e6:.3g} MHz, "
              f"gain margin {gain_margin}", flush=True)
        figures[f"pm_{load}_deg"] = margins.phase_margin_deg
        figures[f"gain_{load}_db"] = margins.low_frequency_gain_db
        figures[f"unity_{load}_mhz"] = margins.unity_frequency_hz / 1e6
        if margins.gain_margin_db is not None:
            figures[f"gm_{load}_db"] = margins.gain_margin_db
    figures["pm_worst_deg"] = min(figures[f"pm_{load}_deg"] for load in LOADS)
    return figures


main(measure_loop)
