"""Core TX bench: insertion loss at 2.4 GHz"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bench import main, run_folder
from measure.ngspice import find_plot, read_raw
from measure.rf import loss_db, network_from_plot

FREQUENCY = 2.4e9


def measure_core_tx():
    folder = run_folder()

    # S-parameters: ANT 1, TX 2, RX 3
    network = network_from_plot(find_plot(read_raw(folder / "sp.raw"), "sp analysis"), 3)
    return {"il_tx_db": loss_db(network, FREQUENCY, 1, 2), "iso_db": loss_db(network, FREQUENCY, 3, 2)}


main(measure_core_tx)
