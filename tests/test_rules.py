import os
import random
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from layout import rules
from layout.rules import LayoutError

# SG13G2 GDS numbers, typed in here so that a wrong number in the script shows
GDS_LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "IND": (27, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

NPLUS = "N+"
TIE = "tie"
ROOT = Path(__file__).resolve().parents[1]


# DRAWING
def draw(path, boxes, cell="top", children=()):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    place(layout, top, boxes)
    for name, child_boxes, offsets in children:
        child = layout.create_cell(name)
        place(layout, child, child_boxes)
        for dx, dy in offsets:
            top.insert(db.CellInstArray(child.cell_index(), db.Trans(db.Point(round(dx * 1000), round(dy * 1000)))))
    layout.write(str(path))
    return path


def place(layout, cell, boxes):
    for name, x1, y1, x2, y2 in boxes:
        box = db.DBox(x1, y1, x2, y2)
        if name == NPLUS:
            layers = ["Activ"]
        elif name == TIE:
            layers = ["Activ", "pSD"]
        else:
            layers = [name]
        for layer in layers:
            cell.shapes(layout.layer(*GDS_LAYERS[layer])).insert(box)


def result(results, rule):
    return next(item for item in results if item.rule == rule)


def failing(results):
    return sorted(item.rule for item in results if not item.passed)


def pair(layer, width, space, run, wide_first=True):
    # wide line at the origin, narrow neighbour above it
    wide = (layer, 0.0, 0.0, run, width)
    neighbour = (layer, 0.0, width + space, run, width + space + 0.2)
    return [wide, neighbour] if wide_first else [neighbour, wide]


# METAL1 WIDE-LINE SPACING
def test_metal1_space_below_limit_fails(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.21, 1.1)))
    assert failing(results) == ["M1.e"]
    found = result(results, "M1.e")
    assert found.worst == pytest.approx(0.21, abs=1e-6)
    assert len(found.violations) == 1
    violation = found.violations[0]
    assert (violation.layer, violation.value) == ("Metal1", pytest.approx(0.21, abs=1e-6))
    assert violation.x == pytest.approx(0.55, abs=1e-6)
    assert violation.y == pytest.approx(0.415, abs=1e-6)


def test_metal1_space_at_limit_passes(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.22, 1.1)))
    assert failing(results) == []
    assert result(results, "M1.e").worst == pytest.approx(0.22, abs=1e-6)


def test_metal1_narrow_line_is_not_wide(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", pair("Metal1", 0.29, 0.21, 1.1)))
    assert failing(results) == []
    assert result(results, "M1.e").worst is None


def test_metal1_short_run_passes(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.21, 0.9)))
    assert failing(results) == []


def test_metal1_takes_its_own_width_and_space(tmp_path):
    # 0.35 um is wide on Metal1 only, and 0.23 um is legal on Metal1 only
    assert failing(rules.check(draw(tmp_path / "a.gds", pair("Metal1", 0.35, 0.21, 1.1)))) == ["M1.e"]
    assert failing(rules.check(draw(tmp_path / "b.gds", pair("Metal1", 0.40, 0.23, 1.1)))) == []
    assert failing(rules.check(draw(tmp_path / "c.gds", pair("Metal2", 0.35, 0.23, 1.1)))) == []


def test_notch_of_one_shape(tmp_path):
    boxes = [("Metal1", 0.0, 0.0, 0.31, 3.0), ("Metal1", 0.52, 0.0, 0.72, 3.0), ("Metal1", 0.0, -0.5, 0.72, 0.0)]
    found = result(rules.check(draw(tmp_path / "a.gds", boxes)), "M1.e")
    assert found.worst == pytest.approx(0.21, abs=1e-6)
    assert len(found.violations) == 1


def test_shapes_in_subcells_are_checked(tmp_path):
    child = pair("Metal1", 0.31, 0.21, 1.1)
    path = draw(tmp_path / "a.gds", [], children=[("line_pair", child, [(0, 0), (20, 0)])])
    found = result(rules.check(path), "M1.e")
    assert sorted(round(item.x, 3) for item in found.violations) == [0.55, 20.55]


