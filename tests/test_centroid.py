# Runs scripts/centroid.py on the text layouts of tests/cases/centroid, written to GDS here.

import random
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import pytest

from layout_case import write_case
from script_module import last_line, load_script, verdicts

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "centroid.py"
CASES = ROOT / "tests" / "cases" / "centroid"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("centroid_gds")
    cases = sorted(CASES.glob("*.txt"))
    assert cases, f"no cases in {CASES}"
    for case in cases:
        write_case(case, folder)
    return folder


@pytest.fixture(scope="module")
def module():
    return load_script(SCRIPT)


@pytest.fixture
def run(module, capsys):
    """Calls the check in this process, which is much quicker than a new interpreter for each case."""
    def call(*arguments):
        code = module.main([str(argument) for argument in arguments])
        return code, capsys.readouterr().out
    return call


def group_text(cell, devices, bound=0, reason=None, by=None, gate=None, through=None):
    lines = ["[[group]]", f'cell = "{cell}"', f"devices = [{', '.join(f'{name!r}' for name in devices)}]",
             f"bound_nm = {bound}"]
    if reason is not None:
        lines.append(f'reason = "{reason}"')
    for key, value in (("by", by), ("gate", gate), ("through", through)):
        if value is not None:
            lines.append(f'{key} = "{value}"')
    return "\n".join(lines) + "\n\n"


def plate(cell, devices, bound=0, reason=None):
    return (cell, devices, bound, reason, "plate")


def stack(cell, devices=("IN", "OUT1"), bound=0, reason=None, gate="IN", through="VCAS"):
    return (cell, list(devices), bound, reason, "stack", gate, through)


def groups_file(folder, *groups):
    path = folder / "groups.toml"
    path.write_text("".join(group_text(*group) for group in groups))
    return path


def run_groups(run, gds, folder, *groups):
    return run("--layout", f"{gds}/{{cell}}.gds", "--groups", groups_file(folder, *groups))


assert_pass, assert_fail = verdicts("centroid")


REASON = "the rows are drawn 10 nm apart on purpose"
UNIT_REASON = "the units are drawn off their places on purpose"


# Bounds, one grid step each side

def test_centroids_together_pass_at_bound_0(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("abba_dx0", ["GA", "GB"]))
    assert_pass(code, output)
    assert ("abba_dx0 group GA GB: GA at (2250.00, 500.00) nm, 2 channels, 1 um2; "
            "GB at (2250.00, 500.00) nm, 2 channels, 1 um2") in output, output
    assert "PASS abba_dx0 group GA GB: offset 0.00 nm in x and 0.00 nm in y, bound 0 nm" in output, output


def test_offset_of_5_nm_fails_at_bound_0(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("abba_dx5", ["GA", "GB"]))
    assert_fail(code, output)
    assert "GA at (2255.00, 500.00) nm" in output, output
    assert ("FAIL abba_dx5 group GA GB: offset 5.00 nm in x and 0.00 nm in y, bound 0 nm, exceeded in x"
            in output), output


def test_offset_at_a_bound_of_10_nm_passes(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("abba_dx10", ["GA", "GB"], 10, REASON))
    assert_pass(code, output)
    assert "PASS abba_dx10 group GA GB: offset 10.00 nm in x and 0.00 nm in y, bound 10 nm" in output, output


def test_offset_past_a_bound_of_10_nm_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("abba_dx15", ["GA", "GB"], 10, REASON))
    assert_fail(code, output)
    assert ("FAIL abba_dx15 group GA GB: offset 15.00 nm in x and 0.00 nm in y, bound 10 nm, exceeded in x"
            in output), output


@pytest.mark.parametrize("cell, passes", [("abba_dy0", True), ("abba_dy5", False)])
def test_offset_in_y_is_judged(run, gds, tmp_path, cell, passes):
    code, output = run_groups(run, gds, tmp_path, (cell, ["GA", "GB"]))
    if passes:
        assert_pass(code, output)
        assert f"PASS {cell} group GA GB: offset 0.00 nm in x and 0.00 nm in y, bound 0 nm" in output, output
    else:
        assert_fail(code, output)
        assert (f"FAIL {cell} group GA GB: offset 0.00 nm in x and 5.00 nm in y, bound 0 nm, exceeded in y"
                in output), output


