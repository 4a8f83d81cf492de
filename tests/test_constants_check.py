# Runs scripts/constants_check.py on the committed constants and on altered copies of its inputs.

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from script_module import load_script

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "constants_check.py"
SAMPLES = ROOT / "tests" / "cases" / "constants"
CONSTANTS = ROOT / "data" / "constants.toml"
CASES = ROOT / "tests" / "cases" / "constants_check"
GM_ID = CASES / "gm_id.txt"
FLICKER = CASES / "flicker.txt"


def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    assert (path / "sg13g2_moshv_mismatch.lib").is_file(), f"no ihp-sg13g2 models under {path}"
    return path


def run_check(samples=SAMPLES, constants=CONSTANTS, kit=None, gm_id=GM_ID, flicker=FLICKER, env=None):
    command = [sys.executable, str(SCRIPT), "--samples", str(samples), "--constants", str(constants),
               "--kit", str(kit or kit_models()), "--gm-id", str(gm_id), "--flicker", str(flicker)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120, env=env)
    return result.returncode, result.stdout + result.stderr


def scaled_constants(tmp_path, table, key, factor):
    # A copy of the constants with one value multiplied.
    text = CONSTANTS.read_text()
    header = f"[{table}]"
    start = text.index(header)
    line = re.compile(rf"^{key} = (\S+)$", re.MULTILINE).search(text, start)
    value = float(line.group(1)) * factor
    path = tmp_path / "constants.toml"
    path.write_text(text[:line.start(1)] + f"{value:.6e}" + text[line.end(1):])
    return path


def scaled_figure(tmp_path, source, name, factor):
    text = source.read_text()
    value = float(re.search(rf"^{name} = (\S+)$", text, re.MULTILINE).group(1))
    path = tmp_path / source.name
    path.write_text(re.sub(rf"^{name} = \S+$", f"{name} = {value * factor:.6e}", text, flags=re.MULTILINE))
    return path


def altered_kit(tmp_path, file_name, pattern, replacement):
    folder = tmp_path / "kit"
    shutil.copytree(kit_models(), folder)
    path = folder / file_name
    text, count = re.subn(pattern, replacement, path.read_text(), count=1)
    assert count == 1, f"{pattern} not found in {file_name}"
    path.write_text(text)
    return folder


def line_of(output, start):
    return [line for line in output.splitlines() if line.startswith(start)]


def test_committed_constants_pass():
    code, output = run_check()
    assert code == 0, output
    assert "constants: 16 passed, 0 failed" in output


@pytest.mark.parametrize("factor, verdict", [(1.11, "FAIL"), (1.09, "PASS"), (0.89, "FAIL"), (0.91, "PASS")])
def test_scipy_limit_in_both_directions(tmp_path, factor, verdict):
    constants = scaled_constants(tmp_path, "sg13_hv_pmos.avt", "value", factor)
    _, output = run_check(constants=constants)
    assert line_of(output, f"{verdict} sg13_hv_pmos AVT, ibaprim against scipy"), output


@pytest.mark.parametrize("factor", [math.sqrt(2), 2.0, 1 / math.sqrt(2), 0.5])
def test_kit_comparison_catches_root_two_and_two(tmp_path, factor):
    for table, start in [("sg13_hv_nmos.avt", "FAIL sg13_hv_nmos AVT against"), ("rhigh.ar", "FAIL rhigh AR against"),
                         ("cap_cmim.ac", "FAIL cap_cmim AC against")]:
        constants = scaled_constants(tmp_path, table, "value", factor)
        code, output = run_check(constants=constants)
        assert code == 1 and line_of(output, start), output


