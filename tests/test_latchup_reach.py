# Runs scripts/latchup_reach.py on the text layouts of tests/cases/latchup, written to GDS here.

import math
from pathlib import Path

import numpy as np
import pytest

from layout_case import write_case
from script_module import UNREADABLE, load_script, run_unreadable, runners, verdicts, write_cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "latchup_reach.py"
CASES = ROOT / "tests" / "cases" / "latchup"
BUILT = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return write_cases(CASES, tmp_path_factory.mktemp("latchup_gds"))


@pytest.fixture(scope="module")
def module():
    return load_script(SCRIPT)


run, run_cells = runners(SCRIPT)


assert_pass, assert_fail = verdicts("latchup_reach")


# Limit

def test_centre_line_at_19995_nm_passes(gds):
    code, output = run_cells(gds, "strips_19995")
    assert_pass(code, output)
    assert ("PASS strips_19995: worst N+ point 19.995 um from a substrate tie, at (0, 19.995) um, limit 20 um"
            in output), output


def test_centre_line_at_20005_nm_fails(gds):
    code, output = run_cells(gds, "strips_20005")
    assert_fail(code, output)
    assert ("FAIL strips_20005: worst N+ point 20.005 um from a substrate tie, at (0, 20.005) um, "
            "over the limit of 20 um") in output, output


# The worst line, y = 20 um, is not a point of the halving of the N+ box from 1 um to 38.995 um,
# so the bounds close around the limit from both sides and the cell can never pass.
def test_worst_point_at_the_limit_off_the_grid_fails_as_undecided(gds):
    code, output = run_cells(gds, "strips_20000")
    assert_fail(code, output)
    assert ("FAIL strips_20000: undecided, the worst N+ point lies 19.9998 to 20.0002 um from a substrate tie, "
            "the farthest found at (0, 20) um, limit 20 um") in output, output


# Worst points inside the N+

def test_row_inside_a_ring_is_worst_on_its_centre_line(gds):
    code, output = run_cells(gds, "ring_row")
    assert_pass(code, output)
    # The hole runs 5 um beyond the row on every side, so its centre line, y = 5 um, is
    # 10 um from the bottom and top of the hole from x = 5 um to x = 195 um.
    assert "PASS ring_row: worst N+ point 10.000 um from a substrate tie, at (100, 5) um, limit 20 um" \
        in output, output


def test_centre_between_four_tie_corners_is_found(gds):
    code, output = run_cells(gds, "four_ties")
    assert_pass(code, output)
    # The inner tie corners stand 0.5 um off the N+ corners of 17 um by 23 um, so the centre
    # is 9 um across and 12 um up from each, and 9 ** 2 + 12 ** 2 = 15 ** 2.
    assert math.hypot(0.5 + 17 / 2, 0.5 + 23 / 2) == 15
    assert "PASS four_ties: worst N+ point 15.000 um from a substrate tie, at (8.5, 11.5) um, limit 20 um" \
        in output, output


def test_far_corner_matches_a_hand_calculation(gds):
    code, output = run_cells(gds, "corner_tie")
    assert_pass(code, output)
    # The tie's corner is at the origin and the far N+ corner at (9, 12) um.
    assert math.hypot(9, 12) == 15
    assert "PASS corner_tie: worst N+ point 15.000 um from a substrate tie, at (9, 12) um, limit 20 um" \
        in output, output


# Worst and nearest, each way round

@pytest.mark.parametrize("cells", [("strips_19995", "strips_20005"), ("strips_20005", "strips_19995")])
def test_one_failing_cell_fails_the_run_in_either_order(gds, cells):
    code, output = run_cells(gds, *cells)
    assert_fail(code, output)
    assert "PASS strips_19995: worst N+ point 19.995 um from a substrate tie" in output, output
    assert "FAIL strips_20005: worst N+ point 20.005 um from a substrate tie" in output, output
    names = [line.split()[1].rstrip(":") for line in output.splitlines()[:-1]]
    assert names == list(cells), output


