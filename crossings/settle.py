"""Bias settling after a mode change"""

import numpy as np

from measure.errors import MeasurementError

# A node that moves less than this is taken as settled at the edge: 1% of 10 mV.
FLOOR_V = 1e-4


def settle_time(time, wave, edge, end, final_window, fraction=0.01):
    """Time from edge until wave stays within fraction of its largest excursion from the final value.

    The final value is the mean over the last final_window seconds before end.
    Returns (settling time, final value, largest excursion). A wave still
    outside the band inside the final window has not settled: that is an error.
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size != wave.size or time.size < 3:
        raise MeasurementError("wave and time differ in length or hold under three points")
    if not time[0] <= edge < end - final_window <= time[-1]:
        raise MeasurementError(f"edge {edge:g} s and end {end:g} s do not fit the run ({time[0]:g} to {time[-1]:g} s)")

    # final value
    last = (time >= end - final_window) & (time <= end)
    if np.count_nonzero(last) < 2:
        raise MeasurementError("under two points in the final window")
    final = float(np.mean(wave[last]))

    # band around it
    inside = (time >= edge) & (time <= end)
    times, error = time[inside], np.abs(wave[inside] - final)
    excursion = float(error.max())
    band = max(fraction * excursion, FLOOR_V)
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return 0.0, final, excursion
    index = outside[-1]
    if times[index] >= end - final_window:
        raise MeasurementError(f"still {error[index] * 1e3:.3f} mV from final at {times[index] * 1e9:.1f} ns, "
                               f"inside the final window")

    # interpolate the entry into the band
    share = (error[index] - band) / (error[index] - error[index + 1])
    return float(times[index] + share * (times[index + 1] - times[index]) - edge), final, excursion
