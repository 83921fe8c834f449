"""Sweep records: the 1 dB point and the figures of a run"""

import pytest

from sweeps.sweeps import failure_of, figures_of, p1db, state_folders, worst_devices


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


def test_worst_devices_take_the_last_lines(tmp_path):
    # a state's lines come first, the whole run's last
    (tmp_path / "post.log").write_text("state tx:\nworst lv: xdut.xa vds 1.2 V\nworst hv: xdut.xb vgs 2.1 V\n"
                                       "whole run:\nworst lv: xdut.xc vgd 1.4 V\nworst hv: xdut.xd vds 2.7 V\n")
    assert worst_devices(tmp_path) == {"lv": "xc vgd", "hv": "xd vds"}


def test_worst_devices_of_a_failed_run(tmp_path):
    assert worst_devices(tmp_path) == {}


def test_state_folders_by_settings(tmp_path):
    runs = tmp_path / "spec" / "states"
    for name in ("ss_cold_temp_-40.0_vdd_1.08_vddh_3.63", "tt_temp_27.0_vdd_1.32_vddh_2.97", "spec.md"):
        (runs / name).mkdir(parents=True)
    folders = state_folders(tmp_path)
    assert set(folders) == {("ss_cold", -40.0, 1.08, 3.63), ("tt", 27.0, 1.32, 2.97)}
    assert folders[("ss_cold", -40.0, 1.08, 3.63)].name.startswith("ss_cold_")


def test_state_folder_without_a_setting_fails(tmp_path):
    (tmp_path / "spec" / "states" / "ff_hot_temp_-40.0_vdd_1.32").mkdir(parents=True)
    with pytest.raises(SystemExit):
        state_folders(tmp_path)