# METAL2 TO METAL5 WIDE-LINE SPACING
@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_space(tmp_path, number):
    layer = f"Metal{number}"
    results = rules.check(draw(tmp_path / "a.gds", pair(layer, 0.40, 0.23, 1.1)))
    assert failing(results) == [f"M{number}.e"]
    assert [item.layer for item in result(results, f"M{number}.e").violations] == [layer]
    assert result(results, f"M{number}.e").worst == pytest.approx(0.23, abs=1e-6)

    results = rules.check(draw(tmp_path / "b.gds", pair(layer, 0.40, 0.24, 1.1)))
    assert failing(results) == []
    assert result(results, f"M{number}.e").worst == pytest.approx(0.24, abs=1e-6)


@pytest.mark.parametrize("number", [2, 3, 4, 5])
def test_upper_metal_narrow_line_is_not_wide(tmp_path, number):
    assert failing(rules.check(draw(tmp_path / "a.gds", pair(f"Metal{number}", 0.38, 0.23, 1.1)))) == []


# SPACING BESIDE LINES WIDER THAN 10 UM
@pytest.mark.parametrize("number", [1, 2, 3, 4, 5])
def test_very_wide_line_space(tmp_path, number):
    layer = f"Metal{number}"
    name = f"M{number}.f"
    results = rules.check(draw(tmp_path / "a.gds", pair(layer, 10.5, 0.59, 10.5)))
    assert failing(results) == [name]
    assert result(results, name).worst == pytest.approx(0.59, abs=1e-6)
    assert [item.layer for item in result(results, name).violations] == [layer]

    results = rules.check(draw(tmp_path / "b.gds", pair(layer, 10.5, 0.60, 10.5)))
    assert failing(results) == []
    assert result(results, name).worst == pytest.approx(0.60, abs=1e-6)


@pytest.mark.parametrize("width, run", [(9.9, 10.5), (10.5, 9.9)])
def test_very_wide_rule_needs_both_width_and_run(tmp_path, width, run):
    assert failing(rules.check(draw(tmp_path / "a.gds", pair("Metal3", width, 0.59, run)))) == []


