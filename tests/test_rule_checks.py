import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

CHECKER = Path(__file__).resolve().parents[1] / "layout" / "rule_checks.py"

# Written out again from the kit's layers_def.drc rather than imported, so a
# wrong number in the checker's table makes these cases fail.
LAYER = {
    "activ": (1, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "nsd_block": (7, 21),
    "psd": (14, 0),
    "nwell": (31, 0),
    "pwell_block": (46, 21),
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]


# layout helpers, all sizes in um
def write_gds(path, shapes, child_shapes=(), child_offset=(0, 0)):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for cell, cell_shapes in ((top, shapes), (None, child_shapes)):
        if not cell_shapes:
            continue
        if cell is None:
            cell = layout.create_cell("CHILD")
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(*child_offset)))
        for name, box in cell_shapes:
            cell.shapes(layout.layer(*LAYER[name])).insert(db.DBox(*box))
    path = str(path)
    layout.write(path)
    return path


def tie(left, bottom, width=1.0, height=2.0, contact=True):
    right, top = left + width, bottom + height
    shapes = [("activ", (left, bottom, right, top)),
              ("psd", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)),
              ("metal1", (left + 0.1, bottom + 0.1, right - 0.1, top - 0.1))]
    if contact:
        middle_x, middle_y = (left + right) / 2, (bottom + top) / 2
        shapes.append(("cont", (middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)))
    return shapes


def nplus(left, bottom, right, top):
    return [("activ", (left, bottom, right, top)),
            ("nsd", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1))]


def pair_of_lines(layer, width, space, run):
    # two lines whose overlap along y is exactly the run
    length = max(run, width + 1.0)
    return [(layer, (0, 0, width, length)),
            (layer, (width + space, length - run, 2 * width + space, 2 * length - run))]


def check(*args):
    result = subprocess.run([sys.executable, str(CHECKER), *map(str, args)],
                            capture_output=True, text=True, timeout=300)
    counts = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    return result, counts


# LU.b
@pytest.mark.parametrize("gap, violations", [(19.0, 0), (21.0, 1)])
def test_lu_b_distance(tmp_path, gap, violations):
    shapes = tie(0, 0) + nplus(1 + gap, 0, 1.5 + gap, 2)
    result, counts = check(write_gds(tmp_path / "lu.gds", shapes))
    assert counts["lu_b_violations"] == violations
    assert result.returncode == (1 if violations else 0)


@pytest.mark.parametrize("offset, violations", [(13.4, 0), (14.85, 1)])
def test_lu_b_distance_is_euclidean(tmp_path, offset, violations):
    # the N+ corner nearest the tie is 18.95 um or 21.0 um away on the diagonal
    shapes = tie(0, 0) + nplus(1 + offset, 2 + offset, 1.2 + offset, 2.2 + offset)
    result, counts = check(write_gds(tmp_path / "diagonal.gds", shapes))
    assert counts["lu_b_violations"] == violations


def test_lu_b_tie_in_nwell_does_not_count(tmp_path):
    shapes = tie(0, 0) + nplus(6, 0, 6.5, 2)
    assert check(write_gds(tmp_path / "open.gds", shapes))[1]["lu_b_violations"] == 0

    shapes.append(("nwell", (-1, -1, 2, 3)))
    result, counts = check(write_gds(tmp_path / "nwell.gds", shapes))
    assert counts["lu_b_violations"] == 1
    assert result.returncode == 1


def test_lu_b_tie_needs_a_contact(tmp_path):
    shapes = tie(0, 0, contact=False) + nplus(6, 0, 6.5, 2)
    result, counts = check(write_gds(tmp_path / "nocont.gds", shapes))
    assert counts["lu_b_violations"] == 1


def test_lu_b_long_nplus_fails_at_far_end(tmp_path):
    shapes = tie(0, 0) + nplus(2, 0, 26, 2)
    result, counts = check(write_gds(tmp_path / "long.gds", shapes))
    assert counts["lu_b_violations"] == 1
    assert result.returncode == 1
    x, y = map(float, re.search(r"LU\.b at \(([-\d.]+), ([-\d.]+)\)", result.stdout).groups())
    assert 23.0 < x < 24.0 and 0.9 < y < 1.1


@pytest.mark.parametrize("cover", ["nwell", "pwell_block", "nsd_block"])
def test_lu_b_checks_only_nplus_in_pwell(tmp_path, cover):
    far = nplus(40, 0, 41, 2)
    assert check(write_gds(tmp_path / "open.gds", tie(0, 0) + far))[1]["lu_b_violations"] == 1

    shapes = tie(0, 0) + far + [(cover, (38, -2, 43, 4))]
    result, counts = check(write_gds(tmp_path / "nwell.gds", shapes))
    assert counts["lu_b_violations"] == 0
    assert result.returncode == 0


