"""Datasheet results table"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import results  # noqa: E402


def made_up_run(folder, skip=()):
    """A run folder with every line of the table: row r at corner c holds 10 r + c."""
    spec = folder / "spec"
    spec.mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for number, (_, kind, key, _, _, _) in enumerate(results.LINES):
        if key in skip:
            continue
        for index, corner in enumerate(results.CORNERS):
            value = 10 * number + index
            if kind == "row":
                rows.append(f"{key},{corner},{value},dB,configured")
            else:
                bench, figure = key.split(".", 1)
                run = spec / bench / corner
                run.mkdir(parents=True, exist_ok=True)
                name = "command.log" if bench.startswith("model") else "post.log"
                with (run / name).open("a") as handle:
                    handle.write(f"{bench}: progress line\n{figure} = {value}\n")
    rows.append("t_to_rx_mismatch,ss_cold sample 1,21.5,ns,configured")
    rows.append("t_to_rx_mismatch,ss_cold sample 2,20.5,ns,configured")
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


LIMITS = {key: "at most 1" for _, kind, key, _, _, _ in results.LINES if kind == "row"}


def line_of(text, label):
    return [line for line in text.splitlines() if line.startswith(f"| {label} |")][0]


def test_values_land_under_their_corners(tmp_path):
    print("checking corner order of a made-up run")
    text, entries = results.table(made_up_run(tmp_path), "test run", LIMITS)
    number = [key for _, _, key, _, _, _ in results.LINES].index("il_tx")
    cells = [cell.strip() for cell in line_of(text, "TX to ANT insertion loss").split("|")[5:9]]
    assert cells == [f"{10 * number + index:.2f}" for index in range(4)]
    assert "Run: test run." in text
    assert entries >= 4 * len(results.LINES)


def test_bench_figure_read_from_its_log(tmp_path):
    text, _ = results.table(made_up_run(tmp_path), "test run", LIMITS)
    number = [key for _, _, key, _, _, _ in results.LINES].index("model.comp12_db")
    cells = [cell.strip() for cell in line_of(text, "Model: compression at 12 dBm").split("|")[5:9]]
    assert cells == [f"{10 * number + index:.3f}" for index in range(4)]


def test_mismatch_samples_give_their_range_in_either_order():
    assert results.cell([21.5, 20.5], 1) == "20.5 to 21.5"
    assert results.cell([20.5, 21.5], 1) == "20.5 to 21.5"
    assert results.cell([], 1) == ""


def test_limits_from_a_configuration(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "x.a"\nmin = 20\n\n'
                      '[[spec]]\nname = "b"\nfigure = "x.b"\nmax = 10\ncorners = ["tt"]\n\n'
                      '[[spec]]\nname = "c"\nfigure = "x.c"\nmax = 1\nstretch = true\n')
    limits = results.read_limits([config])
    assert limits == {"a": "at least 20", "b": "at most 10 at tt", "c": "at most 1 (stretch)"}


def test_missing_row_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="nf_rx has no value"):
        results.table(made_up_run(tmp_path, skip=("nf_rx",)), "test run", LIMITS)


def test_missing_bench_figure_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="model.comp16_db has no value"):
        results.table(made_up_run(tmp_path, skip=("model.comp16_db",)), "test run", LIMITS)


def test_garbled_value_fails(tmp_path):
    folder = made_up_run(tmp_path)
    values = folder / "spec" / "values.csv"
    values.write_text(values.read_text().replace("nf_rx,tt,0,", "nf_rx,tt,zero,"))
    with pytest.raises(results.ResultsError, match="not a number"):
        results.table(folder, "test run", LIMITS)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(results.ResultsError, match="missing"):
        results.table(tmp_path, "test run", LIMITS)


def test_markers_must_appear_once(tmp_path):
    block = "| table |"
    text = f"head\n{results.BEGIN}\nold\n{results.END}\ntail\n"
    assert results.replace_block(text, block) == f"head\n{results.BEGIN}\n{block}\n{results.END}\ntail\n"
    with pytest.raises(results.ResultsError, match="marker"):
        results.replace_block("no markers here", block)
    with pytest.raises(results.ResultsError, match="marker"):
        results.replace_block(text + results.BEGIN, block)


def test_values_of_a_row_with_parameters_land_under_their_corner(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "antenna_hv,ff_hot phase=45,2.81,V,extracted\n"
                      "antenna_hv,ff_hot phase=0,2.83,V,extracted\n")
    assert results.read_rows(values) == {"antenna_hv": {"ff_hot": [2.81, 2.83]}}
    values.write_text("row,where,value,unit,netlist\nantenna_hv,nokit_hot phase=0,2.8,V,extracted\n")
    with pytest.raises(results.ResultsError, match="unknown corner"):
        results.read_rows(values)
