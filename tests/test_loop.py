"""Loop gain margins and Tian's combination"""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasurementError
from measure.loop import loop_margins, tian_loop_gain

FREQUENCY = np.logspace(0, 9, 901)


def poles(gain, *corners):
    """Loop gain with real poles at the given frequencies (Hz)."""
    s = 2j * np.pi * FREQUENCY
    loop = gain * np.ones_like(s)
    for corner in corners:
        loop = loop / (1 + s / (2 * np.pi * corner))
    return loop


def test_second_order_phase_margin():
    # 60 dB with poles at 1 kHz and 1 MHz: |T| = 1 at 0.786 MHz, phase margin 51.8 degrees
    print("second-order loop")
    margins = loop_margins(FREQUENCY, poles(1000, 1e3, 1e6))
    unity = np.sqrt((-(1e3**2 + 1e6**2) + np.sqrt((1e3**2 + 1e6**2)**2 + 4 * 1e18 * (1000**2 - 1))) / 2)
    expected = 180 - np.degrees(np.arctan(unity / 1e3) + np.arctan(unity / 1e6))
    assert margins.unity_frequency_hz == pytest.approx(unity, rel=0.01)
    assert margins.phase_margin_deg == pytest.approx(expected, abs=0.5)
    assert margins.low_frequency_gain_db == pytest.approx(60, abs=0.01)
    assert margins.gain_margin_db is None


def test_third_order_gain_margin():
    # three poles at 1 MHz: -180 degrees at 1.732 MHz, where |T| = 4 / 8, so 6.02 dB of margin
    print("third-order loop")
    margins = loop_margins(FREQUENCY, poles(4, 1e6, 1e6, 1e6))
    assert margins.gain_margin_db == pytest.approx(6.02, abs=0.05)
    assert margins.phase_margin_deg == pytest.approx(180 - 3 * np.degrees(np.arctan(np.sqrt(4**(2 / 3) - 1))), abs=0.5)


def test_no_unity_crossing_fails():
    print("loop under 0 dB")
    with pytest.raises(MeasurementError, match="0 dB"):
        loop_margins(FREQUENCY, poles(0.5, 1e3))


def test_positive_feedback_fails():
    print("loop of the wrong sign")
    with pytest.raises(MeasurementError, match="negative-feedback"):
        loop_margins(FREQUENCY, poles(-1000, 1e3, 1e6))


@pytest.mark.parametrize("case", ["nan", "short", "falling", "mismatched"])
def test_garbled_input_fails(case):
    print(f"garbled loop gain: {case}")
    frequency, loop = FREQUENCY.copy(), poles(1000, 1e3, 1e6)
    if case == "nan":
        loop[400] = np.nan
    elif case == "short":
        frequency, loop = frequency[:2], loop[:2]
    elif case == "falling":
        frequency = frequency[::-1]
    else:
        loop = loop[:-1]
    with pytest.raises(MeasurementError):
        loop_margins(frequency, loop)


def test_tian_known_loop():
    # an amplifier of gain 10 with 1 ohm out, into 1 ohm in: T = 10 / 2 = 5,
    # while voltage injection alone reads 11 and current injection alone 11
    print("Tian's combination")
    assert tian_loop_gain(11, 11) == pytest.approx(5)
    # a gate input (no current into x) leaves the voltage ratio exact
    assert tian_loop_gain(7.0, 1e12) == pytest.approx(7.0, rel=1e-9)


def test_bench_fails_without_runs(tmp_path):
    print("loop bench on an empty run folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "vgh_loop.py")], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "pm_worst_deg" not in result.stdout