# Several groups and devices

PAIRS = [("two_pairs", ["GA", "GB"], 10, REASON), ("two_pairs", ["GC", "GD"], 10, REASON)]


@pytest.mark.parametrize("groups", [PAIRS, PAIRS[::-1]], ids=["worse_last", "worse_first"])
def test_each_group_is_judged_on_its_own_offset(run, gds, tmp_path, groups):
    code, output = run_groups(run, gds, tmp_path, *groups)
    assert_fail(code, output)
    assert "PASS two_pairs group GA GB: offset 5.00 nm in x and 0.00 nm in y, bound 10 nm" in output, output
    assert ("FAIL two_pairs group GC GD: offset 15.00 nm in x and 0.00 nm in y, bound 10 nm, exceeded in x"
            in output), output


# GA, GC and GD sit at x = 2255, 2265 and 2250 nm, and GA lies 5 um below the other two.
@pytest.mark.parametrize("devices", [["GC", "GA", "GD"], ["GD", "GA", "GC"], ["GA", "GD", "GC"]])
def test_offset_is_the_greatest_less_the_least_in_any_order(run, gds, tmp_path, devices):
    code, output = run_groups(run, gds, tmp_path, ("two_pairs", devices, 10, REASON))
    assert_fail(code, output)
    title = " ".join(devices)
    assert (f"FAIL two_pairs group {title}: offset 15.00 nm in x and 5000.00 nm in y, bound 10 nm, "
            "exceeded in x and y") in output, output


def test_centroid_matches_a_hand_calculation(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("uneven", ["GA", "GB"]))
    assert_fail(code, output)
    # GA has 0.5 um2 centred at (250, 500) nm and 1.2 um2 centred at (3200, 1500) nm, GB has
    # 0.25 um2 centred at (2250, 4250) nm.
    ga_x = Fraction(250 * 500_000 + 3200 * 1_200_000, 1_700_000)
    ga_y = Fraction(500 * 500_000 + 1500 * 1_200_000, 1_700_000)
    assert (ga_x, ga_y) == (Fraction(39650, 17), Fraction(20500, 17))
    assert ("uneven group GA GB: GA at (2332.35, 1205.88) nm, 2 channels, 1.7 um2; "
            "GB at (2250.00, 4250.00) nm, 1 channel, 0.25 um2") in output, output
    assert (2250 - ga_x, 4250 - ga_y) == (Fraction(-1400, 17), Fraction(51750, 17))
    assert ("FAIL uneven group GA GB: offset 82.35 nm in x (exactly 1400/17 nm) and "
            "3044.12 nm in y (exactly 51750/17 nm), bound 0 nm, exceeded in x and y") in output, output


def test_gates_joined_through_via2_and_metal3_are_one_device(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("two_rows", ["GA", "GB"]))
    assert_pass(code, output)
    assert ("two_rows group GA GB: GA at (1250.00, 3000.00) nm, 2 channels, 1 um2; "
            "GB at (1250.00, 3000.00) nm, 2 channels, 1 um2") in output, output


def test_gate_cut_off_at_via2_is_left_out(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("two_rows_broken", ["GA", "GB"]))
    assert_fail(code, output)
    assert "GA at (750.00, 500.00) nm, 1 channel, 0.5 um2;" in output, output
    assert "offset 500.00 nm in x and 2500.00 nm in y, bound 0 nm, exceeded in x and y" in output, output


# Labels and nets

def test_one_label_on_two_nets_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("two_rows_split", ["GA", "GB"]))
    assert_fail(code, output)
    assert "FAIL two_rows_split group GA GB: labels GA lie on 2 nets that are not joined" in output, output


def test_label_off_metal_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("label_off_metal", ["GA", "GB"]))
    assert_fail(code, output)
    assert ("FAIL label_off_metal group GA GB: label GA at (3250, 1450) nm lies on no Metal1, so it names no net"
            in output), output