# TOPMETAL2 WIDE-LINE SPACING
def test_topmetal2_space(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", pair("TopMetal2", 5.1, 4.9, 51.0)))
    assert failing(results) == ["TM2.bR"]
    assert result(results, "TM2.bR").worst == pytest.approx(4.9, abs=1e-6)
    assert [item.layer for item in result(results, "TM2.bR").violations] == ["TopMetal2"]

    results = rules.check(draw(tmp_path / "b.gds", pair("TopMetal2", 5.1, 5.0, 51.0)))
    assert failing(results) == []
    assert result(results, "TM2.bR").worst == pytest.approx(5.0, abs=1e-6)


@pytest.mark.parametrize("width, run", [(5.1, 49.0), (4.9, 51.0)])
def test_topmetal2_short_run_or_narrow_line_passes(tmp_path, width, run):
    assert failing(rules.check(draw(tmp_path / "a.gds", pair("TopMetal2", width, 4.9, run)))) == []


def test_topmetal2_inductor_is_not_a_wide_line(tmp_path):
    boxes = pair("TopMetal2", 5.1, 4.9, 51.0) + [("IND", -1.0, -1.0, 52.0, 6.0)]
    assert failing(rules.check(draw(tmp_path / "a.gds", boxes))) == []


# WORST OF SEVERAL SPACES, BOTH ORDERS
@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_space_in_both_orders(tmp_path, worse_first):
    below_gap, above_gap = (0.20, 0.22) if worse_first else (0.22, 0.20)
    below = ("Metal2", 0.0, -below_gap - 0.2, 2.0, -below_gap)
    wide = ("Metal2", 0.0, 0.0, 2.0, 0.40)
    above = ("Metal2", 0.0, 0.40 + above_gap, 2.0, 0.60 + above_gap)
    found = result(rules.check(draw(tmp_path / "a.gds", [below, wide, above])), "M2.e")
    assert found.worst == pytest.approx(0.20, abs=1e-6)
    assert sorted(round(item.value, 3) for item in found.violations) == [0.20, 0.22]


@pytest.mark.parametrize("wide_on_left", [True, False])
def test_wide_line_on_either_side(tmp_path, wide_on_left):
    wide = ("Metal1", 0.0, 0.0, 0.31, 1.1)
    narrow = ("Metal1", 0.52, 0.0, 0.72, 1.1) if wide_on_left else ("Metal1", -0.41, 0.0, -0.21, 1.1)
    found = result(rules.check(draw(tmp_path / "a.gds", [wide, narrow] if wide_on_left else [narrow, wide])), "M1.e")
    assert found.worst == pytest.approx(0.21, abs=1e-6)
    assert len(found.violations) == 1


# LATCH-UP, DISTANCE TO A SUBSTRATE TIE
def tie_and_nplus(reach):
    # N+ whose far edge lies reach um from the edge of the tie
    return [(TIE, 0.0, 0.0, 1.0, 5.0), (NPLUS, 1.5, 0.0, 1.0 + reach, 5.0)]


def test_nplus_within_reach_passes(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", tie_and_nplus(19.0)))
    assert failing(results) == []
    assert result(results, "LU.b").worst == pytest.approx(19.0, abs=0.003)


def test_nplus_out_of_reach_fails(tmp_path):
    results = rules.check(draw(tmp_path / "a.gds", tie_and_nplus(21.0)))
    assert failing(results) == ["LU.b"]
    found = result(results, "LU.b")
    assert found.worst == pytest.approx(21.0, abs=0.003)
    assert len(found.violations) == 1
    violation = found.violations[0]
    assert (violation.layer, violation.value) == ("Activ", pytest.approx(21.0, abs=0.003))
    assert violation.x == pytest.approx(22.0, abs=0.01)


def test_distance_is_euclidean(tmp_path):
    # far corner 14.1 and 14.2 um from the tie corner along each axis
    near = [(TIE, 0.0, 0.0, 1.0, 1.0), (NPLUS, 1.5, 1.5, 15.1, 15.1)]
    far = [(TIE, 0.0, 0.0, 1.0, 1.0), (NPLUS, 1.5, 1.5, 15.2, 15.2)]
    assert result(rules.check(draw(tmp_path / "a.gds", near)), "LU.b").worst == pytest.approx(14.1 * 2**0.5, abs=0.003)
    found = result(rules.check(draw(tmp_path / "b.gds", far)), "LU.b")
    assert not found.passed
    assert found.worst == pytest.approx(14.2 * 2**0.5, abs=0.003)


@pytest.mark.parametrize("half_opening, passes", [(19.9, True), (21.0, False)])
def test_guard_ring_centre(tmp_path, half_opening, passes):
    ring = [(TIE, -30.0, -30.0, 30.0, -half_opening), (TIE, -30.0, half_opening, 30.0, 30.0)]
    ring += [(TIE, -30.0, -30.0, -half_opening, 30.0), (TIE, half_opening, -30.0, 30.0, 30.0)]
    found = result(rules.check(draw(tmp_path / "a.gds", ring + [(NPLUS, -2.0, -1.0, 2.0, 1.0)])), "LU.b")
    assert found.passed is passes
    assert found.worst == pytest.approx(half_opening, abs=0.003)


def test_nplus_in_nwell_is_ignored(tmp_path):
    boxes = tie_and_nplus(19.0) + [(NPLUS, 40.0, 0.0, 45.0, 5.0), ("NWell", 39.0, -1.0, 46.0, 6.0)]
    results = rules.check(draw(tmp_path / "a.gds", boxes))
    assert failing(results) == []
    assert result(results, "LU.b").worst == pytest.approx(19.0, abs=0.003)


@pytest.mark.parametrize("layer", ["PWell.block", "nSD.block"])
def test_blocked_activ_far_from_ties_is_ignored(tmp_path, layer):
    far = [(NPLUS, 40.0, 0.0, 45.0, 5.0)]
    assert failing(rules.check(draw(tmp_path / "a.gds", tie_and_nplus(19.0) + far))) == ["LU.b"]
    blocked = far + [(layer, 39.0, -1.0, 46.0, 6.0)]
    assert failing(rules.check(draw(tmp_path / "b.gds", tie_and_nplus(19.0) + blocked))) == []


def test_tie_in_nwell_is_no_substrate_tie(tmp_path):
    boxes = tie_and_nplus(19.0) + [("NWell", -1.0, -1.0, 1.2, 6.0)]
    found = result(rules.check(draw(tmp_path / "a.gds", boxes)), "LU.b")
    assert not found.passed
    assert found.note == "no substrate tie"


@pytest.mark.parametrize("worse_first", [True, False])
def test_worst_tie_distance_in_both_orders(tmp_path, worse_first):
    left = (NPLUS, -21.5 if worse_first else -21.0, 0.0, -1.0, 5.0)
    right = (NPLUS, 2.0, 0.0, 21.0 if worse_first else 21.5, 5.0)
    found = result(rules.check(draw(tmp_path / "a.gds", [left, (TIE, -0.5, 0.0, 0.5, 5.0), right])), "LU.b")
    assert found.worst == pytest.approx(21.0, abs=0.003)
    assert sorted(round(item.value, 1) for item in found.violations) == [20.5, 21.0]


@pytest.mark.parametrize("reach, passes", [(19.9, True), (20.1, False)])
def test_dropped_tie_row(tmp_path, reach, passes):
    # tie rows between N+ rows, with the middle tie row left out
    height = reach - 0.5
    pitch = height + 2.0
    boxes = []
    for row in range(4):
        base = row * pitch
        if row != 2:
            boxes.append((TIE, 0.0, base, 40.0, base + 1.0))
        boxes.append((NPLUS, 0.0, base + 1.5, 40.0, base + 1.5 + height))
    boxes.append((TIE, 0.0, 4 * pitch, 40.0, 4 * pitch + 1.0))
    found = result(rules.check(draw(tmp_path / "a.gds", boxes)), "LU.b")
    assert found.passed is passes
    assert found.worst == pytest.approx(reach, abs=0.003)
    if not passes:
        assert len(found.violations) == 2


def test_no_tie_at_all_fails(tmp_path):
    found = result(rules.check(draw(tmp_path / "a.gds", [(NPLUS, 0.0, 0.0, 2.0, 2.0)])), "LU.b")
    assert not found.passed
    assert [item.value for item in found.violations] == [None]


def test_active_without_nplus_fails(tmp_path):
    boxes = [(TIE, 0.0, 0.0, 2.0, 2.0), ("pSD", -1.0, -1.0, 10.0, 10.0), ("Activ", 4.0, 0.0, 6.0, 2.0)]
    found = result(rules.check(draw(tmp_path / "a.gds", boxes)), "LU.b")
    assert found.unmeasurable and not found.passed


# COMMAND LINE
def test_command_line_pass_and_fail(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.22, 1.1)))]) == 0
    assert rules.main([str(draw(tmp_path / "b.gds", pair("Metal1", 0.31, 0.21, 1.1)))]) == 1
    lines = capsys.readouterr().out.splitlines()
    rule_line = next(line for line in reversed(lines) if line.startswith("M1.e "))
    assert "worst 0.210 um" in rule_line and "limit min 0.220 um" in rule_line and "FAIL" in rule_line
    assert any(line.split()[:2] == ["Metal1", "M1.e"] and line.endswith("0.210 um") for line in lines)


