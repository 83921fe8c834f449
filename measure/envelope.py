"""Carrier envelopes and settling"""

import numpy as np

from measure.errors import MeasurementError
from measure.spectrum import uniform


def envelope(time, signal, frequency, start, stop, points_per_period=64):
    """Amplitude of the carrier over a sliding one-period window.

    Returns the window centres and the amplitude at each.
    """
    period = 1.0 / frequency
    periods = int(round((stop - start) / period))
    if periods < 2:
        raise MeasurementError("envelope window holds fewer than two periods")
    grid, samples = uniform(time, signal, start, start + periods * period, periods * points_per_period)
    phasor = np.exp(-2j * np.pi * frequency * grid) * samples

    # average over one period by running sums
    sums = np.concatenate(([0], np.cumsum(phasor)))
    window = points_per_period
    amplitude = 2 * np.abs(sums[window:] - sums[:-window]) / window
    centres = grid[: amplitude.size] + 0.5 * (window - 1) * (grid[1] - grid[0])
    return centres, amplitude


def final_level(time, amplitude, periods_time):
    """Mean envelope over the last stretch of the window."""
    time = np.asarray(time)
    tail = time >= time[-1] - periods_time
    if np.count_nonzero(tail) < 2:
        raise MeasurementError("too little data for the final level")
    return float(np.mean(np.asarray(amplitude)[tail]))


def settling_time(time, amplitude, edge, final, tolerance_db=0.5):
    """Time from edge until the envelope stays within tolerance_db of final."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if final <= 0:
        raise MeasurementError("final level must be positive")
    after = time >= edge
    if np.count_nonzero(after) < 2:
        raise MeasurementError("no envelope after the edge")
    time = time[after]
    error = np.abs(20 * np.log10(np.maximum(amplitude[after], 1e-30) / final))
    outside = np.nonzero(error > tolerance_db)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        raise MeasurementError("envelope is still outside the band at the end of the window")

    # interpolate the crossing into the band
    fraction = (error[last] - tolerance_db) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - edge)


def level_error_db(level, reference):
    """Distance of a level from its reference, in dB."""
    if level <= 0 or reference <= 0:
        raise MeasurementError("levels must be positive")
    return float(abs(20 * np.log10(level / reference)))


def envelope_at(time, amplitude, when):
    """Envelope at one moment, interpolated between window centres."""
    time = np.asarray(time, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if time.size < 2 or time.size != amplitude.size:
        raise MeasurementError("envelope is empty or its vectors differ in length")
    if not np.all(np.isfinite(amplitude)) or np.any(np.diff(time) <= 0):
        raise MeasurementError("envelope holds non-finite values or time does not increase")
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"{when:g} s lies outside the envelope {time[0]:g} to {time[-1]:g} s")
    return float(np.interp(when, time, amplitude))


def isolation_db(node_amplitude, source_amplitude):
    """Isolation of a matched 50 ohm port from a source EMF through 50 ohm: -20 log10(2 node / source)."""
    if not (node_amplitude > 0 and source_amplitude > 0):
        raise MeasurementError("amplitudes must be positive")
    return float(-20 * np.log10(2 * node_amplitude / source_amplitude))


def isolation_at(time, node, source, frequency, start, stop, when):
    """Isolation from a source EMF to a matched node at one moment of a window.

    The node's envelope is read at when; the source's is averaged over the window.
    """
    if not start <= when <= stop:
        raise MeasurementError(f"{when:g} s lies outside the window {start:g} to {stop:g} s")
    _, source_envelope = envelope(time, source, frequency, start, stop)
    centres, node_envelope = envelope(time, node, frequency, start, stop)
    return isolation_db(envelope_at(centres, node_envelope, when), float(np.mean(source_envelope)))