def test_net_without_channel_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("label_no_channel", ["GA", "GX"]))
    assert_fail(code, output)
    assert "FAIL label_no_channel group GA GX: the net of GX reaches no channel" in output, output


def test_two_labels_on_one_net_fail(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("shorted", ["GA", "GB"]))
    assert_fail(code, output)
    assert "FAIL shorted group GA GB: the net of GA also carries the label GB" in output, output
    assert "FAIL shorted group GA GB: 4 channels found for GA and GB, the first at (750, 500) nm" in output, output


def test_unlabelled_device_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("abba_dx0", ["GA", "GC"]))
    assert_fail(code, output)
    assert "FAIL abba_dx0 group GA GC: no label GC on Metal1 to Metal4" in output, output


# Capacitor units

def test_plate_units_together_pass_at_bound_0(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, plate("caps_dx0", ["CA", "CB"]))
    assert_pass(code, output)
    # The dummy units at both ends have their bottom plates on VSS and are left out.
    assert ("caps_dx0 group CA CB: CA at (11300.00, 1300.00) nm, 2 units, 8 um2; "
            "CB at (11300.00, 1300.00) nm, 2 units, 8 um2") in output, output
    assert "PASS caps_dx0 group CA CB: offset 0.00 nm in x and 0.00 nm in y, bound 0 nm" in output, output


# Moving one of the two units of CA moves its centroid by half as much.
@pytest.mark.parametrize("cell, bound, offset, passes", [
    ("caps_dx5", 0, "2.50", False),
    ("caps_dx5", 5, "2.50", True),
    ("caps_dx10", 5, "5.00", True),
    ("caps_dx15", 5, "7.50", False),
])
def test_plate_unit_moved_by_grid_steps(run, gds, tmp_path, cell, bound, offset, passes):
    code, output = run_groups(run, gds, tmp_path, plate(cell, ["CA", "CB"], bound, UNIT_REASON if bound else None))
    result = f"{cell} group CA CB: offset {offset} nm in x and 0.00 nm in y, bound {bound} nm"
    if passes:
        assert_pass(code, output)
        assert f"PASS {result}" in output, output
    else:
        assert_fail(code, output)
        assert f"FAIL {result}, exceeded in x" in output, output


# CINP, CFBP and CINN sit 5 nm right, 5 nm up and 5 nm left of (15300, 1300) nm.
@pytest.mark.parametrize("devices", [["CINP", "CFBP", "CINN"], ["CINN", "CFBP", "CINP"], ["CFBP", "CINN", "CINP"]])
def test_plate_offset_is_the_greatest_less_the_least_in_any_order(run, gds, tmp_path, devices):
    code, output = run_groups(run, gds, tmp_path, plate("caps_three", devices, 5, UNIT_REASON))
    assert_fail(code, output)
    assert "CINP at (15305.00, 1300.00) nm, 2 units, 8 um2" in output, output
    assert "CFBP at (15300.00, 1305.00) nm, 2 units, 8 um2" in output, output
    assert "CINN at (15295.00, 1300.00) nm, 2 units, 8 um2" in output, output
    assert (f"FAIL caps_three group {' '.join(devices)}: offset 10.00 nm in x and 5.00 nm in y, bound 5 nm, "
            "exceeded in x") in output, output


def test_top_plates_are_reached_through_vmim(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, plate("caps_three", ["XP", "XN", "VSS"], 10, UNIT_REASON))
    assert_pass(code, output)
    # XP holds the units of CINP and CFBP, and its label sits on TopMetal2.
    centres = ("caps_three group XP XN VSS: XP at (15302.50, 1302.50) nm, 4 units, 16 um2; "
               "XN at (15295.00, 1300.00) nm, 2 units, 8 um2; VSS at (15300.00, 1300.00) nm, 2 units, 8 um2")
    assert centres in output, output
    assert "PASS caps_three group XP XN VSS: offset 7.50 nm in x and 2.50 nm in y, bound 10 nm" in output, output


def test_plate_label_off_its_bus_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, plate("caps_label_off", ["CA", "CB"]))
    assert_fail(code, output)
    assert ("FAIL caps_label_off group CA CB: label CB at (-2200, -3400) nm lies on no Metal3, so it names no net"
            in output), output


