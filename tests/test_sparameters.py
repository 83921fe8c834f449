"""S-parameters of a matched 1 dB pad"""

import pytest

from conftest import CASES, run_ngspice
from measure import MeasurementError
from measure.ngspice import find_plot, read_raw
from measure.rf import loss_db, network_from_plot, power_dbm, return_loss_db


def test_pad_loss_and_match(tmp_path):
    run_ngspice((CASES / "sp_pad.sp").read_text(), tmp_path)
    network = network_from_plot(find_plot(read_raw(tmp_path / "sp.raw"), "sp analysis"), 2)
    assert loss_db(network, 2.4e9, 2, 1) == pytest.approx(1.0, abs=0.001)
    assert loss_db(network, 2.4e9, 1, 2) == pytest.approx(1.0, abs=0.001)
    assert return_loss_db(network, 2.4e9, 1) > 60


def test_pad_attenuation_is_read_not_assumed(tmp_path):
    deck = (CASES / "sp_pad.sp").read_text().replace("attenuation_db=1", "attenuation_db=3")
    run_ngspice(deck, tmp_path)
    network = network_from_plot(find_plot(read_raw(tmp_path / "sp.raw"), "sp analysis"), 2)
    assert loss_db(network, 2.4e9, 2, 1) == pytest.approx(3.0, abs=0.001)


def test_frequency_outside_sweep_fails(tmp_path):
    run_ngspice((CASES / "sp_pad.sp").read_text(), tmp_path)
    network = network_from_plot(find_plot(read_raw(tmp_path / "sp.raw"), "sp analysis"), 2)
    with pytest.raises(MeasurementError):
        loss_db(network, 6e9, 2, 1)


def test_missing_port_fails(tmp_path):
    run_ngspice((CASES / "sp_pad.sp").read_text(), tmp_path)
    with pytest.raises(MeasurementError, match="no vector"):
        network_from_plot(find_plot(read_raw(tmp_path / "sp.raw"), "sp analysis"), 3)


def test_power_of_a_sine():
    # 1 V peak across 50 ohm is 10 mW; 12 dBm available from 50 ohm is 1.26 V peak across the load
    assert power_dbm(1.0) == pytest.approx(10.0, abs=1e-6)
    assert power_dbm(1.2589) == pytest.approx(12.0, abs=1e-3)
    assert power_dbm(0.5) == pytest.approx(10.0 - 6.0206, abs=1e-3)
    assert power_dbm(1.0, resistance=100) == pytest.approx(7.0, abs=0.02)


@pytest.mark.parametrize("amplitude", [0.0, -1.0, float("nan")])
def test_power_of_nothing_fails(amplitude):
    with pytest.raises(MeasurementError):
        power_dbm(amplitude)