# With the near tie 5 um off one side of 1 um of N+ and the far one 8 um off the other, the
# worst point is the far side of the N+, 6 um from the near tie and 9 um from the far one.
@pytest.mark.parametrize("cell, x", [("near_tie_left", "1"), ("near_tie_right", "0")])
def test_nearer_of_two_ties_counts(gds, cell, x):
    code, output = run_cells(gds, cell)
    assert_pass(code, output)
    assert f"PASS {cell}: worst N+ point 6.000 um from a substrate tie, at ({x}, " in output, output


def test_tie_placed_from_its_own_cell_counts(gds):
    code, output = run_cells(gds, "placed_tie")
    assert_pass(code, output)
    assert "PASS placed_tie: worst N+ point 4.000 um from a substrate tie, at (0, 0) um, limit 20 um" in output, output


# N+ area and ties

@pytest.mark.parametrize("cell", ["no_activ", "well_only"])
def test_cell_without_n_plus_outside_a_well_passes(gds, cell):
    code, output = run_cells(gds, cell)
    assert_pass(code, output)
    assert f"PASS {cell}: no N+ area outside an NWell" in output, output


@pytest.mark.parametrize("cell", ["no_tie", "gated_p_plus", "well_p_plus"])
def test_n_plus_without_a_substrate_tie_fails(gds, cell):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert f"FAIL {cell}: 5 um2 of N+ area outside an NWell and no substrate tie" in output, output


def write_inline(folder, text):
    case = folder / "inline.txt"
    case.write_text(text)
    return write_case(case, folder)


def test_empty_cell_fails(tmp_path):
    write_inline(tmp_path, "cell blank\n")
    code, output = run_cells(tmp_path, "blank")
    assert_fail(code, output)
    assert f"FAIL blank: cell blank in {tmp_path}/blank.gds draws nothing" in output, output


def test_slanted_n_plus_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slanted")
    cell.shapes(layout.layer(1, 0)).insert(db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(0, 2000)]))
    cell.shapes(layout.layer(1, 0)).insert(db.Box(3000, 0, 4000, 1000))
    cell.shapes(layout.layer(14, 0)).insert(db.Box(2850, -150, 4150, 1150))
    layout.write(str(tmp_path / "slanted.gds"))
    code, output = run_cells(tmp_path, "slanted")
    assert_fail(code, output)
    assert "FAIL slanted: the N+ area has a slanted edge near" in output, output


def test_box_cap_fails_the_cell_as_undecided(gds, module, capsys, monkeypatch):
    # The four ties settle after 7 boxes without the cap, well inside the limit.
    monkeypatch.setattr(module, "MAX_BOXES", 4)
    assert not module.check_cell("four_ties", str(gds / "four_ties.gds"))
    assert "FAIL four_ties: undecided after 3 boxes, the worst N+ point lies " in capsys.readouterr().out


# Unreadable input

@pytest.mark.parametrize("kind", UNREADABLE)
def test_unreadable_gds_fails(kind, gds, tmp_path):
    code, output, line = run_unreadable(kind, run, gds, tmp_path, "corner_tie", seed=17)
    assert_fail(code, output)
    assert line in output, output


# Command line and config

def test_config_names_the_cells(gds, tmp_path):
    config = tmp_path / "primitives.toml"
    config.write_text(f'[library]\ncells = ["corner_tie", "no_activ"]\nlayout = "{gds}/{{cell}}.gds"\n')
    code, output = run("--config", config)
    assert_pass(code, output)
    assert "PASS corner_tie: worst N+ point 15.000 um" in output, output
    assert "PASS no_activ: no N+ area outside an NWell" in output, output


def test_missing_config_fails(tmp_path):
    code, output = run("--config", tmp_path / "absent.toml")
    assert_fail(code, output)
    assert f"FAIL cannot read {tmp_path}/absent.toml" in output, output


@pytest.mark.parametrize("text", ["[library\n", '[library]\nlayout = "{cell}.gds"\n'])
def test_garbled_config_fails(tmp_path, text):
    config = tmp_path / "primitives.toml"
    config.write_text(text)
    code, output = run("--config", config)
    assert_fail(code, output)
    assert f"FAIL {config}" in output or f"FAIL cannot parse {config}" in output, output


