"""Supply loss: the fall of VDD and the gate events after it"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.supply_loss import first_below, on_for_good, supply_fall


def ramp(fall):
    """1.2 V falling to 0 from 60 ns over fall."""
    time = np.linspace(0, 300e-9, 30001)
    return time, np.interp(time, [0, 60e-9, 60e-9 + fall, 300e-9], [1.2, 1.2, 0.0, 0.0])


@pytest.mark.parametrize("fall", [10e-9, 100e-9])
def test_fall_of_a_ramp(fall):
    print(f"VDD ramp of {fall * 1e9:.0f} ns")
    time, vdd = ramp(fall)
    start, gone = supply_fall(time, vdd)
    assert start == pytest.approx(60e-9 + 0.01 * fall, abs=0.02e-9)
    assert gone == pytest.approx(60e-9 + 0.99 * fall, abs=0.02e-9)


def test_supply_that_stays_or_returns_fails():
    time = np.linspace(0, 300e-9, 301)
    with pytest.raises(MeasurementError, match="does not fall"):
        supply_fall(time, np.full_like(time, 1.2))
    with pytest.raises(MeasurementError, match="comes back"):
        supply_fall(time, np.interp(time, [0, 60e-9, 70e-9, 200e-9, 210e-9], [1.2, 1.2, 0, 0, 1.2]))
    with pytest.raises(MeasurementError, match="not on"):
        supply_fall(time, np.zeros_like(time))
    with pytest.raises(MeasurementError):
        supply_fall(time, np.full(300, 1.2))


def test_gate_following_the_supply_falls_under_its_threshold():
    # a gate that follows a 100 ns ramp is under 0.52 V when 0.52/1.2 of 1.2 V is left
    time, vdd = ramp(100e-9)
    assert first_below(time, vdd, 0.52, 60e-9) == pytest.approx(60e-9 + (1 - 0.52 / 1.2) * 100e-9, abs=0.02e-9)
    assert first_below(time, vdd, 0.52, 250e-9) == pytest.approx(250e-9)
    with pytest.raises(MeasurementError, match="stays"):
        first_below(time, np.full_like(time, 1.2), 0.52, 60e-9)
    with pytest.raises(MeasurementError):
        first_below(time, vdd, 0.52, 400e-9)


def test_shunt_on_for_good_against_a_rail_and_late():
    # a shunt gate that crosses 90% of a 2.4 V rail at 100 ns, dips, and stays over from 150 ns
    time = np.linspace(0, 300e-9, 30001)
    gate = np.interp(time, [0, 100e-9, 120e-9, 140e-9, 150e-9, 300e-9], [0, 2.16, 2.3, 2.0, 2.16, 2.4])
    rail = np.full_like(time, 2.4)
    assert on_for_good(time, gate, 0.9 * rail, 60e-9) == (pytest.approx(150e-9, abs=0.02e-9), True)
    # never on: the run's end, flagged
    assert on_for_good(time, 0.5 * gate, 0.9 * rail, 60e-9) == (pytest.approx(300e-9), False)
    # on from the start
    assert on_for_good(time, rail, 2.0, 60e-9) == (pytest.approx(60e-9), True)
    broken = gate.copy()
    broken[5] = np.inf
    with pytest.raises(MeasurementError):
        on_for_good(time, broken, 2.16, 60e-9)
