"""Kit rule script on small layouts"""

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

ACTIV, PSD, NWELL, NBULAY = (1, 0), (14, 0), (31, 0), (32, 0)
METAL1, METAL2, METAL3, TOPMETAL2 = (8, 0), (10, 0), (30, 0), (134, 0)

# An N+ area with a tie 1 um away and a Metal1 square, far from every test shape.
BASE = [(ACTIV, (-100, -100, -99, -99)), (ACTIV, (-98, -100, -97, -99)), (PSD, (-98, -100, -97, -99)),
        (METAL1, (-100, -90, -99, -89))]


def write_gds(folder, shapes, base=True):
    """GDS of one top cell holding boxes given as (layer, (left, bottom, right, top)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("rules_test")
    for layer, box in (BASE if base else []) + shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = Path(folder) / "rules_test.gds"
    layout.write(str(path))
    return path


def run(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                            timeout=300)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def latchup_distance(output, words=r"N\+ outside every well to a substrate tie"):
    match = re.search(rf"LU\.b largest distance from {words} = (\S+) um", output)
    assert match, output
    return float(match.group(1))


def spacing(output, rule):
    match = re.search(rf"{re.escape(rule)} (.*), at least \S+ um: (\d+) violations", output)
    assert match, output
    smallest = re.search(r"smallest space (\S+) um", match.group(1))
    return (float(smallest.group(1)) if smallest else None), int(match.group(2))


def tie_layout(folder, offset, extra=()):
    """N+ 1 um square at the origin, tie whose near edge is offset um from the N+ far edge."""
    return write_gds(folder, [(ACTIV, (0, 0, 1, 1)), (ACTIV, (offset, 0, offset + 1, 1)),
                              (PSD, (offset, 0, offset + 1, 1)), (METAL1, (0, 5, 1, 6)), *extra], base=False)


def wide_pair(folder, layer, width, run, space, run_other=None):
    """A line width wide and run long, with a 0.5 um wide neighbour space away over run_other."""
    run_other = run if run_other is None else run_other
    return write_gds(folder, [(layer, (0, 0, width, run)),
                              (layer, (width + space, 0, width + space + 0.5, run_other))])


def test_tie_just_inside(tmp_path):
    code, output = run(tie_layout(tmp_path, 19.9))
    assert code == 0
    assert abs(latchup_distance(output) - 19.9) < 0.005


def test_tie_just_outside(tmp_path):
    code, output = run(tie_layout(tmp_path, 20.1))
    assert code == 1
    assert abs(latchup_distance(output) - 20.1) < 0.005


def test_diagonal_tie_counts_euclidean(tmp_path):
    # corners 14.5 um apart in x and y are 20.5 um apart, which square sizing would pass
    path = write_gds(tmp_path, [(ACTIV, (0, 0, 1, 1)), (ACTIV, (14.5, 14.5, 15.5, 15.5)),
                                (PSD, (14.5, 14.5, 15.5, 15.5)), (METAL1, (0, 5, 1, 6))], base=False)
    code, output = run(path)
    assert code == 1
    assert abs(latchup_distance(output) - 14.5 * 2 ** 0.5) < 0.005


def test_tie_in_nwell_or_isolated_well_does_not_count(tmp_path):
    for layer in (NWELL, NBULAY):
        folder = tmp_path / f"layer{layer[0]}"
        folder.mkdir()
        code, output = run(tie_layout(folder, 5, [(layer, (4, -1, 7, 2))]))
        assert code == 1
        assert "over" in output


def test_isolated_well_tie_limit(tmp_path):
    for offset, expected in ((19.9, 0), (20.1, 1)):
        folder = tmp_path / f"offset{offset}"
        folder.mkdir()
        code, output = run(tie_layout(folder, offset, [(NBULAY, (-1, -1, offset + 2, 2))]))
        assert code == expected
        assert abs(latchup_distance(output, r"N\+ in an isolated well to a tie of that well") - offset) < 0.005


def test_tie_in_another_isolated_well_does_not_count(tmp_path):
    code, output = run(tie_layout(tmp_path, 5, [(NBULAY, (-1, -1, 2, 2)), (NBULAY, (4, -1, 7, 2))]))
    assert code == 1
    assert "tie of that well = over" in output


def test_metal1_spacing_limit(tmp_path):
    for space, expected_code, expected_count in ((0.21, 1, 1), (0.23, 0, 0)):
        folder = tmp_path / f"space{space}"
        folder.mkdir()
        code, output = run(wide_pair(folder, METAL1, 0.5, 2, space))
        smallest, count = spacing(output, "M1.e")
        assert (code, count) == (expected_code, expected_count)
        assert abs(smallest - space) < 1e-6


def test_metal1_short_run_does_not_apply(tmp_path):
    code, output = run(wide_pair(tmp_path, METAL1, 0.5, 2, 0.21, run_other=0.9))
    smallest, count = spacing(output, "M1.e")
    assert code == 0 and count == 0 and smallest is None


def test_metal1_narrow_line_does_not_apply(tmp_path):
    path = write_gds(tmp_path, [(METAL1, (0, 0, 0.29, 2)), (METAL1, (0.5, 0, 0.79, 2))])
    code, output = run(path)
    smallest, count = spacing(output, "M1.e")
    assert code == 0 and count == 0 and smallest is None


def test_metal2_spacing_limit(tmp_path):
    for space, expected_code, expected_count in ((0.23, 1, 1), (0.25, 0, 0)):
        folder = tmp_path / f"space{space}"
        folder.mkdir()
        code, output = run(wide_pair(folder, METAL2, 0.5, 2, space))
        smallest, count = spacing(output, "M2.e")
        assert (code, count) == (expected_code, expected_count)
        assert abs(smallest - space) < 1e-6


def test_metal3_very_wide_spacing_limit(tmp_path):
    for space, expected_code, expected_count in ((0.59, 1, 1), (0.61, 0, 0)):
        folder = tmp_path / f"space{space}"
        folder.mkdir()
        code, output = run(wide_pair(folder, METAL3, 11, 12, space))
        smallest, count = spacing(output, "M3.f")
        assert (code, count) == (expected_code, expected_count)
        assert abs(smallest - space) < 1e-6


def test_topmetal2_spacing_limit(tmp_path):
    for space, expected_code, expected_count in ((4.99, 1, 1), (5.01, 0, 0)):
        folder = tmp_path / f"space{space}"
        folder.mkdir()
        code, output = run(wide_pair(folder, TOPMETAL2, 6, 60, space))
        smallest, count = spacing(output, "TM2.bR")
        assert (code, count) == (expected_code, expected_count)
        assert abs(smallest - space) < 1e-6


def test_topmetal2_short_run_does_not_apply(tmp_path):
    code, output = run(wide_pair(tmp_path, TOPMETAL2, 6, 60, 4.99, run_other=49))
    smallest, count = spacing(output, "TM2.bR")
    assert code == 0 and count == 0 and smallest is None


def test_missing_gds_fails(tmp_path):
    code, output = run(tmp_path / "absent.gds")
    assert code != 0 and "no such GDS file" in output


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x07" + b"not a stream" * 20)
    code, output = run(path)
    assert code != 0 and "unreadable" in output


def test_missing_layer_fails(tmp_path):
    path = write_gds(tmp_path, [(ACTIV, (0, 0, 1, 1)), (METAL1, (0, 5, 1, 6))], base=False)
    code, output = run(path)
    assert code != 0 and "no shapes on pSD" in output


def test_one_bad_file_fails_the_run(tmp_path):
    good = tie_layout(tmp_path, 5)
    code, _ = run(good)
    assert code == 0
    code, _ = run(good, tmp_path / "absent.gds")
    assert code != 0
