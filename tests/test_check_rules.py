import math
import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "check_rules.py"

ACTIV, CONT, NSD, PSD, NWELL = (1, 0), (6, 0), (7, 0), (14, 0), (31, 0)
GATPOLY, TOPMETAL1 = (5, 0), (126, 0)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0), "metal5": (67, 0),
          "topmetal2": (134, 0)}


def write(folder, shapes, cell="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    path = folder / f"{cell}.gds"
    layout.write(str(path))
    return path


def run(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def figures(path, cell="case"):
    result = run(path, cell)
    assert result.returncode == 0, result.stderr
    found = {}
    for text in result.stdout.splitlines():
        name, value = text.split(" = ")
        found[name] = float(value)
    return found


def tie(x, y, contacted=True):
    shapes = [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 1.1))]
    if contacted:
        shapes.append((CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)))
    return shapes


def nplus(x1, y1, x2, y2):
    return [(ACTIV, (x1, y1, x2, y2)), (NSD, (x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1))]


def line(layer, x1, y1, x2, y2):
    return [(METALS[layer], (x1, y1, x2, y2))]


def beside(layer, width, space, run_length, neighbour=0.2):
    """A wide line from x = 0 and a neighbour at the given space, side by side over run_length."""
    return line(layer, 0, 0, width, run_length) + line(layer, width + space, 0, width + space + neighbour, run_length)


# LU.b

@pytest.mark.parametrize("reach, violations", [(19.9, 0), (20.1, 1)])
def test_nplus_end_against_the_limit(tmp_path, reach, violations):
    found = figures(write(tmp_path, tie(0, 0) + nplus(5, 0, 1 + reach, 1)))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(reach, abs=0.005)
    assert found["lu_b_ties"] == 1


@pytest.mark.parametrize("offset, violations", [(14.0, 0), (14.2, 1)])
def test_distance_is_euclidean(tmp_path, offset, violations):
    corner = 1 + offset
    found = figures(write(tmp_path, tie(0, 0) + nplus(corner - 0.5, corner - 0.5, corner, corner)))
    assert found["lu_b_violations"] == violations
    assert found["lu_b_worst_um"] == pytest.approx(offset * math.sqrt(2), abs=0.01)


def test_nplus_inside_nwell_is_not_judged(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 20.9, 1) + nplus(30, 0, 41, 1) + [(NWELL, (29, -1, 42, 2))]
    found = figures(write(tmp_path, shapes))
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == pytest.approx(19.9, abs=0.005)


def test_uncontacted_or_well_pplus_is_no_tie(tmp_path):
    shapes = tie(0, 0) + nplus(5, 0, 31, 1) + tie(32, 0, contacted=False) + tie(32, 3) + [(NWELL, (31.5, 2.5, 33.5, 4.5))]
    found = figures(write(tmp_path, shapes))
    assert found["lu_b_ties"] == 1
    assert found["lu_b_violations"] == 1
    assert found["lu_b_worst_um"] == pytest.approx(30.0, abs=0.005)


def test_no_nplus_gives_zero(tmp_path):
    found = figures(write(tmp_path, tie(0, 0) + line("metal1", 0, 0, 1, 1)))
    assert found["lu_b_violations"] == 0
    assert found["lu_b_worst_um"] == 0


def test_nplus_without_any_tie(tmp_path):
    found = figures(write(tmp_path, nplus(0, 0, 2, 1) + nplus(10, 0, 12, 1)))
    assert found["lu_b_ties"] == 0
    assert found["lu_b_violations"] == 2
    assert found["lu_b_worst_um"] == math.inf


@pytest.mark.parametrize("order", [(25.0, 30.0), (30.0, 25.0)])
def test_worst_of_two_unequal_violations(tmp_path, order):
    shapes = []
    for row, reach in enumerate(order):
        y = 200 * row
        shapes += tie(0, y) + nplus(5, y, 1 + reach, y + 1)
    found = figures(write(tmp_path, shapes))
    assert found["lu_b_violations"] == 2
    assert found["lu_b_worst_um"] == pytest.approx(30.0, abs=0.005)


# wide-metal spacing

@pytest.mark.parametrize("space, violations", [(0.25, 0), (0.23, 1)])
def test_metal2_beside_a_wide_line(tmp_path, space, violations):
    found = figures(write(tmp_path, beside("metal2", 0.5, space, 2.0)))
    assert found["wide_space_metal2"] == violations
    assert found["wide_space_violations"] == violations


def test_narrow_pair_is_not_flagged(tmp_path):
    found = figures(write(tmp_path, beside("metal2", 0.2, 0.21, 10.0) + beside("metal1", 0.2, 0.21, 10.0)))
    assert found["wide_space_violations"] == 0


@pytest.mark.parametrize("width, violations", [(0.38, 0), (0.40, 1)])
def test_metal2_width_threshold(tmp_path, width, violations):
    found = figures(write(tmp_path, beside("metal2", width, 0.22, 2.0)))
    assert found["wide_space_metal2"] == violations


