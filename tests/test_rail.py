"""Rail start-up measurement"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.rail import rail_start_up

TIME = np.linspace(0, 1e-6, 10001)
SUPPLY = np.clip(TIME / 100e-9, 0, 1) * 3.3


def test_exponential_settling():
    # 20% high at the ramp's end, decaying with 50 ns: within 2% after 50 ns x ln(10) = 115 ns
    print("rail settling from above")
    rail = np.where(TIME < 100e-9, 2.88 * TIME / 100e-9, 2.4 * (1 + 0.2 * np.exp(-(TIME - 100e-9) / 50e-9)))
    result = rail_start_up(TIME, rail, SUPPLY, 2.4)
    assert result.settle_ns == pytest.approx(115.1, abs=0.5)
    assert result.peak_v == pytest.approx(2.88, abs=1e-3)
    assert result.error_pct == pytest.approx(0.0, abs=0.01)


def test_settling_from_below_and_above():
    # the same distance below settles at the same time as above
    print("rail settling from below")
    above = 2.4 * (1 + 0.2 * np.exp(-np.maximum(TIME - 100e-9, 0) / 50e-9))
    below = 2.4 * (1 - 0.2 * np.exp(-np.maximum(TIME - 100e-9, 0) / 50e-9))
    assert rail_start_up(TIME, below, SUPPLY, 2.4).settle_ns == pytest.approx(
        rail_start_up(TIME, above, SUPPLY, 2.4).settle_ns, abs=0.2)


def test_rail_that_never_settles():
    print("rail still 10% high at the end")
    rail = np.full_like(TIME, 2.64)
    result = rail_start_up(TIME, rail, SUPPLY, 2.4)
    assert result.settle_ns is None
    assert result.error_pct == pytest.approx(10.0, abs=0.01)


@pytest.mark.parametrize("case", ["short", "nan", "no supply", "settled zero"])
def test_garbled_input_fails(case):
    print(f"garbled rail: {case}")
    time, rail, supply, settled = TIME, np.full_like(TIME, 2.4), SUPPLY, 2.4
    if case == "short":
        rail = rail[:-1]
    elif case == "nan":
        rail = rail.copy()
        rail[10] = np.nan
    elif case == "no supply":
        supply = np.zeros_like(TIME)
    else:
        settled = 0.0
    with pytest.raises(MeasurementError):
        rail_start_up(time, rail, supply, settled)