@pytest.mark.parametrize("factor, verdict", [(1.21, "FAIL"), (1.19, "PASS"), (0.79, "FAIL"), (0.81, "PASS")])
def test_kit_limit_in_both_directions(tmp_path, factor, verdict):
    reference = math.sqrt(2) * 4.5
    ours = float(re.search(r"\[sg13_hv_pmos.avt\]\nvalue = (\S+)", CONSTANTS.read_text()).group(1))
    constants = scaled_constants(tmp_path, "sg13_hv_pmos.avt", "value", factor * reference / ours)
    _, output = run_check(constants=constants)
    assert line_of(output, f"{verdict} sg13_hv_pmos AVT against sqrt(2)"), output


def test_kit_value_is_read_at_test_time(tmp_path):
    kit = altered_kit(tmp_path, "sg13g2_moshv_mismatch.lib", r"(sg13g2_hv_nmos_delvto_mm\s*=\s*)0\.007", r"\g<1>0.014")
    code, output = run_check(kit=kit)
    assert code == 1 and line_of(output, "FAIL sg13_hv_nmos AVT against sqrt(2)"), output
    kit = altered_kit(tmp_path / "second", "capacitors_mod_mismatch.lib", r"agauss\(1, 0\.01,", "agauss(1, 0.02,")
    code, output = run_check(kit=kit)
    assert code == 1 and line_of(output, "FAIL cap_cmim AC against"), output


def test_missing_or_changed_kit_fails(tmp_path):
    code, output = run_check(kit=tmp_path / "no_kit")
    assert code == 2 and "cannot read the kit file" in output, output
    kit = altered_kit(tmp_path, "resistors_mod_mismatch.lib", r"\.model rmod_rhigh", ".model rmod_other")
    code, output = run_check(kit=kit)
    assert code == 2 and "no model rmod_rhigh" in output, output
    kit = altered_kit(tmp_path / "second", "capacitors_mod_mismatch.lib", r"/sqrt\(l\*w\*1e12\)", "/sqrt(l*w)")
    code, output = run_check(kit=kit)
    assert code == 2 and "no longer scales" in output, output


@pytest.mark.parametrize("factor, verdict", [(2.0, "FAIL"), (0.5, "FAIL"), (1.15, "PASS")])
def test_hand_aid(tmp_path, factor, verdict):
    gm_id = scaled_figure(tmp_path, GM_ID, "hvn_gm_id", factor)
    _, output = run_check(gm_id=gm_id)
    assert line_of(output, f"{verdict} sg13_hv_nmos AID against AVT*gm/ID"), output


@pytest.mark.parametrize("factor, verdict", [(2.0, "FAIL"), (0.5, "FAIL"), (1.15, "PASS")])
def test_second_simulation_of_flicker(tmp_path, factor, verdict):
    flicker = scaled_figure(tmp_path, FLICKER, "hvp_svg_10hz", factor)
    _, output = run_check(flicker=flicker)
    assert line_of(output, f"{verdict} sg13_hv_pmos S_vg at 10 Hz"), output


def test_garbled_or_missing_figures_fail(tmp_path):
    for text, expected in [("hvn_gm_id = 1.4e+01\n", "0 lines give hvp_gm_id"),
                           ("hvn_gm_id = 1.4e+01\nhvp_gm_id = nan\n", "not a number"),
                           ("hvn_gm_id = 1.4e+01\nhvp_gm_id = 9.4\nhvp_gm_id = 9.4\n", "2 lines give hvp_gm_id"),
                           ("hvn_gm_id = -1.4e+01\nhvp_gm_id = 9.4\n", "not positive")]:
        path = tmp_path / "gm_id.txt"
        path.write_text(text)
        code, output = run_check(gm_id=path)
        assert code == 2 and expected in output, output
    code, output = run_check(flicker=tmp_path / "missing.txt")
    assert code == 2 and "cannot read" in output, output


def altered_samples(tmp_path, alter):
    # A copy of the sample tables whose 2 x 2 um hv NMOS table has its lines after the column line altered.
    folder = tmp_path / "samples"
    shutil.copytree(SAMPLES, folder)
    victim = folder / "mos_w2000_l2000.sg13_hv_nmos.pairs.tsv"
    lines = victim.read_text().splitlines()
    header = [index for index, line in enumerate(lines) if line.startswith("pair\t")][0]
    victim.write_text("\n".join(lines[:header + 1] + alter(lines[header + 1:])) + "\n")
    return folder


