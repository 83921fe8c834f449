"""Noise figure of a matched 1 dB pad"""

import pytest

from conftest import CASES, run_ngspice
from measure import MeasurementError
from measure.ngspice import find_plot, read_raw
from measure.noise import noise_figure_db, rx_noise_figure

PAD = (CASES / "nf_pad.sp").read_text()


def pad_noise_figure(folder, temperature, deck=PAD):
    deck = deck.replace(".temp 16.85", f".temp {temperature}")
    run_ngspice(deck, folder)
    plot = find_plot(read_raw(folder / "noise.raw"), "noise spectral density")
    return rx_noise_figure(plot, 2.4e9)


@pytest.mark.parametrize("temperature, expected", [(16.85, 1.00), (105, 1.26)])
def test_pad_reads_its_known_figure(tmp_path, temperature, expected):
    # F = 1 + (L - 1) T / 290 for a matched pad of loss L at T
    loss = 10 ** 0.1
    exact = 10 * __import__("math").log10(1 + (loss - 1) * (temperature + 273.15) / 290)
    assert exact == pytest.approx(expected, abs=0.005)
    assert pad_noise_figure(tmp_path, temperature) == pytest.approx(expected, abs=0.01)


def test_noisy_load_fails(tmp_path):
    deck = PAD.replace("noisy=0", "")
    assert deck != PAD
    with pytest.raises(MeasurementError, match="noiseless"):
        pad_noise_figure(tmp_path, 16.85, deck)


def test_source_at_circuit_temperature_fails(tmp_path):
    deck = PAD.replace("temp=-10.15", "")
    with pytest.raises(MeasurementError, match="290"):
        pad_noise_figure(tmp_path, 105, deck)


def test_missing_noise_output_fails(tmp_path):
    deck = PAD.replace("write noise.raw", "")
    with pytest.raises(MeasurementError, match="missing"):
        pad_noise_figure(tmp_path, 16.85, deck)


def test_noise_without_contributions_fails(tmp_path):
    deck = PAD.replace("2.5e9 1\n", "2.5e9\n")
    assert deck != PAD
    with pytest.raises(MeasurementError, match="contribution"):
        pad_noise_figure(tmp_path, 16.85, deck)


def test_noise_figure_formula():
    # 4 k T0 R of a 50 ohm source alone is 0 dB; twice that power is 3.01 dB
    density = (4 * 1.380649e-23 * 290 * 50) ** 0.5
    assert noise_figure_db(density, 50) == pytest.approx(0.0, abs=1e-9)
    assert noise_figure_db(density * 2**0.5, 50) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(MeasurementError):
        noise_figure_db(0.0, 50)
