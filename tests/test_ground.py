"""Common ground inductance record"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import ground  # noqa: E402
from measure.errors import MeasurementError  # noqa: E402

CORNERS = ["tt", "ss_hot"]


def made_up_values(folder, skip=None, extra=""):
    """A values.csv where loss grows 0.01 dB and isolation falls 1 dB for each 0.1 nH."""
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(CORNERS):
        for inductance in ground.INDUCTANCES:
            steps = round(inductance / 1e-10)
            if (corner, inductance) == skip:
                continue
            lines.append(f"il_tx,{corner} lground={inductance:g},{0.5 + index * 0.2 + 0.01 * steps},dB,configured")
            lines.append(f"iso_tx_rx,{corner} lground={inductance:g},{35 - index * 2 - steps},dB,configured")
    path = folder / "values.csv"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_changes_from_zero_inductance(tmp_path):
    print("ground table from a made-up run")
    lines = ground.table(ground.read_values(made_up_values(tmp_path)), CORNERS)
    assert lines[2] == "| tt | 0.0 nH | 0.500 dB | +0.000 dB | 35.000 dB | +0.000 dB |"
    # 0.3 nH at ss_hot: loss 0.73 dB (+0.03), isolation 30 dB (-3)
    assert lines[-1] == "| ss_hot | 0.3 nH | 0.730 dB | +0.030 dB | 30.000 dB | -3.000 dB |"


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        ground.read_values(tmp_path / "values.csv")


def test_missing_inductance_fails(tmp_path):
    values = ground.read_values(made_up_values(tmp_path, skip=("ss_hot", 1e-10)))
    with pytest.raises(MeasurementError, match="ss_hot with 0.1 nH"):
        ground.table(values, CORNERS)


def test_garbled_value_fails(tmp_path):
    path = made_up_values(tmp_path, extra="iso_tx_rx,tt lground=2e-10,nan-ish,dB,configured\n")
    with pytest.raises(MeasurementError, match="no number"):
        ground.read_values(path)


def test_run_without_the_sweep_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\niso_tx_rx,tt,35.0,dB,configured\n")
    with pytest.raises(MeasurementError, match="cannot read the place"):
        ground.read_values(path)
