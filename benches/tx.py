"""TX bench: loss and isolation at 2.4 GHz"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bench import check_operating_point, main, run_folder, simulated_netlist
from measure.ngspice import find_plot, read_raw
from measure.rf import loss_db, network_from_plot, return_loss_db

FREQUENCY = 2.4e9


def measure_tx():
    folder = run_folder()
    figures = {}
    _, others = simulated_netlist(folder)

    # check the gates at the operating point
    check_operating_point(folder, others, "tx")

    # S-parameters: ANT 1, TX 2, RX 3
    network = network_from_plot(find_plot(read_raw(folder / "sp.raw"), "sp analysis"), 3)
    figures["il_db"] = loss_db(network, FREQUENCY, 1, 2)
    figures["iso_db"] = loss_db(network, FREQUENCY, 3, 2)
    figures["rl_tx_db"] = return_loss_db(network, FREQUENCY, 2)

    return figures

main(measure_tx)
