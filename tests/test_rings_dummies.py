# Runs scripts/rings_dummies.py on the text layouts of tests/cases/rings, written to GDS here.

from pathlib import Path

import pytest

from layout_case import CaseError, read_case, write_case
from ring_mutations import MutationError, mutate, read_cases
from script_module import UNREADABLE, load_script, run_unreadable, runners, verdicts, write_cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "rings_dummies.py"
CASES = ROOT / "tests" / "cases" / "rings"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return write_cases(CASES, tmp_path_factory.mktemp("rings_gds"))


run, run_cells = runners(SCRIPT)


assert_pass, assert_fail = verdicts("rings_dummies")


# Closed and open rings

def test_matched_row_in_closed_ring_passes(gds):
    code, output = run_cells(gds, "nmos_matched")
    assert_pass(code, output)
    assert "nmos_matched ring 1: substrate, closed," in output, output
    assert "dummy at both ends" in output, output
    assert ("PASS nmos_matched: 1 ring closed and contacted on every side, 10 NMOS and 0 PMOS channels inside, "
            "dummies at the device pitch beside every end device of 1 matched row") in output, output


def test_ring_contacts_and_gate_area_match_a_hand_count(gds):
    code, output = run_cells(gds, "nmos_matched")
    assert_pass(code, output)
    # The ring is 18.18 um by 7 um outside and 0.5 um wide. The bottom and top sides take
    # (18180 - 2 * 170 - 160) // 400 + 1 = 45 contacts each, the sides between them
    # (6000 - 2 * 120 - 160) // 400 + 1 = 15 each, so 2 * 45 + 2 * 15 = 120 contacts.
    assert ("nmos_matched ring 1: substrate, closed, 120 contacts (bottom 45, top 45, left 15, right 15), "
            "holds 10 NMOS channels") in output, output
    # Eight gates of 1 um by 2 um give 16 um2, the two dummies of the same size 4 um2. The
    # fingers repeat at 1 um of gate plus 0.38 um of sd column.
    assert ("nmos_matched row 1: 10 fingers, device pitch 1.38 um, gates on 2 nets, dummy at both ends, "
            "gate area 16 um2 and 4 um2 of dummies") in output, output


def test_ring_with_gap_fails(gds):
    code, output = run_cells(gds, "nmos_ring_gap")
    assert_fail(code, output)
    assert "nmos_ring_gap ring 1: substrate, open on Activ" in output, output
    # The 5 nm cut sits halfway up the right side, between two of its contacts.
    assert ("FAIL nmos_ring_gap ring 1: Activ is not closed, a gap of 0.005 um crosses its right side "
            "at y = 1.2 to 1.205 um") in output, output
    assert "FAIL nmos_ring_gap: 10 NMOS channels lie outside a closed substrate ring" in output, output


def test_gap_in_ring_metal_only_fails(gds):
    code, output = run_cells(gds, "nmos_metal_gap")
    assert_fail(code, output)
    assert "nmos_metal_gap ring 1: substrate, closed, 120 contacts" in output, output
    assert "FAIL nmos_metal_gap ring 1: its Metal1 does not close around its channels" in output, output


def test_ring_without_contacts_fails_on_every_side(gds):
    code, output = run_cells(gds, "nmos_no_contact")
    assert_fail(code, output)
    assert "nmos_no_contact ring 1: substrate, closed, 0 contacts (bottom 0, top 0, left 0, right 0)" in output, output
    for side in ("bottom", "top", "left", "right"):
        assert f"FAIL nmos_no_contact ring 1: its {side} side has no contact" in output, output


# The right side's contacts stand 2.16 um and 2.165 um apart, so 160 nm contacts leave runs
# of 2 um, the limit, and of 2.005 um.
def test_contact_run_at_the_limit_passes(gds):
    code, output = run_cells(gds, "nmos_contact_run_2000")
    assert_pass(code, output)
    assert "nmos_contact_run_2000 ring 1: substrate, closed, 108 contacts (bottom 45, top 45, left 15, right 3)" \
        in output, output


def test_contact_run_past_the_limit_fails(gds):
    code, output = run_cells(gds, "nmos_contact_run_2005")
    assert_fail(code, output)
    assert "FAIL nmos_contact_run_2005 ring 1: its right side has no contact for 2.005 um, at y = -1.72 to 0.285 um" \
        in output, output


def test_ring_broken_into_two_sides_fails(gds):
    code, output = run_cells(gds, "nmos_ring_halves")
    assert_fail(code, output)
    assert "FAIL nmos_ring_halves ring 1: Activ is not closed, its left side is missing" in output, output
    assert "FAIL nmos_ring_halves ring 1: Activ is not closed, its right side is missing" in output, output


# The ring kind follows the larger part of its Activ, so these two fail on the smaller part,
# one each way round.
def test_substrate_ring_without_psd_on_one_side_fails(gds):
    code, output = run_cells(gds, "nmos_ring_psd_top_missing")
    assert_fail(code, output)
    assert "nmos_ring_psd_top_missing ring 1: substrate, closed" in output, output
    assert "FAIL nmos_ring_psd_top_missing ring 1: its top side lacks pSD at x = -2 to 16.18 um" in output, output


