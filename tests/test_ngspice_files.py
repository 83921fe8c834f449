"""Reading ngspice output files"""

import numpy as np
import pytest

from conftest import CASES, run_ngspice
from measure import MeasurementError
from measure.ngspice import read_raw


@pytest.fixture
def raw_file(tmp_path):
    run_ngspice((CASES / "stress_chain.sp").read_text(), tmp_path)
    return tmp_path / "stress.raw"


def test_binary_and_ascii_raw_agree(tmp_path, raw_file):
    deck = (CASES / "stress_chain.sp").read_text().replace("write stress.raw", "set filetype=ascii\nwrite ascii.raw")
    run_ngspice(deck, tmp_path)
    binary = read_raw(raw_file)[0]
    text = read_raw(tmp_path / "ascii.raw")[0]
    assert binary.names() == text.names()
    assert np.allclose(binary["xdut.mid"], text["v(xdut.mid)"], atol=1e-9)
    assert np.max(np.abs(binary["in"])) == pytest.approx(2.0, abs=0.01)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_raw(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path, raw_file):
    data = raw_file.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 100])
    with pytest.raises(MeasurementError, match="truncated"):
        read_raw(cut)


def test_garbled_raw_fails(tmp_path, raw_file):
    data = raw_file.read_bytes().replace(b"No. Points:", b"No. Pints:")
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data)
    with pytest.raises(MeasurementError):
        read_raw(garbled)


def test_empty_raw_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(MeasurementError, match="empty"):
        read_raw(tmp_path / "empty.raw")
