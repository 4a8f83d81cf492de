# Runs scripts/lef_read.py through OpenROAD on our own LEF cases against a cell drawn here.

import os
import subprocess
import sys
from pathlib import Path

import pytest

from script_module import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "lef_read.py"
CASES = ROOT / "tests" / "cases" / "lef_read"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
TECH = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lef" / "sg13g2_tech.lef"


def draw(path, name="cmim_5x5", width=6200, height=6200):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(67, 0)).insert(db.Box(0, 0, width, height))
    cell.shapes(layout.layer(126, 0)).insert(db.Box(580, 580, 5620, 5620))
    cell.shapes(layout.layer(126, 25)).insert(db.Text("PLUS", db.Trans(3100, 3100)))
    cell.shapes(layout.layer(67, 25)).insert(db.Text("MINUS", db.Trans(290, 3100)))
    cell.shapes(layout.layer(63, 0)).insert(db.Text("not a port", db.Trans(100, 100)))
    layout.write(str(path))


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef_read_gds")
    draw(folder / "cmim_5x5.gds")
    return folder


def run(lefs, gds_folder, tmp_path, tech=TECH, path=None):
    assert TECH.is_file(), f"no technology LEF at {TECH}"
    env = dict(os.environ)
    if path is not None:
        env["PATH"] = path
    command = [sys.executable, str(SCRIPT), "--tech", str(tech), "--gds", str(gds_folder),
               "--run", str(tmp_path / "run")] + [str(lef) for lef in lefs]
    result = subprocess.run(command, capture_output=True, text=True, env=env, timeout=300)
    return result.returncode, result.stdout + result.stderr


def case(name):
    return CASES / name / "cmim_5x5.lef"


def test_standard_lef_passes(gds, tmp_path):
    code, output = run([case("good")], gds, tmp_path)
    assert code == 0, output
    assert "cmim_5x5.lef: 6.2 um by 6.2 um, 2 pins" in output, output
    assert "lef_read: PASS, all 1 files read" in output, output


def test_macro_semicolon_fails(gds, tmp_path):
    code, output = run([case("semicolon")], gds, tmp_path)
    assert code == 1, output
    assert "at line 2, on token ;" in output, output
    assert "OpenROAD holds no macro from this file" in output, output
    assert "lef_read: FAIL, 1 of 1 files" in output, output


@pytest.mark.parametrize("name, size", [
    ("wide", "size 6.205 um by 6.2 um"),
    ("narrow", "size 6.195 um by 6.2 um"),
    ("tall", "size 6.2 um by 6.205 um"),
])
def test_size_one_grid_step_off_fails(gds, tmp_path, name, size):
    code, output = run([case(name)], gds, tmp_path)
    assert code == 1, output
    assert f"{size}, cell 6.2 um by 6.2 um" in output, output


def test_missing_pin_fails(gds, tmp_path):
    code, output = run([case("one_pin")], gds, tmp_path)
    assert code == 1, output
    assert "1 pins ['PLUS'], the cell labels 2 ports ['MINUS', 'PLUS']" in output, output


def test_extra_label_fails(tmp_path):
    import klayout.db as db

    folder = tmp_path / "gds"
    folder.mkdir()
    draw(folder / "cmim_5x5.gds")
    layout = db.Layout()
    layout.read(str(folder / "cmim_5x5.gds"))
    layout.top_cell().shapes(layout.layer(8, 25)).insert(db.Text("SUB", db.Trans(0, 0)))
    layout.write(str(folder / "cmim_5x5.gds"))
    code, output = run([case("good")], folder, tmp_path)
    assert code == 1, output
    assert "2 pins ['MINUS', 'PLUS'], the cell labels 3 ports ['MINUS', 'PLUS', 'SUB']" in output, output


@pytest.mark.parametrize("name, message", [
    ("unknown_layer", "[WARNING ODB-0176] error: undefined layer (Metal9) referenced"),
    ("garbled", "at line 1, on token this"),
])
def test_reader_complaint_fails(gds, tmp_path, name, message):
    code, output = run([case(name)], gds, tmp_path)
    assert code == 1, output
    assert message in output, output


