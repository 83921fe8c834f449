"""Crossing and settling measurements"""

import math

import numpy as np
import pytest

from crossings.crossings import judge, read_figures, read_limits, shunt_flip_delay, worst_corner
from crossings.settle import settle_time
from measure import MeasurementError


def test_settle_time_of_an_exponential():
    # 1% of a 100 mV step with a 10 ns time constant is reached after 10 ns times ln(100)
    time = np.linspace(0, 500e-9, 50001)
    edge = 100e-9
    wave = np.where(time < edge, 0.0, 0.1 * (1 - np.exp(-(time - edge) / 10e-9)))
    seconds, final, excursion = settle_time(time, wave, edge, 500e-9, 20e-9)
    assert seconds == pytest.approx(10e-9 * math.log(100), rel=1e-3)
    assert final == pytest.approx(0.1, rel=1e-6)
    assert excursion == pytest.approx(0.1, rel=1e-6)


def test_settle_time_of_a_kick_back_to_rest():
    # a -50 mV kick that decays with 20 ns: 1% of 50 mV after 20 ns times ln(100)
    time = np.linspace(0, 400e-9, 40001)
    edge = 50e-9
    wave = np.where(time < edge, 0.0, -0.05 * np.exp(-(time - edge) / 20e-9))
    seconds, final, _ = settle_time(time, wave, edge, 400e-9, 20e-9)
    assert seconds == pytest.approx(20e-9 * math.log(100), rel=1e-3)
    assert abs(final) < 1e-8


def test_settle_time_fails_when_still_moving():
    time = np.linspace(0, 100e-9, 1001)
    wave = time * 1e6
    with pytest.raises(MeasurementError):
        settle_time(time, wave, 10e-9, 100e-9, 20e-9)


def test_settle_time_fails_outside_the_run():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(MeasurementError):
        settle_time(time, np.zeros_like(time), 10e-9, 200e-9, 20e-9)


def ramp(time, start, low, high, rise=1e-9):
    return low + (high - low) * np.clip((time - start) / rise, 0, 1)


def test_flip_delay_known_answer():
    # TXEN rises at 100 ns; GSTX falls through VGH/2 at 103.5 ns and GSRX rises through it at 102.5 ns
    time = np.linspace(0, 300e-9, 30001)
    vgh = np.full_like(time, 2.4)
    txen = ramp(time, 100e-9, 0, 1.2, 0.1e-9)
    rxen = np.zeros_like(time)
    gstx = ramp(time, 103e-9, 2.4, 0)
    gsrx = ramp(time, 102e-9, 0, 2.4)
    delay = shunt_flip_delay(time, [txen, rxen], [gstx, gsrx], 1.2, vgh)
    assert delay == pytest.approx(3.5e-9 - 0.05e-9, abs=0.02e-9)


def test_flip_delay_ignores_a_late_crossing():
    time = np.linspace(0, 600e-9, 60001)
    vgh = np.full_like(time, 2.4)
    txen = ramp(time, 100e-9, 0, 1.2, 0.1e-9)
    gstx = ramp(time, 104e-9, 2.4, 0) + ramp(time, 400e-9, 0, 2.4)
    delay = shunt_flip_delay(time, [txen], [gstx], 1.2, vgh)
    assert delay == pytest.approx(4.5e-9 - 0.05e-9, abs=0.02e-9)


def test_flip_delay_fails_without_a_flip():
    time = np.linspace(0, 300e-9, 3001)
    txen = ramp(time, 100e-9, 0, 1.2)
    with pytest.raises(MeasurementError):
        shunt_flip_delay(time, [txen], [np.full_like(time, 2.4)], 1.2, np.full_like(time, 2.4))


def test_worst_corner_in_both_orders():
    assert worst_corner({"sf_cold": 5.0, "fs_cold": 3.0}) == "sf_cold"
    assert worst_corner({"sf_cold": 3.0, "fs_cold": 5.0}) == "fs_cold"
    assert worst_corner({"sf_cold": 9.0, "fs_cold": None}) == "fs_cold"
    with pytest.raises(MeasurementError):
        worst_corner({})


def test_judge_against_min_and_max():
    assert judge(1.59, (None, 1.6, False)) == "pass"
    assert judge(1.61, (None, 1.6, False)) == "MISS"
    assert judge(19.9, (20, None, False)) == "MISS"
    assert judge(20.1, (20, None, False)) == "pass"
    assert judge(9.0, (10, None, True)) == "miss (stretch)"
    assert judge(5.0, None) == ""


def test_limits_come_from_the_rows():
    limits = read_limits(["signoff/ottis.limits.toml", "signoff/ottis.toml"])
    assert limits["rx.nf_db"][:2] == (None, 1.6)
    assert limits["tx.iso_db"][:2] == (20, None)
    assert limits["function.vgh_v"][:2] == (None, 2.9)


def test_read_figures(tmp_path):
    (tmp_path / "post.log").write_text("progress line\nnf_db = 0.43\nil_db = 0.54\n")
    assert read_figures(tmp_path) == ({"nf_db": 0.43, "il_db": 0.54}, "")


def test_read_figures_fails_on_garbled_or_missing_output(tmp_path):
    figures, reason = read_figures(tmp_path)
    assert not figures and reason
    (tmp_path / "post.log").write_text("nf_db = 0.4x3\n")
    figures, reason = read_figures(tmp_path)
    assert not figures and "unparsed" in reason
    (tmp_path / "post.log").write_text("error: no tone\n")
    figures, reason = read_figures(tmp_path)
    assert not figures and "no tone" in reason


def test_read_figures_gives_the_simulator_failure(tmp_path):
    (tmp_path / "run.log").write_text("Note: start\ndoAnalyses: TRAN:  Timestep too small; time = 2.4e-06\n"
                                      "tran simulation(s) aborted\n")
    figures, reason = read_figures(tmp_path)
    assert not figures and "Timestep too small" in reason
