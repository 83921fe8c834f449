"""Long model bench: the model's compression curve against the transistors"""

import json
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bench import main, run_folder
from model import ModelError
from model import switch as model
from model.corner import characterised, describe, environment_file, log
from model.powers import AGREEMENT_DBM, VARIABLE, transistor_powers
from model.transistors import compression as transistor_compression

FIRST_DBM = 0


def measure_model():
    folder = run_folder()
    tables, wiring = characterised(folder)
    powers = transistor_powers(tables.corner, os.environ.get(VARIABLE))
    log(f"transistor powers at {tables.corner}: {', '.join(f'{p} dBm' for p in powers)}")

    # model curve from 0 dBm to past the 1 dB point
    start = time.process_time()
    switch = model.build(tables, "tx", wiring)
    describe(switch)
    grid = list(range(FIRST_DBM, max(powers) + 1))
    curve = model.compression(switch, grid, until_db=1.0, log=log)
    model_seconds = time.process_time() - start
    by_power = dict(zip(curve["power_dbm"], range(len(curve["power_dbm"]))))
    at_agreement = by_power[float(AGREEMENT_DBM)]
    figures = {
        "comp12_db": curve["compression_db"][at_agreement],
        "p1db_dbm": model.one_db_point(curve["power_dbm"], curve["compression_db"]),
        "h2_dbc": curve["h2_dbc"][at_agreement],
        "h3_dbc": curve["h3_dbc"][at_agreement],
    }
    log(f"model curve: {len(grid)} powers and on to the 1 dB point in {model_seconds:.1f} CPU s")

    # transistors of the extracted macro at the same corner
    transistors = transistor_compression(environment_file("SIGNOFF_HEADER"), environment_file("SIGNOFF_NETLIST"),
                                         folder, powers)
    measured = transistors["compression_db"]
    for power in powers:
        key = f"{float(power):g}"
        if key not in measured:
            raise ModelError(f"the transistor run gives no compression at {power} dBm")
        predicted = curve["compression_db"][by_power[float(power)]]
        figures[f"comp{power}_db"] = predicted
        figures[f"comp{power}_transistor_db"] = measured[key]
        figures[f"comp{power}_error_db"] = abs(predicted - measured[key])
    for name in ("h2_dbc", "h3_dbc"):
        if name not in transistors:
            raise ModelError(f"the transistor run gives no {name} at {AGREEMENT_DBM} dBm")
        figures[name.replace("_dbc", "_transistor_dbc")] = transistors[name]

    # curve and points for the datasheet
    record = {
        "corner": tables.corner,
        "model": {"power_dbm": curve["power_dbm"], "compression_db": curve["compression_db"],
                  "h2_dbc": figures["h2_dbc"], "h3_dbc": figures["h3_dbc"], "p1db_dbm": figures["p1db_dbm"]},
        "transistors": {"power_dbm": [float(p) for p in powers],
                        "compression_db": [measured[f"{float(p):g}"] for p in powers],
                        "h2_dbc": transistors["h2_dbc"], "h3_dbc": transistors["h3_dbc"]},
    }
    (folder / "compression.json").write_text(json.dumps(record, indent=1) + "\n")
    children = os.times()
    log(f"model {model_seconds:.1f} CPU s; ngspice {children.children_user + children.children_system:.1f} CPU s")
    return figures


main(measure_model)
