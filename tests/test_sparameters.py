"""S-parameters of a matched 1 dB pad"""

import pytest

from conftest import CASES, run_ngspice
from measure import MeasurementError
from measure.ngspice import find_plot, read_raw
from measure.rf import loss_db, network_from_plot, return_loss_db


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
