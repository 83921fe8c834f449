"""Compression of known soft limiters"""

import math

import numpy as np
import pytest
from scipy.integrate import quad

from measure import MeasurementError
from measure.compression import available_power_amplitude, compression_db
from measure.spectrum import fundamental

FREQUENCY = 2.4e9


def limiter_amplitude(limiter, amplitude, periods=10):
    # uneven steps over whole periods
    rng = np.random.default_rng(3)
    stop = (periods + 1) / FREQUENCY
    time = np.sort(np.concatenate(([0.0, stop], rng.uniform(0, stop, 40000))))
    output = limiter(amplitude * np.cos(2 * np.pi * FREQUENCY * time + 0.5))
    return abs(fundamental(time, output, FREQUENCY, 0.5 / FREQUENCY, periods))


def test_cubic_limiter():
    # y = x - x^3/3 has the fundamental a - a^3/4 exactly
    def cubic(x):
        return x - x**3 / 3

    small, large = 0.01, 0.8
    expected = 20 * math.log10((small - small**3 / 4) / small) - 20 * math.log10((large - large**3 / 4) / large)
    measured = compression_db(limiter_amplitude(cubic, small), small, limiter_amplitude(cubic, large), large)
    assert expected == pytest.approx(1.5142, abs=1e-3)
    assert measured == pytest.approx(expected, abs=0.005)


def test_tanh_limiter():
    # fundamental of tanh(a cos) from the Fourier integral
    def tanh_fundamental(a):
        return 2 / math.pi * quad(lambda phase: math.tanh(a * math.cos(phase)) * math.cos(phase), 0, math.pi)[0]

    small, large = 0.01, 1.0
    expected = 20 * math.log10(tanh_fundamental(small) / small) - 20 * math.log10(tanh_fundamental(large) / large)
    measured = compression_db(limiter_amplitude(np.tanh, small), small, limiter_amplitude(np.tanh, large), large)
    assert expected > 1.0
    assert measured == pytest.approx(expected, abs=0.005)


def test_expansion_is_negative():
    assert compression_db(1.0, 1.0, 2.2, 2.0) == pytest.approx(-20 * math.log10(1.1), abs=1e-9)


def test_available_power():
    # 12 dBm into 50 ohm is 1.259 V peak across the match, twice that at the EMF
    assert available_power_amplitude(12) == pytest.approx(2 * 1.2589, abs=1e-3)


def test_zero_or_missing_amplitude_fails():
    with pytest.raises(MeasurementError):
        compression_db(0.0, 1.0, 1.0, 1.0)
    with pytest.raises(MeasurementError):
        compression_db(float("nan"), 1.0, 1.0, 1.0)
