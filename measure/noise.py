"""Noise figure from ngspice .noise"""

import numpy as np

from measure.errors import MeasurementError
from measure.spectrum import value_at

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise_density, source_resistance):
    """NF of a network whose source resistor sits at T0 (inoise in V/sqrt(Hz))."""
    inoise_density = np.asarray(inoise_density, dtype=float)
    if np.any(inoise_density <= 0):
        raise MeasurementError("input noise must be positive")
    return 10 * np.log10(inoise_density**2 / (4 * BOLTZMANN * T0 * source_resistance))


def source_temperature(plot, source, source_resistance):
    """Noise temperature of the source resistor, from its share of the output noise."""
    gain = plot["onoise_spectrum"] / plot["inoise_spectrum"]
    source_input = plot[f"onoise_{source}"] / gain
    return source_input**2 / (4 * BOLTZMANN * source_resistance)


def load_contribution(plot, load):
    """Largest output noise that the load resistor adds (0 when it is silent)."""
    names = [name for name in plot.names() if name == f"onoise_{load}" or name.startswith(f"onoise_{load}_")]
    if not names:
        return 0.0
    return max(float(np.max(np.abs(plot[name]))) for name in names)


def rx_noise_figure(plot, frequency, source="rsrc", load="rload", source_resistance=50.0):
    """NF at one frequency from the noise1 plot, after checking the setup.

    The plot must hold the per-element contributions (a .noise run with
    points per summary), so that the source is shown to sit at 290 K and the
    load to be silent.
    """
    if "inoise_spectrum" not in plot or "onoise_spectrum" not in plot:
        raise MeasurementError("noise output lacks inoise_spectrum or onoise_spectrum")
    if f"onoise_{source}" not in plot:
        raise MeasurementError(f"noise output lacks the source contribution onoise_{source}")

    load_noise = load_contribution(plot, load)
    if load_noise > 0:
        raise MeasurementError(f"load {load} adds {load_noise:.3g} V/sqrt(Hz): it must be noiseless")

    scale = np.real(plot[plot.scale])
    temperature = value_at(scale, np.real(source_temperature(plot, source, source_resistance)), frequency)
    if abs(temperature - T0) > 0.5:
        raise MeasurementError(f"source {source} is at {temperature:.2f} K, not {T0} K")

    inoise = value_at(scale, np.abs(plot["inoise_spectrum"]), frequency)
    return float(noise_figure_db(inoise, source_resistance))
