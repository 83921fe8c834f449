"""Bench helpers and post scripts on missing data"""

import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT
from measure import MeasurementError
from measure.bench import gate_error
from measure.edges import single_edge
from measure.spectrum import mean_between

NETS = {"gtx": "g1", "grx": "g2", "gstx": "g3", "gsrx": "g4", "vgh": "vgh", "vdd": "vdd"}
TX_VOLTAGES = {"g1": 1.2, "g2": 0.0, "g3": 0.0, "g4": 2.4, "vgh": 2.4, "vdd": 1.2}


def test_gates_in_their_mode():
    error, _ = gate_error(TX_VOLTAGES.get, NETS, "tx")
    assert error == pytest.approx(0.0)


def test_gates_in_the_wrong_mode():
    # TX gates read against RX rails: the shunt gates are off by VGH
    error, gate = gate_error(TX_VOLTAGES.get, NETS, "rx")
    assert error == pytest.approx(2.4)
    assert gate in ("gstx", "gsrx")
    error, gate = gate_error(TX_VOLTAGES.get, NETS, "rx", ("gtx", "grx"))
    assert (error, gate) == (pytest.approx(1.2), "gtx")


def test_edges_in_both_directions():
    time = np.array([0, 1, 2, 3, 4, 5, 6]) * 1e-9
    signal = np.array([0, 0, 1.2, 1.2, 1.2, 0, 0])
    assert single_edge(time, signal, 0.6, rising=True) == pytest.approx(1.5e-9)
    assert single_edge(time, signal, 0.6, rising=False) == pytest.approx(4.5e-9)
    with pytest.raises(MeasurementError):
        single_edge(time, signal, 0.6, rising=True, after=2e-9)


def test_mean_of_a_known_wave():
    # a 1 uA step at the window's middle averages to 0.5 uA
    time = np.array([0, 1e-6, 1e-6, 2e-6])
    current = np.array([0, 0, 1e-6, 1e-6])
    assert mean_between(time, current, 0.5e-6, 1.5e-6) == pytest.approx(0.5e-6, rel=1e-6)
    with pytest.raises(MeasurementError):
        mean_between(time, current, 1.5e-6, 3e-6)


@pytest.mark.parametrize("bench", ["rx", "tx", "power", "switching", "idle", "function"])
def test_post_script_fails_without_data(tmp_path, bench):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / f"{bench}.py")], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert " = " not in result.stdout
