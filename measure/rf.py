"""S-parameters from ngspice .sp"""

import numpy as np
import skrf

from measure.errors import MeasurementError
from measure.spectrum import value_at


def network_from_plot(plot, ports, name="ottis"):
    """scikit-rf network from an sp plot whose vectors are s_i_j (ports counted from 1)."""
    frequency = np.real(plot["frequency"])
    if frequency.size < 2:
        raise MeasurementError("sp plot holds fewer than two frequencies")
    s = np.empty((frequency.size, ports, ports), dtype=complex)
    for to in range(ports):
        for source in range(ports):
            s[:, to, source] = plot[f"s_{to + 1}_{source + 1}"]
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name=name)


def loss_db(network, frequency, to, source):
    """Transmission loss from port source to port to (ports from 1), positive dB."""
    magnitude_db = network.s_db[:, to - 1, source - 1]
    if not np.all(np.isfinite(magnitude_db)):
        raise MeasurementError(f"S{to}{source} is not finite")
    return -value_at(network.f, magnitude_db, frequency)


def return_loss_db(network, frequency, port):
    """Return loss at one port, positive dB (10 dB is an S11 of -10 dB)."""
    return loss_db(network, frequency, port, port)


def power_dbm(amplitude, resistance=50.0):
    """Power of a sine of peak amplitude (V) across a resistance, in dBm."""
    if not (np.isfinite(amplitude) and amplitude > 0) or resistance <= 0:
        raise MeasurementError(f"amplitude {amplitude} V or resistance {resistance} ohm gives no power")
    return 10 * np.log10(amplitude**2 / (2 * resistance) / 1e-3)
