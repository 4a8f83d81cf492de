# Runs scripts/wide_metal.py on the text layouts of tests/cases/wide_metal, written to GDS here.

from pathlib import Path

import pytest

from layout_case import write_case
from script_module import UNREADABLE, load_script, run_unreadable, runners, verdicts, write_cases

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wide_metal.py"
CASES = ROOT / "tests" / "cases" / "wide_metal"
BUILT = ROOT / "build" / "gds"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return write_cases(CASES, tmp_path_factory.mktemp("wide_metal_gds"))


run, run_cells = runners(SCRIPT)


assert_pass, assert_fail = verdicts("wide_metal")


# One grid step inside and past each rule

LIMITS = [
    ("m1e_225", "m1e_215", "Metal1", "M1.e", "0.22", "0.225", "0.215", "(0, 1)-(10, 1)"),
    ("m2e_245", "m2e_235", "Metal2", "M2.e", "0.24", "0.245", "0.235", "(0, 1)-(10, 1)"),
    ("m4e_245", "m4e_235", "Metal4", "M4.e", "0.24", "0.245", "0.235", "(0, 1)-(10, 1)"),
    ("m5e_245", "m5e_235", "Metal5", "M5.e", "0.24", "0.245", "0.235", "(0, 1)-(10, 1)"),
    ("m1f_605", "m1f_595", "Metal1", "M1.f", "0.6", "0.605", "0.595", "(0, 12)-(20, 12)"),
    ("m3f_605", "m3f_595", "Metal3", "M3.f", "0.6", "0.605", "0.595", "(0, 12)-(20, 12)"),
    ("tm2_5005", "tm2_4995", "TopMetal2", "TM2.bR", "5", "5.005", "4.995", "(0, 6)-(60, 6)"),
]


@pytest.mark.parametrize("inside, _past, layer, rule, required, space, _short, edge", LIMITS)
def test_space_a_grid_step_inside_the_rule_passes(gds, inside, _past, layer, rule, required, space, _short, edge):
    code, output = run_cells(gds, inside)
    assert_pass(code, output)
    assert (f"{inside} {layer}: margin +0.005 um by {rule}, space {float(space):.3f} um against {required} um, "
            f"between {edge} and ") in output, output
    assert f"PASS {inside}: least margin +0.005 um, on {layer} by {rule}" in output, output


@pytest.mark.parametrize("_inside, past, layer, rule, required, _space, short, edge", LIMITS)
def test_space_a_grid_step_past_the_rule_fails(gds, _inside, past, layer, rule, required, _space, short, edge):
    code, output = run_cells(gds, past)
    assert_fail(code, output)
    assert (f"FAIL {past} {layer}: margin -0.005 um by {rule}, space {float(short):.3f} um against {required} um, "
            f"between {edge} and ") in output, output
    assert f"FAIL {past}: least margin -0.005 um, on {layer} by {rule}" in output, output


def test_margin_matches_a_hand_calculation(gds):
    code, output = run_cells(gds, "m2e_235")
    assert_fail(code, output)
    # The wide Metal2 line ends at y = 1000 nm and its neighbour starts at y = 1235 nm, so the
    # space is 0.235 um and the margin 0.235 - 0.24 = -0.005 um, over the whole 10 um run.
    space = (1235 - 1000) / 1000
    assert round(space - 0.24, 3) == -0.005
    assert ("FAIL m2e_235 Metal2: margin -0.005 um by M2.e, space 0.235 um against 0.24 um, "
            "between (0, 1)-(10, 1) and (0, 1.235)-(10, 1.235) um") in output, output


# Probes of the kit's DRC, which passed every one of these in signoff while we fail them

PROBES = [
    ("probe_m1e_215", "Metal1", "-0.005", "M1.e", "0.215", "0.22", "(0, 1)-(5, 1) and (0, 1.215)-(5, 1.215)"),
    ("probe_m2e_235", "Metal2", "-0.005", "M2.e", "0.235", "0.24", "(0, 1)-(5, 1) and (0, 1.235)-(5, 1.235)"),
    ("probe_m3e_235", "Metal3", "-0.005", "M3.e", "0.235", "0.24", "(0, 1)-(5, 1) and (0, 1.235)-(5, 1.235)"),
    ("probe_m1f_590", "Metal1", "-0.010", "M1.f", "0.590", "0.6", "(0, 11)-(11, 11) and (0, 11.59)-(11, 11.59)"),
    ("probe_m2f_590", "Metal2", "-0.010", "M2.f", "0.590", "0.6", "(0, 11)-(11, 11) and (0, 11.59)-(11, 11.59)"),
    ("probe_tm2_4950", "TopMetal2", "-0.050", "TM2.bR", "4.950", "5", "(0, 6)-(60, 6) and (0, 10.95)-(60, 10.95)"),
]