def test_missing_file_fails(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_random_bytes_fail(tmp_path, capsys):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    assert rules.main([str(path)]) == 2
    assert "not a GDS file" in capsys.readouterr().err


def test_truncated_gds_fails(tmp_path, capsys):
    whole = draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.21, 1.1)).read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    assert rules.main([str(path)]) == 2
    assert "unreadable GDS" in capsys.readouterr().err


def test_empty_layout_fails(tmp_path, capsys):
    assert rules.main([str(draw(tmp_path / "a.gds", []))]) == 2
    assert "has no shapes" in capsys.readouterr().err

    layout = db.Layout()
    layout.write(str(tmp_path / "b.gds"))
    assert rules.main([str(tmp_path / "b.gds")]) == 2
    assert "no cell" in capsys.readouterr().err


def test_wrong_cell_name_fails(tmp_path, capsys):
    path = draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.22, 1.1))
    assert rules.main([str(path), "--cell", "nokit_core"]) == 2
    assert "no cell named nokit_core" in capsys.readouterr().err
    assert rules.main([str(path), "--cell", "top"]) == 0


def test_named_subcell_is_checked_alone(tmp_path):
    path = draw(tmp_path / "a.gds", pair("Metal1", 0.31, 0.22, 1.1), children=[("bad", pair("Metal1", 0.31, 0.21, 1.1), [(50, 0)])])
    assert failing(rules.check(path, "bad")) == ["M1.e"]
    assert failing(rules.check(path, "top")) == ["M1.e"]
    assert failing(rules.check(draw(tmp_path / "b.gds", pair("Metal1", 0.31, 0.22, 1.1)), "top")) == []