def test_well_ring_with_psd_on_one_side_fails(gds):
    code, output = run_cells(gds, "pmos_ring_psd_top")
    assert_fail(code, output)
    assert "pmos_ring_psd_top ring 1: n-well, closed" in output, output
    assert "FAIL pmos_ring_psd_top ring 1: its top side has pSD at x = -2 to 16.18 um" in output, output


def test_ring_around_one_device_is_judged(gds):
    code, output = run_cells(gds, "nmos_single_ring")
    assert_pass(code, output)
    assert "PASS nmos_single_ring: 1 ring closed and contacted on every side, 4 NMOS and 0 PMOS channels inside" \
        in output, output


def test_open_ring_around_one_device_fails(gds):
    code, output = run_cells(gds, "nmos_single_ring_gap")
    assert_fail(code, output)
    assert "FAIL nmos_single_ring_gap ring 1: Activ is not closed, a gap of 0.005 um crosses its right side" \
        in output, output
    assert "FAIL nmos_single_ring_gap: 4 NMOS channels lie outside a closed substrate ring" in output, output


# Rings with two holes

def test_two_rows_with_a_shared_side_pass(gds):
    code, output = run_cells(gds, "nmos_two_rows")
    assert_pass(code, output)
    # Each hole is 6 um high. The bottom, top and shared sides run the 18.18 um outer width
    # with 45 contacts each, but the first and last contact of the shared side sit in the left
    # and right sides, which then hold 15 + 1 + 15 = 31 each.
    assert ("nmos_two_rows ring 1: substrate, closed, 195 contacts (bottom 45, top 45, left 31, right 31, shared 43), "
            "holds 20 NMOS channels") in output, output
    assert "dummies at the device pitch beside every end device of 2 matched rows" in output, output


def test_upright_shared_side_is_judged(gds):
    code, output = run_cells(gds, "nmos_two_rows_turned")
    assert_pass(code, output)
    assert ("nmos_two_rows_turned ring 1: substrate, closed, 195 contacts (bottom 33, top 33, left 43, right 43, "
            "shared 43), holds 20 NMOS channels") in output, output


@pytest.mark.parametrize("cell", ["nmos_two_rows_one_hole", "nmos_two_rows_one_hole_turned"])
def test_two_matched_rows_in_one_hole_fail(gds, cell):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert f"FAIL {cell} ring 1: Activ is not closed, its shared side between rows 1 and 2 is missing" \
        in output, output
    assert "outside a closed" not in output, output


def test_two_plain_devices_in_one_hole_pass(gds):
    code, output = run_cells(gds, "nmos_two_devices_one_hole")
    assert_pass(code, output)


def test_gap_in_shared_side_fails(gds):
    code, output = run_cells(gds, "nmos_two_rows_shared_gap")
    assert_fail(code, output)
    # The 1 um cut is centred on the outer width, -2 to 16.18 um.
    assert ("FAIL nmos_two_rows_shared_gap ring 1: Activ is not closed, a gap of 1 um crosses its shared side "
            "between rows 1 and 2 at x = 6.59 to 7.59 um") in output, output


def test_metal_gap_in_shared_side_fails(gds):
    code, output = run_cells(gds, "nmos_two_rows_shared_metal_gap")
    assert_fail(code, output)
    assert "nmos_two_rows_shared_metal_gap ring 1: substrate, closed" in output, output
    assert ("FAIL nmos_two_rows_shared_metal_gap ring 1: its shared side between rows 1 and 2 has a gap of 0.005 um "
            "in its Metal1 at x = 7.085 to 7.09 um") in output, output


def test_shared_side_without_psd_fails(gds):
    code, output = run_cells(gds, "nmos_two_rows_shared_no_psd")
    assert_fail(code, output)
    assert "FAIL nmos_two_rows_shared_no_psd ring 1: its shared side between rows 1 and 2 lacks pSD at x = -1.5 to " \
        "15.68 um" in output, output


def test_shared_side_contact_run_at_the_limit_passes(gds):
    code, output = run_cells(gds, "nmos_two_rows_shared_run_2000")
    assert_pass(code, output)


def test_shared_side_contact_run_past_the_limit_fails(gds):
    code, output = run_cells(gds, "nmos_two_rows_shared_run_2005")
    assert_fail(code, output)
    assert ("FAIL nmos_two_rows_shared_run_2005 ring 1: its shared side between rows 1 and 2 has no contact for "
            "2.005 um, at x = 0.495 to 2.5 um") in output, output


def fake_row(box, matched=True):
    row = type("FakeRow", (), {})()
    row.box = box
    row.matched = matched
    return row