@pytest.mark.parametrize("cell, layer, margin, rule, space, required, edges", PROBES)
def test_probe_that_the_kit_drc_passed_fails(gds, cell, layer, margin, rule, space, required, edges):
    code, output = run_cells(gds, cell)
    assert_fail(code, output)
    assert (f"FAIL {cell} {layer}: margin {margin} um by {rule}, space {space} um against {required} um, "
            f"between {edges} um") in output, output
    assert f"FAIL {cell}: least margin {margin} um, on {layer} by {rule}" in output, output


def test_probe_project_holds_the_probes_and_controls(tmp_path):
    writer = load_script(CASES / "write_probe.py")
    assert writer.main([str(tmp_path)]) == 0
    cells = [name for name, *_ in PROBES] + ["control_m1b_175", "control_lub_40"]
    assert sorted(path.stem for path in (tmp_path / "gds").glob("*.gds")) == sorted(cells)
    config = (tmp_path / "signoff" / "probe.toml").read_text()
    assert all(f'"{cell}",' in config for cell in cells), config


# Width and run thresholds

def test_line_of_exactly_the_width_is_not_wide(gds):
    code, output = run_cells(gds, "m1_width_300")
    assert_pass(code, output)
    assert "m1_width_300 Metal1: no wide line" in output, output


def test_line_a_grid_step_wider_is_wide(gds):
    code, output = run_cells(gds, "m1_width_305")
    assert_fail(code, output)
    assert "FAIL m1_width_305 Metal1: margin -0.040 um by M1.e, space 0.180 um against 0.22 um" in output, output


def test_run_of_exactly_the_threshold_passes(gds):
    code, output = run_cells(gds, "m1_run_1000")
    assert_pass(code, output)
    assert "m1_run_1000 Metal1: no neighbour within 0.44 um (M1.e) of a wide line" in output, output


def test_run_a_grid_step_longer_fails(gds):
    code, output = run_cells(gds, "m1_run_1005")
    assert_fail(code, output)
    assert ("FAIL m1_run_1005 Metal1: margin -0.020 um by M1.e, space 0.200 um against 0.22 um, "
            "between (4, 1)-(5.005, 1) and (4, 1.2)-(5.005, 1.2) um") in output, output


# The top edge runs straight on where the line narrows, so only its wide stretch counts as run.
def test_run_counts_along_the_wide_part_only(gds):
    code, output = run_cells(gds, "m1_partly_wide_1000")
    assert_pass(code, output)
    assert "m1_partly_wide_1000 Metal1: no neighbour within 0.44 um (M1.e) of a wide line" in output, output
    code, output = run_cells(gds, "m1_partly_wide_1005")
    assert_fail(code, output)
    assert ("FAIL m1_partly_wide_1005 Metal1: margin -0.020 um by M1.e, space 0.200 um against 0.22 um, "
            "between (0, 1)-(1.005, 1) and (0, 1.2)-(1.005, 1.2) um") in output, output


# The kit's deck checks Metal against its own wide part with shielding, and a run of its metal1
# table on this case gave no M1.e marker, so the case holds that we measure the space.
def test_space_between_two_wide_lines_counts(gds):
    code, output = run_cells(gds, "m1_both_wide")
    assert_fail(code, output)
    assert "FAIL m1_both_wide Metal1: margin -0.005 um by M1.e, space 0.215 um" in output, output


def test_notch_of_one_polygon_is_measured(gds):
    code, output = run_cells(gds, "m1_notch_225")
    assert_pass(code, output)
    assert ("m1_notch_225 Metal1: margin +0.005 um by M1.e, space 0.225 um against 0.22 um, "
            "between (1, 0.2)-(1, 10) and (1.225, 0.2)-(1.225, 10) um") in output, output
    code, output = run_cells(gds, "m1_notch_215")
    assert_fail(code, output)
    assert "FAIL m1_notch_215 Metal1: margin -0.005 um by M1.e, space 0.215 um" in output, output


