"""Periodic steady state by shooting

A circuit here is nodal: dq(v)/dt + i(v) = s(t), with q the charge and i the
resistive current leaving each node, and s the current that sources inject.
It provides size, evaluate(v) -> (q, i, dq/dv, di/dv) and source(t).

Each period is integrated with the trapezoidal rule on charge, which keeps
the amplitude of a linear network exact and only warps its frequency by
(omega h)^2 / 12, the same at every drive level, so gain ratios are not
disturbed. The shooting Newton finds the state that repeats after one period
from the sensitivity of the final state to the initial one; slow bias nodes
(tens of periods) converge in a few iterations this way.
"""

from dataclasses import dataclass

import numpy as np

from model import ModelError

STEP_LIMIT_V = 0.5


@dataclass
class PeriodicSolution:
    time: np.ndarray
    voltages: np.ndarray
    iterations: int
    mismatch_v: float


def _limited(step, limit=STEP_LIMIT_V):
    """Scale a Newton step so that no node moves more than limit."""
    largest = np.max(np.abs(step))
    return step * (limit / largest) if largest > limit else step


def operating_point(circuit, guess, time=0.0, tolerance=1e-12, iterations=200):
    """DC solution of i(v) = s(time)."""
    voltages = np.array(guess, dtype=float)
    source = circuit.source(time)
    for _ in range(iterations):
        _, current, _, conductance = circuit.evaluate(voltages)
        step = _limited(np.linalg.solve(conductance, source - current))
        voltages += step
        if np.max(np.abs(step)) < tolerance:
            return voltages
    raise ModelError(f"operating point did not converge in {iterations} Newton steps")


def integrate_period(circuit, start, period, steps, sensitivity=True, tolerance=1e-11, iterations=60):
    """Trapezoidal integration over one period.

    Returns the node voltages at the steps (the first row is start), the final
    state and, if asked, the derivative of the final state by the start.
    """
    step = period / steps
    size = circuit.size
    voltages = np.empty((steps, size))
    present = np.array(start, dtype=float)
    charge, current, capacitance, conductance = circuit.evaluate(present)
    source = circuit.source(0.0)
    monodromy = np.eye(size) if sensitivity else None
    previous = present
    for index in range(steps):
        voltages[index] = present
        time = (index + 1) * step
        next_source = circuit.source(time)
        history = charge - 0.5 * step * (current - source)

        # predict by linear extrapolation, then correct by Newton
        guess = 2 * present - previous if index else present.copy()
        for _ in range(iterations):
            new_charge, new_current, new_capacitance, new_conductance = circuit.evaluate(guess)
            residual = new_charge - history + 0.5 * step * (new_current - next_source)
            jacobian = new_capacitance + 0.5 * step * new_conductance
            correction = _limited(np.linalg.solve(jacobian, -residual))
            guess = guess + correction
            if np.max(np.abs(correction)) < tolerance:
                break
        else:
            raise ModelError(f"time step {index} did not converge in {iterations} Newton steps")
        new_charge, new_current, new_capacitance, new_conductance = circuit.evaluate(guess)

        # carry the sensitivity through the step
        if sensitivity:
            jacobian = new_capacitance + 0.5 * step * new_conductance
            monodromy = np.linalg.solve(jacobian, (capacitance - 0.5 * step * conductance) @ monodromy)

        previous, present = present, guess
        charge, current, capacitance, conductance = new_charge, new_current, new_capacitance, new_conductance
        source = next_source
    return voltages, present, monodromy


def periodic_steady_state(circuit, guess, period, steps, tolerance=1e-8, iterations=40):
    """State that repeats after one period, with the waveforms over that period."""
    start = np.array(guess, dtype=float)
    for iteration in range(1, iterations + 1):
        voltages, final, monodromy = integrate_period(circuit, start, period, steps)
        mismatch = final - start
        largest = float(np.max(np.abs(mismatch)))
        if largest < tolerance:
            time = np.arange(steps) * (period / steps)
            return PeriodicSolution(time, voltages, iteration, largest)
        start = start + _limited(np.linalg.solve(monodromy - np.eye(circuit.size), -mismatch))
    raise ModelError(f"periodic steady state not reached in {iterations} shooting steps "
                     f"(last mismatch {largest:.3g} V)")


def harmonic(samples, order):
    """Complex amplitude of one harmonic from uniform samples over exactly one period."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 * order + 2:
        raise ModelError(f"{samples.size} samples cannot resolve harmonic {order}")
    phase = np.exp(-2j * np.pi * order * np.arange(samples.size) / samples.size)
    return 2 * np.mean(samples * phase)
