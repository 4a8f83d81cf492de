# Runs scripts/pcell_compare.py through klayout -zz on drawn and mutated cells.

import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "pcell_compare.py"
DRAW = ROOT / "tests" / "pcell_draw.py"
CASES = ROOT / "tests" / "cases" / "pcell_compare"
FAKE_KIT = CASES / "fake_kit"


def kit_path():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    assert (path / "tech" / "pymacros" / "autorun.lym").is_file(), f"no ihp-sg13g2 KLayout setup under {path}"
    return path


def private_temp(folder):
    """The environment with a temporary folder of the run's own.

    The kit's PCell library writes preprocessed modules into the temporary folder under fixed
    names and deletes them after loading, so two runs that share one can break each other.
    """
    env = dict(os.environ)
    env["TMPDIR"] = tempfile.mkdtemp(dir=folder)
    return env


@pytest.fixture(scope="session")
def workdir(tmp_path_factory):
    """Folder with gds/ drawn from the PCells, used as the current directory of every run."""
    folder = tmp_path_factory.mktemp("pcell_compare")
    kit_path()
    subprocess.run([sys.executable, str(DRAW), str(folder / "gds")], check=True, timeout=120, env=private_temp(folder))

    good = (folder / "gds" / "hvn_w2u_l1u_ng2.gds").read_bytes()
    (folder / "gds" / "truncated.gds").write_bytes(good[:200])
    (folder / "gds" / "text.gds").write_text("this is not a GDS stream\n")
    return folder


