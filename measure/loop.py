"""Loop gain and stability margins"""

from dataclasses import dataclass

import numpy as np

from measure.errors import MeasurementError


@dataclass
class Margins:
    phase_margin_deg: float
    low_frequency_gain_db: float
    unity_frequency_hz: float
    gain_margin_db: float | None


def tian_loop_gain(voltage_ratio, current_ratio):
    """Loop gain from Tian's two injections at one break point.

    voltage_ratio is -v(y)/v(x) with the series voltage source driving, and
    current_ratio is i(y)/i(x) with the shunt current source driving, each
    current flowing from the break point into its side; x is the side that
    feeds the amplifier and y the side that returns to it.
    """
    voltage_ratio = np.asarray(voltage_ratio, dtype=complex)
    current_ratio = np.asarray(current_ratio, dtype=complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def loop_margins(frequency, loop_gain):
    """Phase margin, low-frequency gain, unity-gain frequency and gain margin.

    The loop gain is the return ratio of a negative-feedback loop: real and
    positive at the lowest frequency. The phase margin is 180 degrees plus its
    phase at the first 0 dB crossing; the gain margin is -|T| in dB where its
    phase first reaches -180 degrees, or None where it never does.
    """
    frequency = np.asarray(frequency, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != loop_gain.shape or len(frequency) < 3:
        raise MeasurementError("loop gain needs matching frequency and gain vectors of three points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))):
        raise MeasurementError("loop gain holds a value that is not finite")
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("loop gain frequencies do not rise")

    # check the sign at the lowest frequency
    first = loop_gain[0]
    if first.real <= 0 or abs(np.angle(first, deg=True)) > 45:
        raise MeasurementError(f"loop gain {first:.3g} at {frequency[0]:.3g} Hz is not a negative-feedback loop")

    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # find the first 0 dB crossing
    below = np.nonzero(magnitude_db <= 0)[0]
    if magnitude_db[0] <= 0 or len(below) == 0:
        raise MeasurementError("loop gain never crosses 0 dB inside the swept band")
    index = below[0]
    share = magnitude_db[index - 1] / (magnitude_db[index - 1] - magnitude_db[index])
    log_unity = np.log10(frequency[index - 1]) + share * (np.log10(frequency[index]) - np.log10(frequency[index - 1]))
    unity_phase = phase[index - 1] + share * (phase[index] - phase[index - 1])

    # find the first -180 degree crossing
    gain_margin = None
    past = np.nonzero(phase <= -180)[0]
    if len(past):
        index = past[0]
        if index == 0:
            raise MeasurementError("loop phase starts at -180 degrees")
        share = (phase[index - 1] + 180) / (phase[index - 1] - phase[index])
        gain_margin = -(magnitude_db[index - 1] + share * (magnitude_db[index] - magnitude_db[index - 1]))

    return Margins(180 + unity_phase, float(magnitude_db[0]), float(10 ** log_unity), gain_margin)