@pytest.mark.parametrize("reverse", [False, True])
def test_shared_side_names_the_rows_nearest_it(reverse):
    import klayout.db as db

    module = load_script(SCRIPT)
    low, high = db.Box(0, 0, 10000, 10000), db.Box(0, 10500, 10000, 20500)
    rows = [fake_row(db.Box(1000, 1000, 9000, 3000)), fake_row(db.Box(1000, 5000, 9000, 9000)),
            fake_row(db.Box(1000, 11000, 9000, 13000)), fake_row(db.Box(1000, 16000, 9000, 19000))]
    if reverse:
        rows.reverse()
    first, second = module.shared_side_rows(rows, low, high, "x")
    assert (rows[first - 1].box.top, rows[second - 1].box.bottom) == (9000, 11000)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_every_gap_of_a_broken_shared_side_is_named(order):
    import klayout.db as db

    module = load_script(SCRIPT)
    stubs = [db.Box(0, 10000, 3000, 10500), db.Box(4000, 10000, 6000, 10500), db.Box(8000, 10000, 10000, 10500)]
    ring = type("FakeRing", (), {})()
    ring.activ = db.Region([stubs[index] for index in order])
    ring.holes = [db.Polygon(db.Box(0, 0, 10000, 20500))]
    rows = [fake_row(db.Box(1000, 1000, 9000, 9000)), fake_row(db.Box(1000, 11000, 9000, 19000))]
    assert module.shared_side_gaps(ring, rows) == [
        "a gap of 1 um crosses its shared side between rows 1 and 2 at x = 3 to 4 um",
        "a gap of 2 um crosses its shared side between rows 1 and 2 at x = 6 to 8 um"]


def test_unmatched_row_needs_no_shared_side():
    import klayout.db as db

    module = load_script(SCRIPT)
    ring = type("FakeRing", (), {})()
    ring.activ = db.Region()
    ring.holes = [db.Polygon(db.Box(0, 0, 10000, 20500))]
    for matched in [(True, False), (False, True)]:
        rows = [fake_row(db.Box(1000, 1000, 9000, 9000), matched[0]),
                fake_row(db.Box(1000, 11000, 9000, 19000), matched[1])]
        assert module.shared_side_gaps(ring, rows) == []


def test_row_placed_from_its_own_cell_passes(gds):
    code, output = run_cells(gds, "nmos_placed")
    assert_pass(code, output)
    assert "nmos_placed ring 1: substrate, closed, 120 contacts (bottom 45, top 45, left 15, right 15), " \
        "holds 10 NMOS channels" in output, output
    assert "nmos_placed row 1: 10 fingers, device pitch 1.38 um, gates on 2 nets, dummy at both ends" in output, output


# End dummies

@pytest.mark.parametrize("cell, end, finger", [("nmos_no_right_dummy", "right", 8), ("nmos_no_left_dummy", "left", 0)])
def test_missing_end_dummy_fails(gds, cell, end, finger):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert f"dummy at its {'left' if end == 'right' else 'right'} end only" in output, output
    assert f"FAIL {cell} row 1: no dummy {end} of finger {finger}, the {end} end device" in output, output
    assert f"{cell} ring 1: substrate, closed" in output, output
    assert "outside a closed" not in output, output


def test_dummy_one_grid_step_off_the_pitch_fails(gds):
    code, output = run_cells(gds, "nmos_dummy_off_pitch")
    assert_fail(code, output)
    assert ("FAIL nmos_dummy_off_pitch row 1: no dummy at the device pitch of 1.38 um right of finger 8, "
            "the right end device, whose next finger out (9) is 1.385 um away") in output, output
    assert "left of finger" not in output, output


def test_dummy_shorted_to_its_own_diffusions_passes(gds):
    code, output = run_cells(gds, "nmos_source_dummy")
    assert_pass(code, output)
    assert ("nmos_source_dummy row 1: 10 fingers, device pitch 1.38 um, gates on 2 nets, dummy at both ends, "
            "gate area 16 um2 and 4 um2 of dummies") in output, output


# A gate tied to one of its own diffusions alone is a diode, as in a mirror's reference
# device, so only the shorted finger counts as a dummy.
def test_diode_connected_end_finger_is_no_dummy(gds):
    code, output = run_cells(gds, "nmos_diode_end")
    assert code == 1, output
    assert "nmos_diode_end row 1: 10 fingers, device pitch 1.38 um, gates on 3 nets, dummy at its left end only" \
        in output, output
    assert "FAIL nmos_diode_end row 1: no dummy right of finger 9, the right end device" in output, output


# The diffusion nets of each device finger of one gate net, as the row gives them to several_devices

@pytest.mark.parametrize("terminals, several", [
    ([{"S", "N1"}, {"N1", "S"}, {"S", "N0"}, {"N0", "S"}], True),
    ([{"S", "N0"}, {"N0", "S"}, {"S", "N0"}, {"N0", "S"}], False),
    ([{"N0", "IN"}, {"IN", "N0"}, {"N1", "OUT1"}, {"OUT1", "N1"}], True),
    ([{"N1", "OUT1"}, {"OUT1", "N1"}, {"N0", "IN"}, {"IN", "N0"}], True),
    ([{"a", "b"}, {"b", "c"}, {"c", "d"}, {"d", "e"}], False),
    ([{"S", "D"}], False),
    ([set(), {"S", "D"}], False),
    ([], False),
])
def test_several_devices_on_one_gate(terminals, several):
    module = load_script(SCRIPT)
    assert module.several_devices(terminals) is several


