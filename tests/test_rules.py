import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0),
         "TopMetal2": (134, 0)}


def draw(path, boxes, tops=1):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("CASE")
    for k in range(1, tops):
        layout.create_cell("EXTRA%d" % k).shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
    for (number, datatype), (x1, y1, x2, y2) in boxes:
        cell.shapes(layout.layer(number, datatype)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def tie(contact=True):
    boxes = [(ACTIV, (0, 0, 1, 1)), (PSD, (-0.1, -0.1, 1.1, 1.1))]
    if contact:
        boxes.append((CONT, (0.42, 0.42, 0.58, 0.58)))
    return boxes


def nplus(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1))]


# LU.b
# A 1 um N+ square whose far edge lies 19.9 or 20.1 um from a contacted p+ tie.

@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_tie_straight(tmp_path, far, expected):
    path = draw(tmp_path / "tie.gds", tie() + nplus(far, 0))
    assert rules.check(str(path))["LU.b"] == expected


@pytest.mark.parametrize("far, expected", [(19.9, 0), (20.1, 1)])
def test_tie_diagonal(tmp_path, far, expected):
    # a square reach would pass 20.1 um on the diagonal
    step = far / 2 ** 0.5
    path = draw(tmp_path / "tie.gds", tie() + nplus(1 + step - 1, 1 + step - 1))
    assert rules.check(str(path))["LU.b"] == expected


def test_tie_without_contact(tmp_path):
    path = draw(tmp_path / "tie.gds", tie(contact=False) + nplus(3, 0))
    assert rules.check(str(path))["LU.b"] == 1


def test_nplus_in_nwell(tmp_path):
    path = draw(tmp_path / "tie.gds", tie() + nplus(40, 0) + [(NWELL, (39, -1, 42, 2))])
    assert rules.check(str(path))["LU.b"] == 0


def test_far_area_among_near_ones(tmp_path):
    path = draw(tmp_path / "tie.gds", tie() + nplus(5, 0) + nplus(30, 0) + nplus(10, 0))
    assert rules.check(str(path))["LU.b"] == 1


# WIDE LINES: layer, wide width, narrow width, space, run limit, rule

CASES = [
    ("Metal1", 0.3, 0.16, 0.22, 1.0, "M1.e"),
    ("Metal2", 0.39, 0.2, 0.24, 1.0, "M2.e"),
    ("Metal5", 0.39, 0.2, 0.24, 1.0, "M5.e"),
    ("Metal3", 10.0, 0.2, 0.6, 10.0, "M3.f"),
    ("TopMetal2", 5.0, 2.0, 5.0, 50.0, "TM2.wide"),
]


def pair(layer, wide, narrow, space, run, wide_below=True):
    length = run + 4
    spec = METAL[layer]
    if wide_below:
        return [(spec, (0, 0, length, wide)), (spec, (2, wide + space, 2 + run, wide + space + narrow))]
    return [(spec, (2, 0, 2 + run, narrow)), (spec, (0, narrow + space, length, narrow + space + wide))]


@pytest.mark.parametrize("layer, width, narrow, space, run, rule", CASES)
@pytest.mark.parametrize("wide_below", [True, False])
def test_wide_line_space(tmp_path, layer, width, narrow, space, run, rule, wide_below):
    def count(wide, gap, length):
        path = draw(tmp_path / "wide.gds", pair(layer, wide, narrow, gap, length, wide_below))
        return rules.check(str(path))[rule]

    assert count(width + 0.01, space - 0.01, run + 0.1) == 1
    assert count(width + 0.01, space, run + 0.1) == 0
    assert count(width, space - 0.01, run + 0.1) == 0
    assert count(width + 0.01, space - 0.01, run - 0.1) == 0


@pytest.mark.parametrize("overlap, expected", [(0.9, 0), (1.1, 1)])
def test_run_is_the_overlap(tmp_path, overlap, expected):
    spec = METAL["Metal2"]
    boxes = [(spec, (0, 0, 5, 0.5)), (spec, (5 - overlap, 0.73, 10, 0.93))]
    path = draw(tmp_path / "wide.gds", boxes)
    assert rules.check(str(path))["M2.e"] == expected


def test_only_its_own_layer(tmp_path):
    boxes = pair("Metal2", 0.4, 0.2, 0.23, 1.1)
    path = draw(tmp_path / "wide.gds", boxes)
    counts = rules.check(str(path))
    assert counts["M2.e"] == 1
    assert sum(counts.values()) == 1


# FILES

def run_script(*paths):
    return subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=60)


def test_clean_file_passes(tmp_path):
    path = draw(tmp_path / "clean.gds", tie() + nplus(5, 0))
    assert run_script(path).returncode == 0


def test_violation_fails(tmp_path):
    path = draw(tmp_path / "far.gds", tie() + nplus(25, 0))
    result = run_script(path)
    assert result.returncode == 1
    assert "LU.b      1" in result.stdout


def test_missing_file_fails(tmp_path):
    assert run_script(tmp_path / "absent.gds").returncode != 0


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert run_script(path).returncode != 0


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "two.gds", tie(), tops=2)
    assert run_script(path).returncode != 0


def test_no_file_fails():
    assert run_script().returncode != 0