@pytest.mark.parametrize("run_length, violations", [(0.9, 0), (1.0, 0), (1.1, 1)])
def test_metal2_run_threshold(tmp_path, run_length, violations):
    shapes = line("metal2", 0, 0, 0.5, 5) + line("metal2", 0.73, 0, 0.93, run_length)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_metal2"] == violations


@pytest.mark.parametrize("space, violations", [(0.23, 0), (0.21, 1)])
def test_metal1_has_its_own_space(tmp_path, space, violations):
    found = figures(write(tmp_path, beside("metal1", 0.35, space, 2.0)))
    assert found["wide_space_metal1"] == violations
    assert found["wide_space_violations"] == violations


def test_metal1_width_is_not_metal2_width(tmp_path):
    shapes = beside("metal1", 0.35, 0.21, 2.0) + beside("metal2", 0.35, 0.21, 2.0)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_metal1"] == 1
    assert found["wide_space_metal2"] == 0


@pytest.mark.parametrize("layer", ["metal1", "metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("space, violations", [(0.61, 0), (0.59, 1)])
def test_ten_micron_lines(tmp_path, layer, space, violations):
    found = figures(write(tmp_path, beside(layer, 12.0, space, 12.0, neighbour=1.0)))
    for name in ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal2"]:
        assert found[f"wide_space_{name}"] == (violations if name == layer else 0)


@pytest.mark.parametrize("layer", ["metal1", "metal2", "metal3", "metal4", "metal5"])
@pytest.mark.parametrize("width, run_length", [(9.5, 12.0), (12.0, 9.0)])
def test_ten_micron_rule_needs_width_and_run(tmp_path, layer, width, run_length):
    shapes = line(layer, 0, 0, width, 30.0) + line(layer, width + 0.59, 0, width + 1.59, run_length)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_violations"] == 0


def test_one_gap_counts_once(tmp_path):
    found = figures(write(tmp_path, beside("metal4", 12.0, 0.21, 12.0, neighbour=1.0)))
    assert found["wide_space_metal4"] == 1


@pytest.mark.parametrize("space, violations", [(0.25, 0), (0.23, 1)])
def test_two_wide_lines_facing(tmp_path, space, violations):
    found = figures(write(tmp_path, beside("metal2", 0.5, space, 2.0, neighbour=0.5)))
    assert found["wide_space_metal2"] == violations


def test_line_behind_a_neighbour_counts_once(tmp_path):
    shapes = beside("metal1", 12.0, 0.21, 12.0, neighbour=0.16) + line("metal1", 12.55, 0, 12.75, 12.0)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_metal1"] == 1


def test_both_sides_count(tmp_path):
    shapes = beside("metal2", 0.5, 0.23, 2.0) + line("metal2", -0.42, 0, -0.22, 2.0)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_metal2"] == 2


@pytest.mark.parametrize("space, violations", [(5.1, 0), (4.9, 1)])
def test_topmetal2(tmp_path, space, violations):
    found = figures(write(tmp_path, beside("topmetal2", 6.0, space, 60.0, neighbour=2.0)))
    assert found["wide_space_topmetal2"] == violations
    assert found["wide_space_violations"] == violations


@pytest.mark.parametrize("width, run_length", [(4.8, 60.0), (6.0, 45.0)])
def test_topmetal2_needs_width_and_run(tmp_path, width, run_length):
    shapes = line("topmetal2", 0, 0, width, 100.0) + line("topmetal2", width + 4.9, 0, width + 6.9, run_length)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_violations"] == 0


def test_topmetal1_is_not_judged(tmp_path):
    shapes = [(TOPMETAL1, (0, 0, 6, 60)), (TOPMETAL1, (10.9, 0, 12.9, 60))] + line("metal1", 0, 0, 1, 1)
    found = figures(write(tmp_path, shapes))
    assert found["wide_space_violations"] == 0


# inputs that must fail

def test_missing_file(tmp_path):
    result = run(tmp_path / "absent.gds", "case")
    assert result.returncode != 0
    assert "no such file" in result.stderr


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    result = run(path, "case")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_truncated_file(tmp_path):
    path = write(tmp_path, beside("metal2", 0.5, 0.23, 2.0) * 20)
    path.write_bytes(path.read_bytes()[:300])
    result = run(path, "case")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_cell(tmp_path):
    result = run(write(tmp_path, beside("metal2", 0.5, 0.23, 2.0)), "ldo_absent")
    assert result.returncode != 0
    assert "ldo_absent" in result.stderr


def test_cell_without_judged_layers(tmp_path):
    result = run(write(tmp_path, [(GATPOLY, (0, 0, 1, 1)), (TOPMETAL1, (0, 0, 5, 5))]), "case")
    assert result.returncode != 0
    assert "no Activ" in result.stderr


def test_wrong_arguments():
    result = run("only_one")
    assert result.returncode != 0
    assert "usage" in result.stderr