def run_compare(workdir, list_path=None, klayout_path=None, extra=()):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    env = private_temp(workdir)
    env["KLAYOUT_PATH"] = str(klayout_path or kit_path())
    command = [klayout, "-zz", "-r", str(SCRIPT)]
    if list_path is not None:
        command += ["-rd", f"list={list_path}"]
    command += list(extra)
    result = subprocess.run(command, cwd=workdir, env=env, capture_output=True, text=True, timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_case(workdir, name, **options):
    return run_compare(workdir, CASES / f"{name}.tsv", **options)


def write_list(folder, name, rows):
    path = folder / f"{name}.tsv"
    path.write_text("gds\tcell\tpcell\tparams\n" + "".join(row + "\n" for row in rows))
    return path


def fail_lines(output):
    return [line for line in output.splitlines() if line.startswith("FAIL")]


# Equal cells

@pytest.mark.parametrize("name, cells", [
    ("equal_nmos", ["hvn_w2u_l1u_ng2_core"]),
    ("equal_pmos", ["hvp_w2u_l1u_ng2_core"]),
    ("equal_cmim", ["cmim_5x5_core"]),
    ("equal_rhigh", ["rhigh_w0p5u_l0p96u_b0_core", "rhigh_w0p5u_l0p96u_b2_core"]),
    ("equal_all", ["hvn_w2u_l1u_ng2_core", "hvn_w40u_l1u_ng8_core", "hvp_w2u_l1u_ng2_core",
                   "hvp_w80u_l1u_ng16_core", "cmim_5x5_core", "cmim_10x10_core"]),
])
def test_equal_rows_pass(workdir, name, cells):
    code, output = run_case(workdir, name)
    assert code == 0, output
    assert not fail_lines(output), output
    for number, cell in enumerate(cells, start=2):
        assert f"PASS line {number} {cell}" in output, output
        layer_lines = [line for line in output.splitlines() if line.startswith(cell + "  ") and " xor " in line]
        assert layer_lines, output
        assert all(line.endswith("xor 0.000000") for line in layer_lines), output
    assert f"pcell_compare: PASS, all {len(cells)} rows match" in output, output


def test_all_six_draw_in_any_order(workdir, tmp_path):
    # Every row of the six, three times over and in two orders, in one process.
    rows = (CASES / "equal_all.tsv").read_text().splitlines()[1:]
    path = write_list(tmp_path, "repeated", (rows + rows[::-1]) * 3)
    code, output = run_compare(workdir, path)
    assert code == 0, output
    assert "drew nothing" not in output
    assert "pcell_compare: PASS, all 36 rows match" in output, output


# Differing cells

@pytest.mark.parametrize("name, reasons", [
    ("cut_moved", ["layer 6/0 differs, xor 0.001600"]),
    ("missing_layer", ["layer 44/0 only in the PCell"]),
    ("extra_layer", ["layer 10/0 only in our cell"]),
    ("text_moved", ["text 'nmosHV' 63/0 at (0.845, 0.500) turned 90 size 0.100 only in our cell",
                    "text 'nmosHV' 63/0 at (0.840, 0.500) turned 90 size 0.100 only in the PCell"]),
    ("text_turned", ["text 'nmosHV' 63/0 at (0.840, 0.500) turned 0 size 0.100 only in our cell",
                     "text 'nmosHV' 63/0 at (0.840, 0.500) turned 90 size 0.100 only in the PCell"]),
])
def test_differences_fail(workdir, name, reasons):
    code, output = run_case(workdir, name)
    assert code == 1, output
    found = fail_lines(output)
    assert found == [f"FAIL line 2 hvn_w2u_l1u_ng2_core: {reason}" for reason in reasons], output
    assert "pcell_compare: FAIL, 1 of 1 rows differ or could not be checked" in output, output


@pytest.mark.parametrize("name, reasons", [
    ("rhigh_cut_moved", ["layer 6/0 differs, xor 0.001600"]),
    ("rhigh_label_changed", ["text 'rhigh r=1000.000' 63/0 at (0.250, 0.245) turned 0 size 0.100 only in our cell",
                             "text 'rhigh r=12839.671' 63/0 at (0.250, 0.245) turned 0 size 0.100 only in the PCell"]),
])
def test_rhigh_differences_fail(workdir, name, reasons):
    code, output = run_case(workdir, name)
    assert code == 1, output
    found = fail_lines(output)
    assert found == [f"FAIL line 2 rhigh_w0p5u_l0p96u_b2_core: {reason}" for reason in reasons], output


@pytest.mark.parametrize("name, failing, passing", [
    ("differ_then_equal", 2, 3),
    ("equal_then_differ", 3, 2),
])
def test_one_differing_row_fails_the_list(workdir, name, failing, passing):
    code, output = run_case(workdir, name)
    assert code == 1, output
    assert fail_lines(output) == [f"FAIL line {failing} hvn_w2u_l1u_ng2_core: layer 6/0 differs, xor 0.001600"], output
    assert f"PASS line {passing} cmim_5x5_core" in output, output
    assert "pcell_compare: FAIL, 1 of 2 rows differ or could not be checked" in output, output


# Bad inputs

@pytest.mark.parametrize("name, reason", [
    ("missing_gds", "FAIL line 2 hvn_w3u_l1u_ng2_core: GDS gds/hvn_w3u_l1u_ng2.gds not found"),
    ("missing_cell", "FAIL line 2 hvn_w2u_l1u_ng4_core: no cell hvn_w2u_l1u_ng4_core in gds/hvn_w2u_l1u_ng2.gds"),
    ("short_row", "FAIL line 2 hvn_w2u_l1u_ng2_core: short row (3 of 4 fields)"),
    ("long_row", "FAIL line 2 hvn_w2u_l1u_ng2_core: long row (5 fields, expected 4)"),
    ("unknown_pcell", "FAIL line 2 hvn_w2u_l1u_ng2_core: unknown pcell nmosX"),
    ("bad_value", "FAIL line 2 hvn_w2u_l1u_ng2_core: bad value w=2x"),
    ("unknown_parameter", "FAIL line 2 hvn_w2u_l1u_ng2_core: unknown parameter nf for nmosHV"),
    ("missing_parameter", "FAIL line 2 hvn_w2u_l1u_ng2_core: missing parameter ng for nmosHV"),
    ("no_parameters", "FAIL line 2 cmim_5x5_core: no parameters for cmim"),
    ("rhigh_bad_bends", "FAIL line 2 rhigh_w0p5u_l0p96u_b2_core: bad value b=-1 (expected a count from 0 to 1000)"),
    ("rhigh_missing_parameter", "FAIL line 2 rhigh_w0p5u_l0p96u_b2_core: missing parameter b for rhigh"),
])
def test_bad_row_fails(workdir, name, reason):
    code, output = run_case(workdir, name)
    assert code == 1, output
    assert len(fail_lines(output)) == 1 and fail_lines(output)[0].startswith(reason), output
    assert "pcell_compare: FAIL, 1 of 1 rows differ or could not be checked" in output, output


@pytest.mark.parametrize("gds, reason", [
    ("truncated.gds", "cannot be read"),
    ("text.gds", "is not a GDS file"),
])
def test_garbled_gds_fails(workdir, tmp_path, gds, reason):
    path = write_list(tmp_path, gds.replace(".", "_"),
                      [f"gds/{gds}\thvn_w2u_l1u_ng2_core\tnmosHV\tw=2u,l=1u,ng=2"])
    code, output = run_compare(workdir, path)
    assert code == 1, output
    assert fail_lines(output)[0].startswith(f"FAIL line 2 hvn_w2u_l1u_ng2_core: GDS gds/{gds} {reason}"), output


def test_bad_lengths_fail(workdir, tmp_path):
    values = ["abc", "-2u", "0u", "2.0005u", "2", "2um", "2500.005u"]
    path = write_list(tmp_path, "bad_lengths",
                      [f"gds/hvn_w2u_l1u_ng2.gds\thvn_w2u_l1u_ng2_core\tnmosHV\tw={value},l=1u,ng=2" for value in values])
    code, output = run_compare(workdir, path)
    assert code == 1, output
    found = fail_lines(output)
    assert len(found) == len(values), output
    for number, (line, value) in enumerate(zip(found, values), start=2):
        assert line.startswith(f"FAIL line {number} hvn_w2u_l1u_ng2_core: bad value w={value} "), output
    assert f"pcell_compare: FAIL, {len(values)} of {len(values)} rows" in output, output


def test_bad_bend_counts_fail(workdir, tmp_path):
    values = ["-1", "2.5", "x", "", "02", "1001"]
    path = write_list(tmp_path, "bad_bends",
                      [f"gds/rhigh_w0p5u_l0p96u_b2.gds\trhigh_w0p5u_l0p96u_b2_core\trhigh\tw=0.5u,l=0.96u,b={value},ps=0.18u"
                       for value in values])
    code, output = run_compare(workdir, path)
    assert code == 1, output
    found = fail_lines(output)
    assert len(found) == len(values), output
    for number, (line, value) in enumerate(zip(found, values), start=2):
        expected = "bad parameter 'b='" if value == "" else f"bad value b={value} "
        assert line.startswith(f"FAIL line {number} rhigh_w0p5u_l0p96u_b2_core: {expected}"), output


def test_nanometre_values_pass(workdir, tmp_path):
    path = write_list(tmp_path, "nanometres",
                      ["gds/hvn_w2u_l1u_ng2.gds\thvn_w2u_l1u_ng2_core\tnmosHV\tw=2000n,l=1000n,ng=2",
                       "gds/cmim_5x5.gds\tcmim_5x5_core\tcmim\tw=5.0u,l=5000n"])
    code, output = run_compare(workdir, path)
    assert code == 0, output
    assert "pcell_compare: PASS, all 2 rows match" in output, output


@pytest.mark.parametrize("name, reason", [
    ("bad_header", "FAIL bad header 'gds\\tcell\\tpcell'"),
    ("empty", "FAIL list"),
])
def test_bad_list_fails(workdir, name, reason):
    code, output = run_case(workdir, name)
    assert code == 1, output
    assert fail_lines(output)[0].startswith(reason), output
    assert name != "empty" or fail_lines(output)[0].endswith("has no rows"), output
    assert "pcell_compare: FAIL, no rows compared" in output, output


def test_missing_list_fails(workdir):
    code, output = run_compare(workdir)
    assert code == 1, output
    assert "FAIL no list given" in output, output

    code, output = run_compare(workdir, workdir / "nothere.tsv")
    assert code == 1, output
    assert "not found" in fail_lines(output)[0], output


# Stand-in library

def test_pcell_that_draws_nothing_or_prints_fails(workdir, tmp_path):
    # The stand-in SG13_dev has an nmosHV that draws nothing and a cmim that
    # prints a traceback as the kit does when its own code raises.
    path = write_list(tmp_path, "stand_in",
                      ["gds/hvn_w2u_l1u_ng2.gds\thvn_w2u_l1u_ng2_core\tnmosHV\tw=2u,l=1u,ng=2",
                       "gds/cmim_5x5.gds\tcmim_5x5_core\tcmim\tw=5u,l=5u"])
    code, output = run_compare(workdir, path, klayout_path=FAKE_KIT)
    assert code == 1, output
    assert fail_lines(output) == [
        "FAIL line 2 hvn_w2u_l1u_ng2_core: PCell nmosHV w=2u,l=1u,ng=2 drew nothing",
        "FAIL line 3 cmim_5x5_core: PCell cmim printed output while drawing",
    ], output


# Hand calculation

def test_cmim_areas_match_hand_calculation(workdir):
    # A 5 um x 5 um cap_cmim has 4 x 4 Vmim of 0.42 um, so 16 x 0.1764 = 2.8224 um2 of via,
    # 25 um2 of MIM and a Metal5 plate of 6.2 um x 6.2 um = 38.44 um2.
    code, output = run_case(workdir, "equal_cmim")
    assert code == 0, output
    assert "cmim_5x5_core  36/0  our 25.000000  pcell 25.000000  xor 0.000000" in output, output
    assert "cmim_5x5_core  129/0  our 2.822400  pcell 2.822400  xor 0.000000" in output, output
    assert "cmim_5x5_core  67/0  our 38.440000  pcell 38.440000  xor 0.000000" in output, output


def test_unregistered_library_fails(workdir, tmp_path):
    # A KLAYOUT_PATH without the kit's autorun leaves SG13_dev unregistered.
    code, output = run_case(workdir, "equal_cmim", klayout_path=tmp_path)
    assert code == 1, output
    assert fail_lines(output)[0].startswith("FAIL library SG13_dev is not registered"), output
    assert "pcell_compare: FAIL, no rows compared" in output, output
