"""Sweep records: the 1 dB point and the figures of a run"""

import pytest

from sweeps.sweeps import figures_of, failure_of, p1db


def test_p1db_between_levels():
    # 0.6 dB at 16 dBm and 1.4 dB at 17 dBm put 1 dB at 16.5 dBm
    assert p1db([(15, 0.3), (16, 0.6), (17, 1.4)]) == pytest.approx(16.5)
    assert p1db([(12, 0.1), (13, 1.0)]) == pytest.approx(13.0)


def test_p1db_not_reached():
    assert p1db([(12, 0.1), (13, 0.4)]) is None
    assert p1db([]) is None


def test_figures_of_a_run(tmp_path):
    (tmp_path / "post.log").write_text("worst lv: x 1.2 V\ncomp18_db = 0.63\nvpeak_lv_v = 1.55\n")
    assert figures_of(tmp_path) == {"comp18_db": 0.63, "vpeak_lv_v": 1.55}


def test_failed_run_gives_no_figures(tmp_path):
    assert figures_of(tmp_path) is None
    (tmp_path / "post.log").write_text("error: no waveform for net tx\n")
    assert figures_of(tmp_path) is None
    (tmp_path / "run.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n")
    assert failure_of(tmp_path) == "error: no waveform for net tx"


def test_garbled_figure_fails(tmp_path):
    (tmp_path / "post.log").write_text("comp_db = 0.3x\n")
    with pytest.raises(ValueError):
        figures_of(tmp_path)