@pytest.mark.parametrize("cell, devices, says", [
    ("caps_label_off", ["CA", "CZ"], "the net of CZ reaches no MIM"),
    ("abba_dx0", ["GA", "GB"], "the net of GA reaches no MIM"),
    ("caps_dx0", ["CA", "CC"], "no label CC on Metal1 to TopMetal2"),
], ids=["lone_metal", "no_mim", "no_label"])
def test_plate_device_without_units_fails(run, gds, tmp_path, cell, devices, says):
    code, output = run_groups(run, gds, tmp_path, plate(cell, devices))
    assert_fail(code, output)
    assert f"FAIL {cell} group {' '.join(devices)}: {says}" in output, output


@pytest.mark.parametrize("cell, devices, says", [
    ("caps_shared", ["CA", "CB"], "1 unit found for CA and CB, the first at (5300, 1300) nm"),
    ("caps_dx0", ["CA", "X"], "2 units found for CA and X, the first at (5300, 1300) nm"),
], ids=["tied_top_plate", "top_plate_net"])
def test_unit_of_two_devices_fails(run, gds, tmp_path, cell, devices, says):
    code, output = run_groups(run, gds, tmp_path, plate(cell, devices))
    assert_fail(code, output)
    assert f"FAIL {cell} group {' '.join(devices)}: {says}" in output, output


# Cascoded mirrors

def test_stack_in_common_centroid_passes_at_bound_0(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, stack("mirror_dx0"))
    assert_pass(code, output)
    assert ("mirror_dx0 group IN OUT1: IN at (3250.00, 500.00) nm, 2 channels, 1 um2; "
            "OUT1 at (3250.00, 500.00) nm, 2 channels, 1 um2") in output, output
    assert "PASS mirror_dx0 group IN OUT1: offset 0.00 nm in x and 0.00 nm in y, bound 0 nm" in output, output


def test_dummies_gated_by_b_are_left_out(run, gds, tmp_path):
    # The mirror row holds 4 channels gated by IN, and B gates 2 dummies in each row. The
    # mirror dummies share X1 with the IN fingers, and the cascode dummies lie between IN and OUT1.
    code, output = run_groups(run, gds, tmp_path, ("mirror_dx0", ["IN", "B"]))
    assert_fail(code, output)
    assert ("mirror_dx0 group IN B: IN at (3250.00, 500.00) nm, 4 channels, 2 um2; "
            "B at (3250.00, 2000.00) nm, 4 channels, 2 um2") in output, output
    code, output = run_groups(run, gds, tmp_path, stack("mirror_dx0"))
    assert_pass(code, output)
    assert "IN at (3250.00, 500.00) nm, 2 channels, 1 um2" in output, output


@pytest.mark.parametrize("devices", [["IN", "OUT1"], ["OUT1", "IN"]])
def test_stack_finger_moved_5_nm_fails(run, gds, tmp_path, devices):
    code, output = run_groups(run, gds, tmp_path, stack("mirror_dx5", devices))
    assert_fail(code, output)
    assert "IN at (3252.50, 500.00) nm, 2 channels, 1 um2" in output, output
    assert "OUT1 at (3250.00, 500.00) nm, 2 channels, 1 um2" in output, output
    assert (f"FAIL mirror_dx5 group {' '.join(devices)}: offset 2.50 nm in x and 0.00 nm in y, bound 0 nm, "
            "exceeded in x") in output, output


def test_branch_whose_cascode_reaches_no_mirror_channel_fails(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, stack("mirror_x2_open"))
    assert_fail(code, output)
    assert ("FAIL mirror_x2_open group IN OUT1: no channel gated by VCAS joins the net of OUT1 to a channel gated "
            "by IN") in output, output
    assert "the net of IN" not in output, output


def test_cascode_with_one_net_on_both_sides_joins_no_branch(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, stack("mirror_bypassed"))
    assert_fail(code, output)
    assert ("FAIL mirror_bypassed group IN OUT1: no channel gated by VCAS joins the net of OUT1 to a channel gated "
            "by IN") in output, output


