"""Sweeps and fundamentals"""

import numpy as np
from scipy.interpolate import CubicSpline

from measure.errors import MeasurementError


def value_at(scale, values, point):
    """Interpolate a swept quantity at one point inside the sweep."""
    scale = np.asarray(scale, dtype=float)
    values = np.asarray(values)
    if scale.size == 0 or scale.size != values.size:
        raise MeasurementError("sweep and values differ in length or are empty")
    if np.any(np.diff(scale) < 0):
        raise MeasurementError("sweep is not increasing")
    tolerance = 1e-9 * max(abs(scale[0]), abs(scale[-1]))
    if point < scale[0] - tolerance or point > scale[-1] + tolerance:
        raise MeasurementError(f"{point:g} lies outside the sweep {scale[0]:g} to {scale[-1]:g}")
    if np.iscomplexobj(values):
        return complex(np.interp(point, scale, values.real) + 1j * np.interp(point, scale, values.imag))
    return float(np.interp(point, scale, values))


def uniform(time, signal, start, stop, points):
    """Resample a waveform on points equal steps from start, stop excluded."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasurementError("waveform is empty or its vectors differ in length")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time is not increasing")
    step = (stop - start) / points
    if start < time[0] - step or stop > time[-1] + step:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data {time[0]:g} to {time[-1]:g} s")
    grid = start + step * np.arange(points)

    # drop repeated time points, then interpolate by cubic spline
    keep = np.concatenate((np.diff(time) > 0, [True]))
    return grid, CubicSpline(time[keep], signal[keep])(grid)


def fundamental(time, signal, frequency, start, periods, points_per_period=256):
    """Complex amplitude at frequency over a whole number of periods from start."""
    stop = start + periods / frequency
    grid, samples = uniform(time, signal, start, stop, periods * points_per_period)
    phasor = np.exp(-2j * np.pi * frequency * grid)
    return 2 * np.mean(samples * phasor)


def mean_between(time, signal, start, stop):
    """Time average of a waveform between start and stop (trapezoids)."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size < 2 or time.size != signal.size:
        raise MeasurementError("waveform is empty or its vectors differ in length")
    if not stop > start:
        raise MeasurementError("window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the data {time[0]:g} to {time[-1]:g} s")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.trapezoid(values, grid) / (stop - start))