@pytest.mark.parametrize("offset, violations", [(0, 0), (2, 1)])
def test_lu_b_sees_shapes_in_instances(tmp_path, offset, violations):
    # the child's N+ sits 19 um from the tie, 21 um once moved by the instance
    path = write_gds(tmp_path / "child.gds", tie(0, 0), nplus(20, 0, 20.5, 2), (offset, 0))
    assert check(path)[1]["lu_b_violations"] == violations


# wide-line spacing
SPACING_CASES = [
    ("metal1", 0.31, 0.21, 1.1, 1),
    ("metal1", 0.31, 0.22, 1.1, 0),
    ("metal1", 0.31, 0.23, 1.1, 0),
    ("metal1", 0.31, 0.21, 0.9, 0),
    ("metal1", 0.31, 0.21, 1.0, 0),
    ("metal1", 0.29, 0.21, 1.1, 0),
    ("metal1", 0.30, 0.21, 1.1, 0),
    ("metal1", 0.40, 0.23, 1.1, 0),
    ("metal2", 0.39, 0.23, 1.1, 0),
    ("metal2", 0.40, 0.23, 1.1, 1),
    ("metal2", 0.40, 0.24, 1.1, 0),
    ("metal2", 0.35, 0.21, 1.1, 0),
    ("metal3", 0.40, 0.23, 1.1, 1),
    ("metal5", 0.40, 0.23, 1.1, 1),
    ("metal1", 10.5, 0.59, 10.5, 1),
    ("metal1", 10.5, 0.61, 10.5, 0),
    ("metal1", 10.5, 0.59, 9.9, 0),
    ("metal1", 9.9, 0.59, 10.5, 0),
    ("metal4", 10.5, 0.59, 10.5, 1),
    ("topmetal2", 5.1, 4.9, 51, 1),
    ("topmetal2", 5.1, 5.1, 51, 0),
    ("topmetal2", 4.9, 4.9, 51, 0),
    ("topmetal2", 5.1, 4.9, 49, 0),
]


@pytest.mark.parametrize("layer, width, space, run, violations", SPACING_CASES)
def test_wide_space(tmp_path, layer, width, space, run, violations):
    # the tie far away gives LU.b its Activ
    shapes = tie(-100, -100) + pair_of_lines(layer, width, space, run)
    result, counts = check(write_gds(tmp_path / "lines.gds", shapes))
    assert counts["wide_space_violations"] == violations
    for metal in METALS:
        assert counts[f"wide_space_{metal}"] == (violations if metal == layer else 0)
    assert counts["lu_b_violations"] == 0
    assert result.returncode == (1 if violations else 0)


def test_wide_space_one_wide_line_is_enough(tmp_path):
    shapes = tie(-100, -100) + [("metal1", (0, 0, 0.31, 2)), ("metal1", (0.52, 0, 0.72, 2))]
    result, counts = check(write_gds(tmp_path / "mixed.gds", shapes))
    assert counts["wide_space_metal1"] == 1
    assert re.search(r"M1\.e at \(0\.415, 1\.000\) um, marker 0\.210 x 2\.000 um", result.stdout)


# bad inputs
def test_missing_file(tmp_path):
    result, counts = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert counts == {}
    assert "no such file" in result.stderr


def test_not_a_gds(tmp_path):
    path = tmp_path / "text.gds"
    path.write_text("this is not a layout\n")
    result, counts = check(path)
    assert result.returncode == 2
    assert counts == {}


@pytest.mark.parametrize("shapes, message", [
    ([("nsd", (0, 0, 5, 5))], "no Activ"),
    ([("metal1", (0, 0, 5, 5))], "no Activ"),
    ([("activ", (0, 0, 5, 5)), ("cont", (1, 1, 1.16, 1.16))], "no Metal1"),
])
def test_layout_without_needed_layers(tmp_path, shapes, message):
    result, counts = check(write_gds(tmp_path / "bare.gds", shapes))
    assert result.returncode == 2
    assert counts == {}
    assert message in result.stderr


def test_cell_must_exist_and_be_unique(tmp_path):
    path = write_gds(tmp_path / "two.gds", tie(0, 0), tie(0, 0), (50, 0))
    assert check(path, "--cell", "TOP")[0].returncode == 0
    assert check(path, "--cell", "MISSING")[0].returncode == 2

    layout = db.Layout()
    layout.read(path)
    layout.create_cell("SECOND")
    layout.write(path)
    result, counts = check(path)
    assert result.returncode == 2
    assert "--cell" in result.stderr