def test_cascodes_reaching_no_mirror_channel_fail(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, stack("mirror_open"))
    assert_fail(code, output)
    assert output.splitlines() == ["FAIL mirror_open group IN OUT1: no channel gated by VCAS shares a diffusion net "
                                   "with a channel gated by IN", "centroid: FAIL"], output


def test_stack_branches_joined_fail(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, stack("mirror_shorted"))
    assert_fail(code, output)
    assert "FAIL mirror_shorted group IN OUT1: the net of OUT1 also carries the label IN" in output, output
    assert ("FAIL mirror_shorted group IN OUT1: 4 channels found for IN and OUT1, the first at (1750, 500) nm"
            in output), output


@pytest.mark.parametrize("group, says", [
    (stack("mirror_dx0", through="VBIAS"), "no label VBIAS on Metal1 to TopMetal2"),
    (stack("mirror_dx0", gate="S"), "the net of S gates no channel"),
    # The mirror dummies gated by B share X1 with the IN fingers but join it to no branch.
    (stack("mirror_dx0", through="B"), "no channel gated by B joins the net of IN to a channel gated by IN"),
    (stack("mirror_dx0", ["IN", "OUT2"]), "no label OUT2 on Metal1 to TopMetal2"),
], ids=["no_through_label", "gate_on_diffusion", "through_of_dummies", "no_branch_label"])
def test_stack_without_its_nets_fails(run, gds, tmp_path, group, says):
    code, output = run_groups(run, gds, tmp_path, group)
    assert_fail(code, output)
    assert f"FAIL mirror_dx0 group {' '.join(group[1])}: {says}" in output, output


# Layouts that cannot be read

def test_empty_cell_fails(run, tmp_path):
    case = tmp_path / "blank.txt"
    case.write_text("cell blank\n")
    write_case(case, tmp_path)
    code, output = run_groups(run, tmp_path, tmp_path, ("blank", ["GA", "GB"]))
    assert_fail(code, output)
    assert f"FAIL blank group GA GB: cell blank in {tmp_path}/blank.gds draws nothing" in output, output


def test_missing_gds_fails(run, tmp_path):
    code, output = run_groups(run, tmp_path, tmp_path, ("abba_dx0", ["GA", "GB"]))
    assert_fail(code, output)
    assert f"FAIL abba_dx0 group GA GB: GDS {tmp_path}/abba_dx0.gds not found" in output, output


def test_garbled_gds_fails(run, tmp_path):
    (tmp_path / "abba_dx0.gds").write_bytes(random.Random(17).randbytes(4096))
    code, output = run_groups(run, tmp_path, tmp_path, ("abba_dx0", ["GA", "GB"]))
    assert_fail(code, output)
    assert f"FAIL abba_dx0 group GA GB: GDS {tmp_path}/abba_dx0.gds is not a GDS file" in output, output


def test_missing_cell_fails(run, gds, tmp_path):
    groups = groups_file(tmp_path, ("abba_other", ["GA", "GB"]))
    code, output = run("--layout", gds / "abba_dx0.gds", "--groups", groups)
    assert_fail(code, output)
    assert f"FAIL abba_other group GA GB: no cell abba_other in {gds}/abba_dx0.gds" in output, output


def test_one_bad_cell_fails_the_run_in_either_order(run, gds, tmp_path):
    for groups in [(("abba_dx0", ["GA", "GB"]), ("absent", ["GA", "GB"])),
                   (("absent", ["GA", "GB"]), ("abba_dx0", ["GA", "GB"]))]:
        code, output = run_groups(run, gds, tmp_path, *groups)
        assert_fail(code, output)
        assert "PASS abba_dx0 group GA GB" in output, output
        assert "FAIL absent group GA GB: GDS" in output, output


# Groups file