def test_one_bad_file_fails_the_set(gds, tmp_path):
    folder = tmp_path / "lefs"
    folder.mkdir()
    good = folder / "cmim_5x5.lef"
    good.write_text(case("good").read_text())
    other = folder / "cmim_6x6.lef"
    other.write_text(case("semicolon").read_text().replace("cmim_5x5", "cmim_6x6"))
    for order in ([good, other], [other, good]):
        code, output = run(order, gds, tmp_path)
        assert code == 1, output
        assert f"PASS {good}: 6.2 um by 6.2 um, 2 pins" in output, output
        assert f"FAIL {other}: OpenROAD holds no macro from this file" in output, output
        assert "lef_read: FAIL, 1 of 2 files" in output, output


def test_macro_named_apart_from_its_file_fails(gds, tmp_path):
    folder = tmp_path / "lefs"
    folder.mkdir()
    lef = folder / "cmim_5x5.lef"
    lef.write_text(case("good").read_text().replace("cmim_5x5", "cmim_6x6"))
    code, output = run([lef], gds, tmp_path)
    assert code == 1, output
    assert "expected one macro cmim_5x5, read ['cmim_6x6']" in output, output


def test_duplicate_names_fail(gds, tmp_path):
    code, output = run([case("good"), case("wide")], gds, tmp_path)
    assert code == 1, output
    assert "2 files are named cmim_5x5" in output, output


def test_missing_inputs_fail(gds, tmp_path):
    code, output = run([CASES / "absent" / "cmim_5x5.lef"], gds, tmp_path)
    assert code == 1 and "not found" in output, output
    code, output = run([], gds, tmp_path)
    assert code == 1 and "FAIL no LEF file given" in output, output
    code, output = run([case("good")], tmp_path / "no_gds", tmp_path)
    assert code == 1 and "cmim_5x5.gds not found" in output, output
    code, output = run([case("good")], gds, tmp_path, tech=tmp_path / "absent.lef")
    assert code == 1 and "technology LEF" in output and "not found" in output, output


def test_bad_gds_fails(tmp_path):
    folder = tmp_path / "gds"
    folder.mkdir()
    (folder / "cmim_5x5.gds").write_text("this is not a GDS stream\n")
    code, output = run([case("good")], folder, tmp_path)
    assert code == 1 and "cmim_5x5.gds is not a GDS file" in output, output
    draw(folder / "cmim_5x5.gds", name="cmim_6x6")
    code, output = run([case("good")], folder, tmp_path)
    assert code == 1 and "has top cells ['cmim_6x6'], expected only cmim_5x5" in output, output


def test_bad_technology_lef_fails(gds, tmp_path):
    code, output = run([case("good")], gds, tmp_path, tech=case("garbled"))
    assert code == 1, output
    assert "openroad exited with 1 after" in output and "lef_read: FAIL" in output, output


def test_missing_openroad_fails(gds, tmp_path):
    empty = tmp_path / "empty_path"
    empty.mkdir()
    code, output = run([case("good")], gds, tmp_path, path=str(empty))
    assert code == 1 and "openroad is not on PATH" in output, output


def test_log_parsing():
    module = load_script(SCRIPT)
    lefs = [Path("/a.lef")]
    good = "ibaprim: dbu 1000\nibaprim: file /a.lef\n[INFO ODB-0227] LEF file: /a.lef\nibaprim: macro a a 10 20 X,Y\nibaprim: done\n"
    problems, macros, dbu = module.parse_log(good, lefs)
    assert problems == {None: [], "/a.lef": []} and macros == [("a", "a", 10, 20, ["X", "Y"])] and dbu == 1000

    problems, _, _ = module.parse_log(good.replace("[INFO ODB-0227]", "something else"), lefs)
    assert problems["/a.lef"] == ["unexpected output: something else LEF file: /a.lef"]
    problems, _, _ = module.parse_log("[WARNING ODB-0001] tech\n" + good, lefs)
    assert problems[None] == ["[WARNING ODB-0001] tech"]

    for broken in (good.replace("ibaprim: done\n", ""), good.replace("ibaprim: dbu 1000\n", ""),
                   good.replace("/a.lef\n[INFO", "/b.lef\n[INFO")):
        with pytest.raises(module.CheckError):
            module.parse_log(broken, lefs)
