"""Supply rail start-up"""

from dataclasses import dataclass

import numpy as np

from measure.errors import MeasurementError
from measure.spectrum import mean_between


@dataclass
class StartUp:
    peak_v: float
    error_pct: float
    settle_ns: float | None


def rail_start_up(time, rail, supply, settled, share=0.02):
    """Peak of a rail, its distance from the settled level at the end, and when it came within share of it.

    The time counts from the end of the supply's ramp (its first sample at
    99.9% of its peak) and is None where the rail is not within share of the
    settled level by the end of the waveform.
    """
    time, rail, supply = (np.asarray(wave, dtype=float) for wave in (time, rail, supply))
    if not (time.shape == rail.shape == supply.shape) or len(time) < 3:
        raise MeasurementError("rail start-up needs time, rail and supply waveforms of one length")
    if not (np.all(np.isfinite(rail)) and np.all(np.isfinite(supply))) or not np.isfinite(settled) or settled <= 0:
        raise MeasurementError(f"rail start-up got a level that is not usable (settled {settled} V)")
    if np.max(supply) <= 0:
        raise MeasurementError("the supply never comes up")

    # find the end of the supply ramp
    ramp_end = time[np.nonzero(supply >= 0.999 * np.max(supply))[0][0]]

    # take the level just before the end and the last sample outside the band
    final = mean_between(time, rail, time[-1] - 25e-9, time[-1] - 20e-9)
    outside = np.nonzero(np.abs(rail - settled) > share * settled)[0]
    if len(outside) == 0:
        settle = 0.0
    elif outside[-1] >= len(time) - 2:
        settle = None
    else:
        settle = max(0.0, (time[outside[-1] + 1] - ramp_end) * 1e9)
    return StartUp(float(np.max(rail)), (final - settled) / settled * 100, settle)