@pytest.mark.parametrize("text, says", [
    (group_text("abba_dx0", ["GA"]), "group 1 (abba_dx0): holds 1 device, a group needs at least two"),
    (group_text("abba_dx0", ["GA", "GB", "GA"]), "group 1 (abba_dx0): names GA more than once"),
    (group_text("abba_dx0", ["GA", "GB"], -5, REASON), "group 1 (abba_dx0): bound_nm of -5 is negative"),
    (group_text("abba_dx0", ["GA", "GB"], 7, REASON), "group 1 (abba_dx0): bound_nm of 7 is off the 5 nm grid"),
    (group_text("abba_dx0", ["GA", "GB"], 10), "group 1 (abba_dx0): bound_nm of 10 is not 0 and has no reason"),
    (group_text("abba_dx0", ["GA", "GB"], 10, ""), "group 1 (abba_dx0): reason must be a sentence"),
    (group_text("abba_dx0", ["GA", "GB"], 5.0, REASON),
     "group 1 (abba_dx0): bound_nm of 5.0 is not a whole number"),
    (group_text("abba_dx0", ["GA", "GB"], "true", REASON),
     "group 1 (abba_dx0): bound_nm of True is not a whole number"),
    (group_text("abba_dx0", ["GA", "GB"]) + "width = 3\n", "group 1 (abba_dx0): unknown key width"),
    ('[[group]]\ncell = "abba_dx0"\ndevices = ["GA", "GB"]\n', "group 1 (abba_dx0): has no bound_nm"),
    ('[[group]]\ndevices = ["GA", "GB"]\nbound_nm = 0\n', "group 1: has no cell"),
    ('[[group]]\ncell = "abba_dx0"\ndevices = "GA GB"\nbound_nm = 0\n',
     "group 1 (abba_dx0): devices must be a list of label texts"),
    (group_text("abba_dx0", ["GA", "GB"]) + group_text("abba_dx0", ["GB", "GA"]),
     "group 2 (abba_dx0): repeats group 1"),
    ('bound = 0\n' + group_text("abba_dx0", ["GA", "GB"]), ": unknown key bound"),
    ("# no groups yet\n", " holds no [[group]] table"),
    ('[[group]\ncell = "abba_dx0"\n', "cannot parse "),
    (group_text("abba_dx0", ["GA", "GB"], by="diode"), "group 1 (abba_dx0): by of 'diode' is not gate, plate or stack"),
    (group_text("mirror_dx0", ["IN", "OUT1"], by="stack", gate="IN"),
     "group 1 (mirror_dx0): has no through, which a stack group needs"),
    (group_text("mirror_dx0", ["IN", "OUT1"], by="stack"), "group 1 (mirror_dx0): has no gate, which a stack"),
    (group_text("abba_dx0", ["GA", "GB"], gate="GA"), "group 1 (abba_dx0): has gate, which only a stack group takes"),
    (group_text("caps_dx0", ["CA", "CB"], by="plate", through="X"),
     "group 1 (caps_dx0): has through, which only a stack group takes"),
    (group_text("mirror_dx0", ["IN", "OUT1"], by="stack", gate="IN", through="IN"),
     "group 1 (mirror_dx0): gate and through are both IN"),
    (group_text("mirror_dx0", ["IN", "OUT1"], by="stack", gate="IN") + "through = 3\n",
     "group 1 (mirror_dx0): through must be a label text"),
], ids=["single", "repeated", "negative", "off_grid", "no_reason", "empty_reason", "float", "bool", "unknown_key",
        "no_bound", "no_cell", "devices_text", "repeated_group", "unknown_top_key", "no_group", "garbled",
        "unknown_by", "stack_no_through", "stack_no_gate", "gate_on_gate_group", "through_on_plate_group",
        "gate_is_through", "through_number"])
def test_bad_groups_file_fails(run, gds, tmp_path, text, says):
    path = tmp_path / "groups.toml"
    path.write_text(text)
    code, output = run("--layout", f"{gds}/{{cell}}.gds", "--groups", path)
    assert_fail(code, output)
    assert "FAIL " in output and str(path) in output, output
    assert says in output, output
    assert "PASS" not in output, output