def test_garbled_samples_fail(tmp_path):
    folder = altered_samples(tmp_path, lambda rows: rows[:-1] + [rows[-1].replace("\t", "\tx", 1)])
    code, output = run_check(samples=folder)
    assert code == 2 and "not a number" in output, output
    code, output = run_check(samples=tmp_path / "none")
    assert code == 2 and "not found" in output, output


def equal_halves(rows):
    # every pair of one geometry equal, as from a deck that loaded mos_tt instead of mos_tt_mismatch
    altered = []
    for row in rows:
        cells = row.split("\t")
        cells[2] = cells[1]
        altered.append("\t".join(cells))
    return altered


def test_zero_spread_fails(tmp_path):
    code, output = run_check(samples=altered_samples(tmp_path, equal_halves))
    assert code == 2 and "no spread" in output, output


def test_garbled_constants_fail(tmp_path):
    path = tmp_path / "constants.toml"
    path.write_text(CONSTANTS.read_text().replace("[sg13_hv_nmos.avt]", "[sg13_hv_nmos.avt"))
    code, output = run_check(constants=path)
    assert code == 2 and "cannot read constants" in output, output
    path.write_text(CONSTANTS.read_text().replace("[cap_cmim.ac]", "[cap_cmim.other]"))
    code, output = run_check(constants=path)
    assert code == 2 and "no matching cap_cmim.ac areas" in output, output


def test_missing_scipy_fails():
    env = dict(os.environ)
    env["PYTHONPATH"] = str(CASES / "no_scipy") + os.pathsep + env.get("PYTHONPATH", "")
    code, output = run_check(env=env)
    assert code != 0 and "FAIL scipy cannot be imported" in output, output


def test_scipy_fit_in_both_orders():
    import numpy as np
    check = load_script(SCRIPT)
    # ±σ alternating has a spread of exactly σ·sqrt(n/(n-1)); the fit must not depend on the order given
    groups = {area: np.array([sigma, -sigma] * 100) for area, sigma in [(1.0, 10.5), (4.0, 4.8), (16.0, 2.6)]}
    forward = check.scipy_fit(groups)
    backward = check.scipy_fit(dict(reversed(list(groups.items()))))
    assert forward == pytest.approx(backward, rel=1e-9)
    assert 9.0 < forward < 11.0
    with pytest.raises(check.CheckError, match="does not fall"):
        check.scipy_fit({1.0: np.array([3.0, -3.0]), 4.0: np.array([2.0, -2.0]), 16.0: np.array([2.0, -2.0])})
    with pytest.raises(check.CheckError, match="at least 3"):
        check.scipy_fit({1.0: np.array([3.0, -3.0]), 4.0: np.array([2.0, -2.0])})


def test_spreads_are_compared_with_numpy(tmp_path):
    text = CONSTANTS.read_text()
    start = text.index("[rhigh.ar]")
    line = re.compile(r"^sigma = \[(\S+?),", re.MULTILINE).search(text, start)
    value = float(line.group(1))
    for factor, verdict in [(1.001, "FAIL"), (1.00001, "PASS"), (0.999, "FAIL")]:
        path = tmp_path / "constants.toml"
        path.write_text(text[:line.start(1)] + f"{value * factor:.6e}" + text[line.end(1):])
        _, output = run_check(constants=path)
        assert line_of(output, f"{verdict} rhigh ar spreads"), output
    path.write_text(text.replace("areas_um2 = [9, 18.0625,", "areas_um2 = [9.5, 18.0625,"))
    code, output = run_check(constants=path)
    assert code == 1 and line_of(output, "FAIL cap_cmim ac spreads: the constants list areas"), output