def test_topmetal2_under_ind_is_not_wide(gds):
    code, output = run_cells(gds, "tm2_ind")
    assert_pass(code, output)
    assert "tm2_ind TopMetal2: no wide line" in output, output


# Cells without a margin

def test_wide_line_without_a_neighbour_in_the_window_passes(gds):
    code, output = run_cells(gds, "m1_alone")
    assert_pass(code, output)
    assert "m1_alone Metal1: no neighbour within 0.44 um (M1.e) of a wide line" in output, output
    assert "PASS m1_alone: no wide line with a neighbour" in output, output
    assert "margin" not in output, output
    code, output = run_cells(gds, "m3_alone")
    assert_pass(code, output)
    assert "m3_alone Metal3: no neighbour within 0.48 um (M3.e) or 1.2 um (M3.f) of a wide line" in output, output


def test_narrow_lines_alone_pass(gds):
    code, output = run_cells(gds, "m1_narrow")
    assert_pass(code, output)
    assert "m1_narrow Metal1: no wide line" in output, output
    assert "margin" not in output, output


def test_missing_layers_are_skipped(gds):
    code, output = run_cells(gds, "m1e_225")
    assert_pass(code, output)
    for layer in ["Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]:
        assert layer not in output, output
    code, output = run_cells(gds, "no_metal")
    assert_pass(code, output)
    assert "PASS no_metal: no Metal1 to Metal5 or TopMetal2" in output, output


# Least margin, each way round

@pytest.mark.parametrize("cells", [("m1e_225", "m1e_240"), ("m1e_240", "m1e_225")])
def test_least_margin_of_two_cells_in_either_order(gds, cells):
    code, output = run_cells(gds, *cells)
    assert_pass(code, output)
    assert "PASS m1e_225: least margin +0.005 um, on Metal1 by M1.e" in output, output
    assert "PASS m1e_240: least margin +0.020 um, on Metal1 by M1.e" in output, output
    assert "least margin of the run: +0.005 um, m1e_225 on Metal1 by M1.e" in output, output


@pytest.mark.parametrize("cells", [("m1e_225", "m1e_215"), ("m1e_215", "m1e_225")])
def test_one_failing_cell_fails_the_run_in_either_order(gds, cells):
    code, output = run_cells(gds, *cells)
    assert_fail(code, output)
    assert "PASS m1e_225: least margin +0.005 um" in output, output
    assert "FAIL m1e_215: least margin -0.005 um" in output, output
    assert "least margin of the run: -0.005 um, m1e_215 on Metal1 by M1.e" in output, output
    names = [line.split()[1].rstrip(":") for line in output.splitlines()
             if line.startswith(("PASS", "FAIL")) and ": least margin" in line]
    assert names == list(cells), output


@pytest.mark.parametrize("cell, least, other", [("metal1_least", "Metal1 by M1.e", "Metal2 by M2.e"),
                                                 ("metal2_least", "Metal2 by M2.e", "Metal1 by M1.e")])
def test_least_of_two_layers_in_either_order(gds, cell, least, other):
    code, output = run_cells(gds, cell)
    assert_pass(code, output)
    layer, rule = least.split(" by ")
    other_layer, other_rule = other.split(" by ")
    assert f"{cell} {layer}: margin +0.005 um by {rule}" in output, output
    assert f"{cell} {other_layer}: margin +0.020 um by {other_rule}" in output, output
    assert f"PASS {cell}: least margin +0.005 um, on {least}" in output, output


# M1.e sees both neighbours and M1.f only the one above, whose run is 20 um.
@pytest.mark.parametrize("cell, least, line", [
    ("m1e_least", "M1.e", "margin +0.005 um by M1.e, space 0.225 um against 0.22 um, "
                          "between (0, 0)-(5, 0) and (0, -0.225)-(5, -0.225) um"),
    ("m1f_least", "M1.f", "margin +0.005 um by M1.f, space 0.605 um against 0.6 um, "
                          "between (0, 12)-(20, 12) and (0, 12.605)-(20, 12.605) um"),
])
def test_least_of_two_rules_on_one_layer_in_either_order(gds, cell, least, line):
    code, output = run_cells(gds, cell)
    assert_pass(code, output)
    assert f"{cell} Metal1: {line}" in output, output
    assert f"PASS {cell}: least margin +0.005 um, on Metal1 by {least}" in output, output


# Unreadable input

@pytest.mark.parametrize("kind", UNREADABLE)
def test_unreadable_gds_fails(kind, gds, tmp_path):
    code, output, line = run_unreadable(kind, run, gds, tmp_path, "m1e_225", seed=23)
    assert_fail(code, output)
    assert line in output, output


def test_empty_cell_fails(tmp_path):
    case = tmp_path / "inline.txt"
    case.write_text("cell blank\n")
    write_case(case, tmp_path)
    code, output = run_cells(tmp_path, "blank")
    assert_fail(code, output)
    assert f"FAIL blank: cell blank in {tmp_path}/blank.gds draws nothing" in output, output


def test_slanted_metal_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("slanted")
    cell.shapes(layout.layer(10, 0)).insert(db.Polygon([db.Point(0, 0), db.Point(2000, 0), db.Point(0, 2000)]))
    layout.write(str(tmp_path / "slanted.gds"))
    code, output = run_cells(tmp_path, "slanted")
    assert_fail(code, output)
    assert "FAIL slanted: Metal2 has a slanted edge near (1, 1) um, which the check does not judge" in output, output


def test_crash_fails_the_cell(gds, monkeypatch, capsys):
    module = load_script(SCRIPT)

    def broken(*arguments):
        raise RuntimeError("no region")

    monkeypatch.setattr(module, "wide_part", broken)
    assert module.main(["--layout", f"{gds}/{{cell}}.gds", "m1e_225"]) == 1
    output = capsys.readouterr().out
    assert "FAIL m1e_225: exception RuntimeError: no region" in output, output
    assert output.strip().splitlines()[-1] == "wide_metal: FAIL", output


# Command line and config

def test_config_names_the_cells(gds, tmp_path):
    config = tmp_path / "primitives.toml"
    config.write_text(f'[library]\ncells = ["m2e_245", "m1_narrow"]\nlayout = "{gds}/{{cell}}.gds"\n')
    code, output = run("--config", config)
    assert_pass(code, output)
    assert "PASS m2e_245: least margin +0.005 um, on Metal2 by M2.e" in output, output
    assert "m1_narrow Metal1: no wide line" in output, output


def test_missing_config_fails(tmp_path):
    code, output = run("--config", tmp_path / "absent.toml")
    assert_fail(code, output)
    assert f"FAIL cannot read {tmp_path}/absent.toml" in output, output


@pytest.mark.parametrize("text, says", [
    ("[library\n", "FAIL cannot parse {config}"),
    ('[library]\nlayout = "{cell}.gds"\n', "FAIL {config} has no [library] cells list of names"),
    ('[library]\ncells = []\nlayout = "{cell}.gds"\n', "FAIL {config} has no [library] cells list of names"),
])
def test_garbled_config_fails(tmp_path, text, says):
    config = tmp_path / "primitives.toml"
    config.write_text(text)
    code, output = run("--config", config)
    assert_fail(code, output)
    assert says.format(config=config) in output, output


@pytest.mark.parametrize("arguments", [[], ["--layout", "{cell}.gds"], ["--config", "a.toml", "m1e_225"]])
def test_usage_errors_exit_with_2(arguments):
    code, output = run(*arguments)
    assert code == 2, output


def test_case_files_match_their_generator():
    generator = load_script(CASES / "make_cases.py")
    committed = sorted(path.stem for path in CASES.glob("*.txt"))
    assert committed == sorted(generator.NAMES)
    for name in generator.NAMES:
        assert (CASES / f"{name}.txt").read_text() == generator.case_text(name), name


# The built cells

def test_built_cells_pass():
    config = ROOT / "signoff" / "primitives.toml"
    assert (BUILT / "ringsub_r0p5u_hvn_w2u_l1u_ng2_x2.gds").is_file(), f"{BUILT} is missing; make views builds it"
    code, output = run("--config", config, cwd=ROOT)
    assert_pass(code, output)
    cells = load_script(ROOT / "scripts" / "signoff_cells.py").read_cells(config)[1]
    verdicts_by_cell = [line.split()[1].rstrip(":") for line in output.splitlines() if line.startswith("PASS ")]
    assert verdicts_by_cell == cells, output