def test_single_device_is_not_judged(gds):
    code, output = run_cells(gds, "nmos_single")
    assert_pass(code, output)
    assert "nmos_single row 1: 4 fingers, device pitch 1.38 um, gates on 1 net, no dummy at either end" in output, output
    assert "nmos_single: no guard ring and no matched row, not judged" in output, output


def test_channel_under_stray_psd_fails(gds):
    code, output = run_cells(gds, "nmos_unknown")
    assert_fail(code, output)
    assert "FAIL nmos_unknown: 3 channels are neither NMOS nor PMOS (unknown device)" in output, output


def test_row_turned_upwards_has_its_left_end_at_the_bottom(gds):
    code, output = run_cells(gds, "nmos_turned")
    assert_fail(code, output)
    assert "nmos_turned ring 1: substrate, closed" in output, output
    assert "FAIL nmos_turned row 1: no dummy below finger 0, the bottom end device" in output, output
    assert "nmos_turned row 1: 9 fingers, device pitch 1.38 um, gates on 2 nets, dummy at its top end only" \
        in output, output
    assert "above finger" not in output, output


def write_inline(folder, text):
    case = folder / "inline.txt"
    case.write_text(text)
    return write_case(case, folder)


def test_activ_that_is_no_tie_fails(tmp_path):
    write_inline(tmp_path, "cell diffusion\nbox 1/0 0 0 1000 1000\nbox 6/0 420 420 580 580\n")
    code, output = run_cells(tmp_path, "diffusion")
    assert_fail(code, output)
    assert "FAIL diffusion: Activ without a gate at (0.5, 0.5) um is neither a substrate nor an n-well tie" \
        in output, output


def test_gate_touching_activ_without_channel_fails(tmp_path):
    write_inline(tmp_path, "cell touching\nbox 1/0 0 0 1000 1000\nbox 5/0 1000 -200 1500 1200\n")
    code, output = run_cells(tmp_path, "touching")
    assert_fail(code, output)
    assert "FAIL touching: Activ at (0.5, 0.5) um touches GatPoly but holds no channel" in output, output


def test_empty_cell_fails(tmp_path):
    write_inline(tmp_path, "cell blank\n")
    code, output = run_cells(tmp_path, "blank")
    assert_fail(code, output)
    assert f"FAIL blank: cell blank in {tmp_path}/blank.gds draws nothing" in output, output


def test_other_database_unit_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.005
    cell = layout.create_cell("coarse")
    cell.shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(tmp_path / "coarse.gds"))
    code, output = run_cells(tmp_path, "coarse")
    assert_fail(code, output)
    assert "has a database unit of 0.005 um, expected 0.001" in output, output


# PMOS

def test_pmos_row_in_closed_nwell_ring_passes(gds):
    code, output = run_cells(gds, "pmos_matched")
    assert_pass(code, output)
    assert "pmos_matched ring 1: n-well, closed, 120 contacts (bottom 45, top 45, left 15, right 15), " \
        "holds 10 PMOS channels" in output, output
    assert "pmos_matched row 1: 10 fingers, device pitch 1.38 um, gates on 2 nets, dummy at both ends" in output, output


def test_pmos_row_in_open_nwell_ring_fails(gds):
    code, output = run_cells(gds, "pmos_ring_gap")
    assert_fail(code, output)
    assert "pmos_ring_gap ring 1: n-well, open on Activ" in output, output
    assert "FAIL pmos_ring_gap ring 1: Activ is not closed, a gap of 0.005 um crosses its right side" in output, output
    assert "FAIL pmos_ring_gap: 10 PMOS channels lie outside a closed n-well ring" in output, output


# rhigh ladders

def test_rhigh_ladder_in_closed_ring_passes(gds):
    code, output = run_cells(gds, "rhigh_ladder")
    assert_pass(code, output)
    # Five segments at 1.32 um from -0.54 um to 6.32 um with the 0.34 um margin, so the ring is
    # 7.86 um wide outside and takes (7860 - 340 - 160) // 400 + 1 = 19 contacts on each long
    # side. The hole is 2 um of body, two 430 nm heads, two 200 nm implants and two margins,
    # 3.94 um high, which gives (3940 - 240 - 160) // 400 + 1 = 9 on each short side.
    assert ("rhigh_ladder ring 1: substrate, closed, 56 contacts (bottom 19, top 19, left 9, right 9), "
            "holds 5 rhigh resistors") in output, output
    assert "rhigh_ladder rhigh row 1: 5 segments, segment pitch 1.32 um, 3 in series, dummy at both ends" \
        in output, output
    assert ("PASS rhigh_ladder: 1 ring closed and contacted on every side, 0 NMOS and 0 PMOS channels and "
            "5 rhigh resistors inside, dummy segments at the segment pitch beside every end segment of 1 rhigh row") \
        in output, output


