"""Short model bench: the model's small-signal figures beside the core's"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bench import main, run_folder
from model import switch as model
from model.corner import characterised, describe, log

FREQUENCY = model.FREQUENCY


def measure_model_small():
    folder = run_folder()
    tables, wiring = characterised(folder)
    start = time.process_time()

    # model of each mode
    switches = {mode: model.build(tables, mode, wiring) for mode in ("tx", "rx")}
    for switch in switches.values():
        describe(switch)

    # figures at 2.4 GHz, model and core
    at_frequency = {
        "": model.small_signal_figures(switches["tx"].sparameters([FREQUENCY])[0],
                                       switches["rx"].sparameters([FREQUENCY])[0], tables.temperature_c),
        "core_": model.small_signal_figures(tables.sparameters["tx"].at(FREQUENCY),
                                            tables.sparameters["rx"].at(FREQUENCY), tables.temperature_c),
    }
    figures = {prefix + name: float(value) for prefix, values in at_frequency.items() for name, value in values.items()}

    # curves over the core's sweep for the datasheet
    frequency = tables.sparameters["tx"].frequency
    if not np.array_equal(frequency, tables.sparameters["rx"].frequency):
        raise model.ModelError("the TX and RX S-parameters are swept over different frequencies")
    curves = {
        "model": model.small_signal_figures(switches["tx"].sparameters(frequency),
                                            switches["rx"].sparameters(frequency), tables.temperature_c),
        "core": model.small_signal_figures(tables.sparameters["tx"].s, tables.sparameters["rx"].s,
                                           tables.temperature_c),
    }
    record = {"corner": tables.corner, "frequency_hz": frequency.tolist()}
    record.update({source: {name: np.asarray(values).tolist() for name, values in values_by_name.items()}
                   for source, values_by_name in curves.items()})
    (folder / "small_signal.json").write_text(json.dumps(record, indent=1) + "\n")

    children = os.times()
    log(f"model {time.process_time() - start:.1f} CPU s; ngspice {children.children_user + children.children_system:.1f} CPU s")
    return figures


main(measure_model_small)
