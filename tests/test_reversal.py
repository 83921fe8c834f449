"""Reversal events and the RX arm's exposure on synthetic controls"""

import numpy as np
import pytest

from measure import MeasurementError
from measure.reversal import control_events, exposed_time


def controls(events, stop=400e-9, level=1.2):
    """TXEN high and RXEN low, with events of (start, width, moves TXEN, moves RXEN) and 100 ps edges."""
    time = np.linspace(0, stop, 400001)
    txen = np.full_like(time, level)
    rxen = np.zeros_like(time)
    for start, width, moves_tx, moves_rx in events:
        inside = np.clip((time - start) / 100e-12, 0, 1) - np.clip((time - start - width) / 100e-12, 0, 1)
        if moves_tx:
            txen = txen - level * inside
        if moves_rx:
            rxen = rxen + level * inside
    return time, {"txen": txen, "rxen": rxen}


def test_reversals_and_runts_are_found_with_their_widths():
    print("four events: reversals after 2 and 28 ns, runts of 0.3 ns and 2 ns")
    time, waves = controls([(60e-9, 2e-9, True, True), (130e-9, 28e-9, True, True),
                            (230e-9, 0.3e-9, True, False), (300e-9, 2e-9, False, True)])
    events = control_events(time, waves, 0.6, 40e-9)
    assert len(events) == 4
    assert [event.controls for event in events] == [("rxen", "txen"), ("rxen", "txen"), ("txen",), ("rxen",)]
    for event, (start, width) in zip(events, [(60e-9, 2e-9), (130e-9, 28e-9), (230e-9, 0.3e-9), (300e-9, 2e-9)]):
        assert event.start == pytest.approx(start + 50e-12, abs=5e-12)
        assert event.width == pytest.approx(width, abs=5e-12)
    assert events[0].describe() == "request reversed after 2.00 ns"
    assert events[2].describe() == "runt of 0.30 ns on TXEN"


def test_events_closer_than_the_gap_merge():
    time, waves = controls([(60e-9, 2e-9, True, True), (80e-9, 2e-9, True, True)])
    assert len(control_events(time, waves, 0.6, 40e-9)) == 1
    assert len(control_events(time, waves, 0.6, 10e-9)) == 2


def test_a_control_that_does_not_return_fails():
    time, waves = controls([])
    waves["txen"] = np.where(time > 100e-9, 0.0, 1.2)
    with pytest.raises(MeasurementError, match="TXEN does not return"):
        control_events(time, waves, 0.6, 40e-9)


def test_quiet_or_garbled_controls_fail():
    time, waves = controls([])
    with pytest.raises(MeasurementError, match="never cross"):
        control_events(time, waves, 0.6, 40e-9)
    time, waves = controls([(60e-9, 2e-9, True, True)])
    waves["rxen"][10] = np.nan
    with pytest.raises(MeasurementError):
        control_events(time, waves, 0.6, 40e-9)
    with pytest.raises(MeasurementError):
        control_events(time, {"txen": waves["txen"][:-3]}, 0.6, 40e-9)


@pytest.mark.parametrize("order, alone", [(1, 15e-9), (-1, 10e-9)])
def test_exposure_is_the_overlap_in_either_order(order, alone):
    # 10 to 30 ns and 25 to 40 ns overlap for 5 ns; the first alone is 15 ns, the second 10 ns
    time = np.linspace(0, 50e-9, 5001)
    first = (time >= 10e-9) & (time < 30e-9)
    second = (time >= 25e-9) & (time < 40e-9)
    receiving, open_path = (first, second)[::order]
    assert exposed_time(time, receiving, open_path) == pytest.approx(5e-9, abs=0.02e-9)
    assert exposed_time(time, receiving, ~open_path) == pytest.approx(alone, abs=0.02e-9)


def test_exposure_needs_flags_on_the_grid():
    time = np.linspace(0, 50e-9, 11)
    with pytest.raises(MeasurementError):
        exposed_time(time, np.ones(10, bool), np.ones(11, bool))
    with pytest.raises(MeasurementError):
        exposed_time(time[::-1], np.ones(11, bool), np.ones(11, bool))