@pytest.mark.parametrize("cell, end, segment", [("rhigh_ladder_no_left_dummy", "left", 0),
                                                ("rhigh_ladder_no_right_dummy", "right", 3)])
def test_missing_dummy_segment_fails(gds, cell, end, segment):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert f"dummy at its {'left' if end == 'right' else 'right'} end only" in output, output
    assert f"FAIL {cell} rhigh row 1: no dummy segment {end} of segment {segment}, the {end} end segment" \
        in output, output
    assert "outside a closed" not in output, output


# The limit is the pitch itself, so the dummy of rhigh_ladder passes at it and one 5 nm step
# either way fails.
@pytest.mark.parametrize("cell, distance", [("rhigh_ladder_dummy_out", "1.325"), ("rhigh_ladder_dummy_in", "1.315")])
def test_dummy_segment_a_grid_step_off_the_pitch_fails(gds, cell, distance):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert (f"FAIL {cell} rhigh row 1: no dummy segment at the segment pitch of 1.32 um right of segment 3, "
            f"the right end segment, whose next segment out (4) is {distance} um away") in output, output
    assert "left of segment" not in output, output


def test_single_segment_with_both_dummies_at_one_spacing_passes(gds):
    code, output = run_cells(gds, "rhigh_single")
    assert_pass(code, output)
    assert "rhigh_single rhigh row 1: 3 segments, segment pitch 1.32 um, 1 in series, dummy at both ends" \
        in output, output


# With one segment in series the pitch is the nearer dummy's spacing, so the farther one fails
# whichever end it is at.
@pytest.mark.parametrize("cell, end, other, neighbour", [("rhigh_single_left_far", "left", "right", 0),
                                                         ("rhigh_single_right_far", "right", "left", 2)])
def test_single_segment_fails_on_the_farther_dummy(gds, cell, end, other, neighbour):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert (f"FAIL {cell} rhigh row 1: no dummy segment at the segment pitch of 1.32 um {end} of segment 1, "
            f"the {end} end segment, whose next segment out ({neighbour}) is 1.325 um away") in output, output
    assert f"{other} of segment" not in output, output


def test_floating_dummy_segment_is_no_dummy(gds):
    code, output = run_cells(gds, "rhigh_ladder_floating_dummy")
    assert_fail(code, output)
    assert "rhigh_ladder_floating_dummy rhigh row 1: 5 segments, segment pitch 1.32 um, 4 in series, " \
        "dummy at its right end only" in output, output
    assert "FAIL rhigh_ladder_floating_dummy rhigh row 1: no dummy segment left of segment 0, the left end segment" \
        in output, output


def test_ladder_turned_upwards_has_its_left_end_at_the_bottom(gds):
    code, output = run_cells(gds, "rhigh_ladder_turned")
    assert_fail(code, output)
    assert ("rhigh_ladder_turned rhigh row 1: 4 segments, segment pitch 1.32 um, 3 in series, "
            "dummy at its top end only") in output, output
    assert "FAIL rhigh_ladder_turned rhigh row 1: no dummy segment below segment 0, the bottom end segment" \
        in output, output
    assert "above segment" not in output, output


def test_ladder_in_open_ring_fails(gds):
    code, output = run_cells(gds, "rhigh_ladder_ring_gap")
    assert_fail(code, output)
    assert "rhigh_ladder_ring_gap ring 1: substrate, open on Activ" in output, output
    assert ("FAIL rhigh_ladder_ring_gap ring 1: Activ is not closed, a gap of 0.005 um crosses its right side "
            "at y = 1.03 to 1.035 um") in output, output
    assert "FAIL rhigh_ladder_ring_gap: 5 rhigh resistors lie outside a closed substrate ring" in output, output


def test_gap_in_ladder_ring_metal_only_fails(gds):
    code, output = run_cells(gds, "rhigh_ladder_metal_gap")
    assert_fail(code, output)
    assert "rhigh_ladder_metal_gap ring 1: substrate, closed, 56 contacts" in output, output
    assert "FAIL rhigh_ladder_metal_gap ring 1: its Metal1 does not close around its rhigh resistors" in output, output


# Without the ring the dummies have nothing to be tied to, so they float as well.
def test_ladder_without_ring_is_judged_by_its_row(gds):
    code, output = run_cells(gds, "rhigh_ladder_no_ring")
    assert_fail(code, output)
    assert "not judged" not in output, output
    assert "FAIL rhigh_ladder_no_ring: 5 rhigh resistors lie outside a closed substrate ring" in output, output


