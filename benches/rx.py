"""RX bench: loss, match and noise figure at 2.4 GHz"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure.bench import check_operating_point, main, run_folder, simulated_netlist
from measure.ngspice import find_plot, read_raw
from measure.noise import rx_noise_figure
from measure.rf import loss_db, network_from_plot, return_loss_db

FREQUENCY = 2.4e9


def measure_rx():
    folder = run_folder()
    figures = {}
    _, others = simulated_netlist(folder)

    # check the gates at the operating point
    check_operating_point(folder, others, "rx", ("xdut", "xnoise"))

    # S-parameters: ANT 1, RX 2, TX 3
    network = network_from_plot(find_plot(read_raw(folder / "sp.raw"), "sp analysis"), 3)
    figures["il_db"] = loss_db(network, FREQUENCY, 2, 1)
    figures["rl_ant_db"] = return_loss_db(network, FREQUENCY, 1)
    figures["rl_rx_db"] = return_loss_db(network, FREQUENCY, 2)
    figures["tx_leak_db"] = loss_db(network, FREQUENCY, 3, 1)

    # noise figure with the source at 290 K
    noise = find_plot(read_raw(folder / "noise.raw"), "noise spectral density")
    figures["nf_db"] = rx_noise_figure(noise, FREQUENCY, source="rsrc", load="rload")

    return figures

main(measure_rx)
