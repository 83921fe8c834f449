"""RX bench: loss, match and noise figure at 2.4 GHz"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasurementError
from measure.bench import gate_error, macro_nets, main, run_folder, simulated_netlist
from measure.ngspice import find_plot, read_raw
from measure.noise import rx_noise_figure
from measure.rf import loss_db, network_from_plot, return_loss_db

FREQUENCY = 2.4e9
GATE_TOLERANCE = 0.05


def measure_rx():
    folder = run_folder()
    figures = {}
    _, others = simulated_netlist(folder)

    # check the gates at the operating point
    operating_point = find_plot(read_raw(folder / "op.raw"), "operating point")
    for macro in ("xdut", "xnoise"):
        error, gate = gate_error(lambda net: float(operating_point[net][0]), macro_nets(others, macro), "rx")
        print(f"{macro}: gate {gate} is {error * 1e3:.1f} mV from its rail", flush=True)
        if error > GATE_TOLERANCE:
            raise MeasurementError(f"{macro} is not in RX mode at the operating point ({gate} off by {error:.3f} V)")

    # S-parameters: ANT 1, RX 2, TX 3
    network = network_from_plot(find_plot(read_raw(folder / "sp.raw"), "sp analysis"), 3)
    figures["il_db"] = loss_db(network, FREQUENCY, 2, 1)
    figures["rl_ant_db"] = return_loss_db(network, FREQUENCY, 1)
    figures["tx_leak_db"] = loss_db(network, FREQUENCY, 3, 1)

    # noise figure with the source at 290 K
    noise = find_plot(read_raw(folder / "noise.raw"), "noise spectral density")
    figures["nf_db"] = rx_noise_figure(noise, FREQUENCY, source="rsrc", load="rload")

    return figures

main(measure_rx)