def test_ladder_in_nwell_takes_an_nwell_ring(gds):
    code, output = run_cells(gds, "rhigh_ladder_in_well")
    assert_pass(code, output)
    assert "rhigh_ladder_in_well ring 1: n-well, closed, 56 contacts (bottom 19, top 19, left 9, right 9), " \
        "holds 5 rhigh resistors" in output, output


def test_rhigh_with_one_head_fails(gds):
    code, output = run_cells(gds, "rhigh_ladder_one_head")
    assert_fail(code, output)
    assert "FAIL rhigh_ladder_one_head: the rhigh at (2.89, 1) um has 1 head, expected 2" in output, output


def test_polyres_that_is_no_rhigh_fails(gds):
    code, output = run_cells(gds, "rhigh_ladder_no_nsd")
    assert_fail(code, output)
    assert "FAIL rhigh_ladder_no_nsd: 1 PolyRes piece is no rhigh (unknown resistor), the first at (2.89, 1) um" \
        in output, output


def test_lone_rhigh_is_not_judged_without_a_ring(gds):
    code, output = run_cells(gds, "rhigh_lone")
    assert_pass(code, output)
    assert "rhigh_lone: no guard ring and no matched row, not judged" in output, output
    assert "rhigh row" not in output, output


def test_lone_rhigh_in_a_ring_needs_no_dummy(gds):
    code, output = run_cells(gds, "rhigh_lone_ring")
    assert_pass(code, output)
    assert ("PASS rhigh_lone_ring: 1 ring closed and contacted on every side, 0 NMOS and 0 PMOS channels and "
            "1 rhigh resistor inside") in output, output


@pytest.mark.parametrize("kind", UNREADABLE)
def test_unreadable_ladder_gds_fails(kind, gds, tmp_path):
    code, output, line = run_unreadable(kind, run, gds, tmp_path, "rhigh_ladder", seed=17)
    assert_fail(code, output)
    assert line in output, output


def fake_resistor_row(places, dummies):
    row = type("FakeResistorRow", (), {})()
    row.places = places
    row.dummies = dummies
    return row


@pytest.mark.parametrize("places, dummies, pitch", [
    ([0, 1320, 2640, 3965, 5285], [True, False, False, False, True], 1320),
    ([0, 1325, 2645, 3965, 5285], [True, False, False, False, True], 1320),
    ([0, 1320, 2645], [True, False, True], 1320),
    ([0, 1325, 2645], [True, False, True], 1320),
    ([0, 1320], [False, True], 1320),
    ([0, 1320, 2640], [True, True, True], None),
])
def test_segment_pitch_is_the_least_spacing(places, dummies, pitch):
    module = load_script(SCRIPT)
    assert module.ResistorRow.pitch(fake_resistor_row(places, dummies)) == pitch


# Several cells

@pytest.mark.parametrize("cells", [("nmos_ring_gap", "nmos_matched"), ("nmos_matched", "nmos_ring_gap")])
def test_one_failing_cell_fails_the_run(gds, cells):
    code, output = run_cells(gds, *cells)
    assert_fail(code, output)
    assert "nmos_matched ring 1: substrate, closed, 120 contacts" in output, output
    assert "PASS nmos_matched: 1 ring closed" in output, output
    assert "FAIL nmos_ring_gap: 10 NMOS channels lie outside a closed substrate ring" in output, output


# Unreadable input

@pytest.mark.parametrize("kind", UNREADABLE)
def test_unreadable_gds_fails(kind, gds, tmp_path):
    code, output, line = run_unreadable(kind, run, gds, tmp_path, "nmos_matched", seed=13)
    assert_fail(code, output)
    assert line in output, output


# Command line and config

def test_config_names_the_cells(gds, tmp_path):
    config = tmp_path / "primitives.toml"
    config.write_text(f'[library]\ncells = ["nmos_matched", "pmos_matched"]\nlayout = "{gds}/{{cell}}.gds"\n')
    code, output = run("--config", config)
    assert_pass(code, output)
    assert "PASS nmos_matched: 1 ring closed" in output, output
    assert "PASS pmos_matched: 1 ring closed" in output, output


def test_config_layout_is_relative_to_the_current_folder(gds, tmp_path):
    config = tmp_path / "primitives.toml"
    config.write_text('[library]\ncells = ["nmos_single"]\nlayout = "{cell}.gds"\n')
    code, output = run("--config", config, cwd=gds)
    assert_pass(code, output)
    assert "nmos_single: no guard ring and no matched row, not judged" in output, output


@pytest.mark.parametrize("text", ['[library]\nlayout = "{cell}.gds"\n', 'cells = ["nmos_matched"]\n',
                                  '[library]\ncells = []\nlayout = "{cell}.gds"\n', "[library\n"])
def test_config_without_cells_fails(tmp_path, text):
    config = tmp_path / "primitives.toml"
    config.write_text(text)
    code, output = run("--config", config)
    assert_fail(code, output)
    assert "FAIL " in output and str(config) in output, output


def test_missing_config_fails(tmp_path):
    code, output = run("--config", tmp_path / "absent.toml")
    assert_fail(code, output)
    assert "cannot read" in output, output