@pytest.mark.parametrize("arguments", [[], ["--layout", "{cell}.gds"], ["--config", "a.toml", "corner_tie"]])
def test_usage_errors_exit_with_2(arguments):
    code, output = run(*arguments)
    assert code == 2, output


# The bound and the search

# Two vertical tie edges at x = -1 and x = 11 beside a box from x = 0 to 10. Each edge is
# 11 away from the box's far corners, so the bound is 11, while the true worst is 6 at x = 5.
WALLS = np.array([(-1, -100, -1, 100), (11, -100, 11, 100)], dtype=float)


def test_box_bound_is_the_least_corner_peak(module):
    assert module.box_upper_bound((0, 0, 10, 1), WALLS) == 11
    # One edge from (0, 0) to (0, 4) beside a box from x = 3 to 6 and y = 0 to 8: the far
    # corner (6, 8) is 4 up from the edge's end and 6 across, so sqrt(52).
    edge = np.array([(0, 0, 0, 4)], dtype=float)
    assert module.box_upper_bound((3, 0, 6, 8), edge) == pytest.approx(math.sqrt(52), abs=1e-12)


@pytest.mark.parametrize("edges", [WALLS, WALLS[::-1]])
def test_search_finds_the_middle_between_two_walls(module, edges):
    reach = module.farthest_point([(0, 0, 10, 1)], edges)
    assert reach.settled
    assert reach.lower == 6 and reach.upper <= 6.5
    assert reach.point[0] == 5


def test_search_keeps_the_worse_of_two_boxes_in_either_order(module):
    near, far = (0, 0, 2, 1), (8, 0, 10, 1)
    edge = np.array([(-1, -100, -1, 100)], dtype=float)
    for boxes in ([near, far], [far, near]):
        reach = module.farthest_point(boxes, edge)
        assert (reach.lower, reach.point[0]) == (11, 10)


# Walls at x = -10 and x = 1013 put the worst line at x = 501.5, off the halving grid of the box.
def test_search_cap_leaves_it_unsettled(module):
    walls = np.array([(-10, 0, -10, 1000), (1013, 0, 1013, 1000)], dtype=float)
    reach = module.farthest_point([(0, 0, 1000, 1000)], walls)
    assert reach.settled and reach.boxes > 8
    assert reach.lower <= 511.5 <= reach.upper <= reach.lower + 0.5
    reach = module.farthest_point([(0, 0, 1000, 1000)], walls, max_boxes=8)
    assert not reach.settled
    assert reach.lower <= 511.5 <= reach.upper


def test_figures_are_rounded_half_down_to_the_nm(module):
    assert module.figure(19995.5) == "19.995"
    assert module.figure(19995.6) == "19.996"
    assert module.figure(20000.2, 4) == "20.0002"
    assert module.microns(12500) == "12.5"
    assert module.microns(0) == "0"


def test_case_files_match_their_generator():
    generator = load_script(CASES / "make_cases.py")
    committed = sorted(path.stem for path in CASES.glob("*.txt"))
    assert committed == sorted(generator.NAMES)
    for name in generator.NAMES:
        assert (CASES / f"{name}.txt").read_text() == generator.case_text(name), name


# The built cells

def hole_height(cell_name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(BUILT / f"{cell_name}.gds"))
    cell = layout.cell(cell_name)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    assert len(rings) == 1, f"{cell_name} has {len(rings)} Activ rings"
    return db.Polygon(list(rings[0].each_point_hole(0))).bbox().height()


def test_built_cells_pass():
    cell = "ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1"
    assert (BUILT / f"{cell}.gds").is_file(), f"{BUILT} is missing; make views builds it"
    code, output = run("--config", ROOT / "signoff" / "primitives.toml", cwd=ROOT)
    assert_pass(code, output)
    # The 1000 um row lies in a ring whose hole is 12.08 um high, so its worst line is half
    # that from the ring along most of its length.
    assert hole_height(cell) == 12080
    assert f"PASS {cell}: worst N+ point 6.040 um from a substrate tie, at (" in output, output
