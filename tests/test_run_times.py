"""Bench run times from run folders"""

import os

import pytest

from doc.run_times import TimesError, collect, split_name, table


def make_run(folder, start, stop):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("* deck\n")
    (folder / "post.log").write_text("x = 1\n")
    os.utime(folder / "run.sp", (start, start))
    os.utime(folder / "post.log", (stop, stop))


def test_times_per_bench_and_corner(tmp_path):
    make_run(tmp_path / "spec" / "power" / "tt", 1000, 1090)
    make_run(tmp_path / "spec" / "power" / "ss_hot", 1000, 1030)
    make_run(tmp_path / "spec" / "antenna" / "ss_cold_phase_45.0", 2000, 2060)
    make_run(tmp_path / "spec" / "antenna" / "ss_cold_phase_0.0", 2000, 2120)
    times = collect(tmp_path)
    assert times["power"]["tt"] == [("", pytest.approx(90))]
    assert times["power"]["ss_hot"] == [("", pytest.approx(30))]
    assert sorted(seconds for _, seconds in times["antenna"]["ss_cold"]) == [pytest.approx(60), pytest.approx(120)]
    text = table(times)
    assert "| power | 90 s |  | 30 s |  | 2.0 |" in text
    assert "2 runs, 60 to 120 s each" in text
    assert "| all | | | | | 5.0 |" in text


def test_corner_names_with_underscores():
    assert split_name("ss_hot") == ("ss_hot", "")
    assert split_name("ss_hot_sample_3") == ("ss_hot", "sample_3")
    with pytest.raises(TimesError):
        split_name("nokit_hot")


def test_missing_or_empty_folder_fails(tmp_path):
    with pytest.raises(TimesError):
        collect(tmp_path)
    (tmp_path / "spec" / "tx" / "tt").mkdir(parents=True)
    (tmp_path / "spec" / "tx" / "tt" / "run.sp").write_text("")
    with pytest.raises(TimesError):
        collect(tmp_path)


def test_fault_runs_follow_the_benches(tmp_path):
    make_run(tmp_path / "spec" / "model_small" / "ff_hot", 1000, 1010)
    make_run(tmp_path / "faults" / "stx_command_copy" / "run" / "spec" / "model_small" / "ff_hot", 3000, 3600)
    make_run(tmp_path / "faults" / "stx_command_copy" / "run" / "spec" / "model_small" / "tt", 3000, 3012)
    (tmp_path / "faults" / "rx2_gate_line").mkdir()
    times = collect(tmp_path)
    assert list(times) == ["model_small", "model_small, fault stx_command_copy"]
    assert times["model_small, fault stx_command_copy"]["ff_hot"] == [("", pytest.approx(600))]
    text = table(times)
    assert "| model_small, fault stx_command_copy | 12 s |  |  | 600 s | 10.2 |" in text
    assert "| all | | | | | 10.4 |" in text