@pytest.mark.parametrize("arguments", [[], ["--layout", "{cell}.gds"], ["--config", "a.toml", "nmos_matched"],
                                       ["--config", "a.toml", "--layout", "{cell}.gds", "nmos_matched"]])
def test_usage_errors_exit_with_2(arguments):
    code, output = run(*arguments)
    assert code == 2, output


# Helpers

def test_areas_are_printed_in_um2_to_three_decimals():
    module = load_script(SCRIPT)
    assert module.square_microns(80_000_000) == "80"
    assert module.square_microns(135_000) == "0.135"
    assert module.square_microns(1_234_567) == "1.235"
    assert module.square_microns(0) == "0"


def test_case_files_match_their_generator():
    generator = load_script(CASES / "make_cases.py")
    committed = sorted(path.stem for path in CASES.glob("*.txt"))
    names = generator.case_names()
    assert committed == sorted(names)
    for name in names:
        assert (CASES / f"{name}.txt").read_text() == generator.case_text(name), name


def test_case_reader_refuses_a_bad_line(tmp_path):
    case = tmp_path / "bad.txt"
    case.write_text("cell bad\nbox 1/0 0 0 10\n")
    with pytest.raises(CaseError, match="bad.txt:2"):
        read_case(case)


# The built pair of the first stage

BUILT = ROOT / "build" / "gds"
PAIR = "ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u"


def ring_outline(path, cell_name):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    activ = db.Region(cell.begin_shapes_rec(layout.layer(1, 0))).merged()
    rings = [polygon for polygon in activ.each() if polygon.holes() > 0]
    assert len(rings) == 1, f"{cell_name} has {len(rings)} Activ rings"
    ring = rings[0]
    outer = ring.bbox()
    hole = db.Polygon(list(ring.each_point_hole(0))).bbox()
    return outer, hole


def per_side(length_nm, margin_nm):
    return (length_nm - 2 * margin_nm + 180) // 340


def test_built_pair_matches_a_hand_count():
    path = BUILT / f"{PAIR}.gds"
    assert path.is_file(), f"{path} is missing; make views builds it"
    code, output = run("--layout", f"{BUILT}/{{cell}}.gds", PAIR)
    assert_pass(code, output)

    # Contacts sit 0.07 um inside the Activ across each side and at the 0.34 um pitch
    # along it. The bottom and top sides run the whole outer width, the left and right
    # sides the hole's height with 0.11 um kept from the corner rows. A 0.5 um ring holds
    # one row, as (500 - 140 + 180) // 340 = 1.
    outer, hole = ring_outline(path, PAIR)
    width = hole.left - outer.left
    assert width == 500 and per_side(width, 70) == 1
    # Here the outer width is 27.22 um and the hole 7.66 um high, so 2 * 80 + 2 * 22.
    assert (outer.width(), hole.height()) == (27220, 7660)
    long_side, short_side = per_side(outer.width(), 70), per_side(hole.height(), 110)
    assert (long_side, short_side) == (80, 22)
    assert (f"{PAIR} ring 1: substrate, closed, 204 contacts (bottom 80, top 80, left 22, right 22), "
            "holds 18 NMOS channels") in output, output

    # Each device has 8 fingers of 5 um by 1 um, 40 um2, and each end one dummy of 5 um2. The
    # fingers repeat at a 0.16 um contact, 0.11 um to the gate on both sides and the 1 um gate.
    assert (f"{PAIR} row 1: 18 fingers, device pitch 1.38 um, gates on 2 nets, dummy at both ends, "
            "gate area 80 um2 and 10 um2 of dummies") in output, output


# The built sense ladder

LADDER = "ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u"


def test_built_sense_ladder_matches_a_hand_count():
    path = BUILT / f"{LADDER}.gds"
    assert path.is_file(), f"{path} is missing; make views builds it"
    code, output = run("--layout", f"{BUILT}/{{cell}}.gds", LADDER)
    assert_pass(code, output)

    # The ring is 50.06 um wide outside with a hole 21.04 um high, so 2 * 147 + 2 * 61.
    outer, hole = ring_outline(path, LADDER)
    assert (outer.width(), hole.height()) == (50060, 21040)
    assert (per_side(outer.width(), 70), per_side(hole.height(), 110)) == (147, 61)
    assert (f"{LADDER} ring 1: substrate, closed, 416 contacts (bottom 147, top 147, left 61, right 61), "
            "holds 4 rhigh resistors") in output, output

    # Each segment is 17 stripes of 0.5 um at 0.18 um apart, 11.38 um, with 0.2 um of SalBlock
    # on each side and the 0.42 um SalBlock space to the next, so a pitch of 12.2 um.
    assert f"{LADDER} rhigh row 1: 4 segments, segment pitch 12.2 um, 2 in series, dummy at both ends" in output, output


# Mutated copies of built cells

MUTATIONS = read_cases(CASES / "mutations.toml")