def test_one_bad_group_stops_the_check(run, gds, tmp_path):
    code, output = run_groups(run, gds, tmp_path, ("abba_dx0", ["GA", "GB"]), ("abba_dx0", ["GA"]))
    assert_fail(code, output)
    assert output.splitlines() == [f"FAIL {tmp_path}/groups.toml group 2 (abba_dx0): "
                                   "holds 1 device, a group needs at least two", "centroid: FAIL"], output


def test_missing_groups_file_fails(run, gds, tmp_path):
    code, output = run("--layout", f"{gds}/{{cell}}.gds", "--groups", tmp_path / "absent.toml")
    assert_fail(code, output)
    assert f"FAIL cannot read {tmp_path}/absent.toml" in output, output


# Command line and config

def config_file(folder, gds, cells):
    path = folder / "primitives.toml"
    names = ", ".join(f"{cell!r}" for cell in cells)
    path.write_text(f'[library]\ncells = [{names}]\nlayout = "{gds}/{{cell}}.gds"\n')
    return path


def test_config_gives_the_layout_and_lists_cells_without_a_group(run, gds, tmp_path):
    config = config_file(tmp_path, gds, ["abba_dx0", "two_rows", "uneven"])
    code, output = run("--config", config, "--groups", groups_file(tmp_path, ("two_rows", ["GA", "GB"]),
                                                                   ("abba_dx0", ["GA", "GB"])))
    assert_pass(code, output)
    assert "PASS two_rows group GA GB" in output and "PASS abba_dx0 group GA GB" in output, output
    assert "uneven: no group, not judged" in output, output


def test_group_of_a_cell_outside_the_config_fails(run, gds, tmp_path):
    config = config_file(tmp_path, gds, ["abba_dx0"])
    code, output = run("--config", config, "--groups", groups_file(tmp_path, ("two_rows", ["GA", "GB"])))
    assert_fail(code, output)
    assert f"FAIL {tmp_path}/groups.toml group 1 (two_rows): cell two_rows is not a cell of {config}" in output, output


def test_bad_config_fails(run, tmp_path):
    config = tmp_path / "primitives.toml"
    config.write_text("[library\n")
    code, output = run("--config", config, "--groups", groups_file(tmp_path, ("abba_dx0", ["GA", "GB"])))
    assert_fail(code, output)
    assert f"FAIL cannot parse {config}" in output, output


@pytest.mark.parametrize("arguments", [[], ["--groups", "g.toml"], ["--layout", "{cell}.gds"],
                                       ["--config", "a.toml", "--layout", "{cell}.gds", "--groups", "g.toml"]])
def test_usage_errors_exit_with_2(module, arguments):
    with pytest.raises(SystemExit) as stop:
        module.main(arguments)
    assert stop.value.code == 2