def test_several_top_cells_need_a_name(tmp_path, capsys):
    layout = db.Layout()
    layout.dbu = 0.001
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(*GDS_LAYERS["Metal1"])).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "a.gds"))
    assert rules.main([str(tmp_path / "a.gds")]) == 2
    assert "2 top cells" in capsys.readouterr().err


def test_layout_error_is_raised_for_check(tmp_path):
    with pytest.raises(LayoutError):
        rules.check(str(tmp_path / "absent.gds"))


# PLANTED CASES ON THE DRAWN CELLS
# Each new cell is drawn by its own script, then its substrate tie row is taken out of a copy: LVS sees
# a ptap1 as a wire, so only the rule script can tell that the NMOS of the cell are left untied.
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    python = os.environ.get("PYTHON_EXE", "")
    if not python:
        pytest.fail("PYTHON_EXE is not set, so the layout scripts can't run")
    folder = tmp_path_factory.mktemp("drawn")
    paths = {}
    for cell in ("mahlok_bias", "mahlok_trimdac"):
        path = folder / f"{cell}.gds"
        subprocess.run([python, str(ROOT / "layout" / f"{cell}.py"), str(path)], check=True, cwd=ROOT)
        paths[cell] = path
    return paths


def without_ties(source, target):
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    activ, psd, nwell = (layout.layer(*GDS_LAYERS[name]) for name in ("Activ", "pSD", "NWell"))
    ties = (db.Region(top.shapes(activ)) & db.Region(top.shapes(psd))) - db.Region(top.shapes(nwell))
    removed = 0
    for shape in list(top.shapes(activ).each()):
        if db.Region(shape.polygon).interacting(ties).count():
            top.shapes(activ).erase(shape)
            removed += 1
    layout.write(str(target))
    return removed


@pytest.mark.parametrize("cell", ["mahlok_bias", "mahlok_trimdac"])
def test_drawn_cell_passes(drawn, cell):
    assert failing(rules.check(drawn[cell])) == []


@pytest.mark.parametrize("cell", ["mahlok_bias", "mahlok_trimdac"])
def test_drawn_cell_without_its_tie_row_fails(drawn, tmp_path, cell):
    assert without_ties(drawn[cell], tmp_path / "untied.gds") >= 1
    found = result(rules.check(tmp_path / "untied.gds"), "LU.b")
    assert not found.passed
    assert found.note == "no substrate tie"