@pytest.mark.parametrize("case", MUTATIONS, ids=[case["name"] for case in MUTATIONS])
def test_mutated_built_cell(case, tmp_path):
    source = BUILT / f"{case['cell']}.gds"
    assert source.is_file(), f"{source} is missing; make views builds it"
    mutate(case, source, tmp_path / f"{case['cell']}.gds")
    code, output = run_cells(tmp_path, case["cell"])
    if case["passes"]:
        assert_pass(code, output)
    else:
        assert_fail(code, output)
    assert case["says"] in output.splitlines(), output


def test_every_survivor_of_the_draw_has_a_case():
    names = {case["name"] for case in MUTATIONS}
    assert len(names) == len(MUTATIONS)
    survivors = {("ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2", "side_deleted", "bottom"),
                 ("ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2", "side_deleted", "top"),
                 ("ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1", "side_deleted", "left"),
                 ("ringsub_r0p5u_hvn_w2u_l1u_ng2_x2", "activ_gap", "top"),
                 ("ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2", "activ_gap", "right"),
                 ("ringwell_r0p3u_hvp_w0p3u_l0p4u_ng1_x2", "activ_gap", "top"),
                 ("ringsub_r0p3u_hvn_w0p3u_l0p45u_ng1_x2", "activ_gap", "left"),
                 ("ringsub_r1p655u_hvn_w1000u_l10u_ng100_x1", "activ_gap", "right"),
                 ("ladder_rhigh_w332p65u_l1000u_b0_x1_r1p655u", "side_activ_deleted", "bottom"),
                 ("ladder_rhigh_w0p5u_l0p96u_b0_x755_r1p655u", "side_deleted", "top"),
                 ("ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u", "side_deleted", "left"),
                 ("ladder_rhigh_w0p5u_l0p96u_b0_x1_r0p3u", "activ_gap", "right"),
                 ("ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u", "activ_gap", "top"),
                 ("ladder_rhigh_w0p5u_l17p5u_b16_x2_r0p5u", "activ_gap", "bottom")}
    drawn = {(case["cell"], case["mutation"], case.get("side")) for case in MUTATIONS}
    assert survivors <= drawn
    for kind in ("hvn", "hvp"):
        cell = f"ipair_{kind}_w1000u_l10u_ng100_abba_d2_r1p655u"
        assert (cell, "finger_deleted", None) in drawn and (cell, "finger_moved", None) in drawn
    mutations = {case["mutation"] for case in MUTATIONS if case["cell"].startswith("ladder_")}
    assert {"segment_deleted", "segment_moved"} <= mutations
    assert all(not case["passes"] for case in MUTATIONS if case["name"].find("inner") >= 0)
    assert any(case["passes"] for case in MUTATIONS if case["name"].find("outer") >= 0)


def test_mutation_file_refuses_a_missing_key(tmp_path):
    path = tmp_path / "mutations.toml"
    path.write_text('[[case]]\nname = "x"\ncell = "c"\nmutation = "activ_gap"\nside = "top"\n'
                    'passes = false\nsays = "FAIL"\n')
    with pytest.raises(MutationError, match="expected"):
        read_cases(path)


# Picks of the greatest and the least, each way round

def contacts_along_x(module, spans, length=6000):
    import klayout.db as db

    ring = type("FakeRing", (), {})()
    ring.contacts = db.Region([db.Box(low, 170, high, 330) for low, high in spans])
    return module.longest_uncontacted(ring, "x", db.Box(0, 0, length, 500))


# Runs of 3 um and 1 um, then of 1 um and 3 um, with 1.36 um before the far end.
@pytest.mark.parametrize("spans, longest", [([(0, 160), (3160, 3320), (4320, 4480), (5840, 6000)], (3000, 160, 3160)),
                                            ([(0, 160), (1160, 1320), (4320, 4480), (5840, 6000)], (3000, 1320, 4320))])
def test_longest_contact_run_is_found_first_or_later(spans, longest):
    module = load_script(SCRIPT)
    assert contacts_along_x(module, spans) == (longest, 4)


def test_runs_at_the_side_ends_count():
    module = load_script(SCRIPT)
    assert contacts_along_x(module, [(2500, 2660)], 10000) == ((7340, 2660, 10000), 1)
    assert contacts_along_x(module, [(7500, 7660)], 10000) == ((7500, 0, 7500), 1)
    assert contacts_along_x(module, [], 10000) == ((10000, 0, 10000), 0)


@pytest.mark.parametrize("places, pitch", [([0, 500, 1500, 2500], 500), ([0, 1000, 1500, 2500], 500),
                                           ([0, 1000, 2000, 2700], 700)])
def test_device_pitch_is_the_least_spacing(places, pitch):
    module = load_script(SCRIPT)
    row = type("FakeRow", (), {})()
    row.places = places
    row.dummies = [False] * len(places)
    assert module.Row.pitch(row) == pitch
    # An end dummy farther out does not set it.
    row.places = [-5000] + places
    row.dummies = [True] + [False] * len(places)
    assert module.Row.pitch(row) == pitch