def test_script_runs_as_a_command(gds, tmp_path):
    groups = groups_file(tmp_path, ("abba_dx5", ["GA", "GB"]))
    result = subprocess.run([sys.executable, str(SCRIPT), "--layout", f"{gds}/{{cell}}.gds", "--groups", str(groups)],
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1, result.stdout + result.stderr
    assert last_line(result.stdout) == "centroid: FAIL", result.stdout


# Helpers

@pytest.mark.parametrize("value, text", [(Fraction(0), "0.00"), (Fraction(1, 200), "0.01"), (Fraction(1, 3), "0.33"),
                                         (Fraction(2, 3), "0.67"), (Fraction(-1, 200), "-0.01"),
                                         (Fraction(-1, 1000), "0.00"), (Fraction(123456789, 100), "1234567.89")])
def test_lengths_are_rounded_to_hundredths(module, value, text):
    assert module.nm_text(value) == text


def test_centroid_of_an_l_and_of_a_frame(module):
    import klayout.db as db

    # An L of a 500 by 100 foot and a 100 by 300 leg above its left end: 50000 at (250, 50)
    # and 30000 at (50, 250) give 80000 at (175, 125).
    shape = db.Polygon([db.Point(0, 0), db.Point(500, 0), db.Point(500, 100), db.Point(100, 100),
                        db.Point(100, 400), db.Point(0, 400)])
    assert module.centroid([shape]) == (Fraction(175), Fraction(125), 80000)

    # A 300 by 300 square with a 100 by 100 hole from (100, 50) to (200, 150): 90000 at
    # (150, 150) less 10000 at (150, 100) give 80000 at (150, 625/4).
    frame = db.Polygon(db.Box(0, 0, 300, 300))
    frame.insert_hole([db.Point(100, 50), db.Point(200, 50), db.Point(200, 150), db.Point(100, 150)])
    assert module.centroid([frame]) == (Fraction(150), Fraction(625, 4), 80000)

    # Both of equal area lie halfway between, in either order.
    assert module.centroid([shape, frame]) == (Fraction(325, 2), Fraction(1125, 8), 160000)
    assert module.centroid([frame, shape]) == (Fraction(325, 2), Fraction(1125, 8), 160000)


def test_case_files_match_their_generator():
    generator = load_script(CASES / "make_cases.py")
    committed = sorted(path.stem for path in CASES.glob("*.txt"))
    assert committed == sorted(generator.CASES)
    for name in generator.CASES:
        assert (CASES / f"{name}.txt").read_text() == generator.case_text(name), name


# The built pairs

BUILT = ROOT / "build" / "gds"
PAIR = "ipair_hvn_w40u_l1u_ng8_abba_d1_r0p5u"


def test_built_pairs_pass_with_the_groups_of_the_project(module, run):
    assert (BUILT / f"{PAIR}.gds").is_file(), f"{BUILT / PAIR}.gds is missing; make views builds it"
    code, output = run("--config", ROOT / "signoff" / "primitives.toml", "--groups", ROOT / "data" / "centroid.toml")
    assert_pass(code, output)
    cells = module.read_cells(ROOT / "signoff" / "primitives.toml")[1]
    abba = [cell for cell in cells if cell.startswith("ipair_") and "_abba_" in cell]
    assert len(abba) == 4
    for cell in abba:
        assert f"PASS {cell} group GA GB: offset 0.00 nm in x and 0.00 nm in y, bound 0 nm" in output, output
    for cell in cells:
        if cell.startswith("ipair_") and "_ab_" in cell:
            assert f"{cell}: no group, not judged" in output, output
    # Each device of the smallest pair has 8 fingers of 5 um by 1 um.
    assert f"{PAIR} group GA GB: GA at " in output and "8 channels, 40 um2; GB at" in output, output


def test_built_pair_with_one_channel_5_nm_short_fails(module, run, tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(BUILT / f"{PAIR}.gds"))
    cell = layout.cell(PAIR)
    cell.flatten(True)
    devices, faults = module.find_devices(module.Nets(layout, cell), ["GA", "GB"])
    assert not faults and len(devices["GA"]) == 8

    # Cutting 5 nm off the top of one 1 um long GA channel takes 0.005 um2 from it.
    channel = min(devices["GA"], key=lambda polygon: polygon.bbox().left).bbox()
    shapes = cell.shapes(layout.layer(1, 0))
    activ = db.Region(shapes) - db.Region(db.Box(channel.left, channel.top - 5, channel.right, channel.top))
    shapes.clear()
    shapes.insert(activ)
    layout.write(str(tmp_path / f"{PAIR}.gds"))

    groups = groups_file(tmp_path, (PAIR, ["GA", "GB"]))
    code, output = run("--layout", f"{tmp_path}/{{cell}}.gds", "--groups", groups)
    assert_fail(code, output)
    assert "GA at (13641.29, 4359.69) nm, 8 channels, 39.995 um2; GB at (13640.00, 4360.00) nm" in output, output
    # Both devices sit at (13640, 4360) nm before the cut. It takes 5000 nm2 from a channel
    # centred 10350 nm left of there at x = 3290 nm, and whose top edge lies 2500 nm above,
    # out of the 40000000 nm2 of GA, so GA moves by 5000 / 39995000 of 10350 and 2497.5 nm.
    assert (channel.center().x, channel.top) == (3290, 6860)
    assert (f"FAIL {PAIR} group GA GB: offset 1.29 nm in x (exactly 10350/7999 nm) and "
            "0.31 nm in y (exactly 4995/15998 nm), bound 0 nm, exceeded in x and y") in output, output
