# Loads a script of scripts/ as a module, so that tests can call its functions.

import importlib.util
import random
import subprocess
import sys


def load_script(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def runners(script):
    """Gives run(*arguments, cwd=None) and run_cells(folder, *cells) for a check script, each
    returning the exit code and the output."""

    def run(*arguments, cwd=None):
        command = [sys.executable, str(script)] + [str(argument) for argument in arguments]
        result = subprocess.run(command, capture_output=True, text=True, timeout=300, cwd=cwd)
        return result.returncode, result.stdout + result.stderr

    def run_cells(folder, *cells):
        return run("--layout", f"{folder}/{{cell}}.gds", *cells)

    return run, run_cells


def write_cases(cases, folder):
    """Writes every text layout of the folder cases to GDS in folder, and gives folder."""
    from layout_case import write_case

    texts = sorted(cases.glob("*.txt"))
    assert texts, f"no cases in {cases}"
    for text in texts:
        write_case(text, folder)
    return folder


def last_line(output):
    lines = output.strip().splitlines()
    return lines[-1] if lines else ""


def verdicts(title):
    """Gives assert_pass(code, output) and assert_fail(code, output) for a check whose last line is TITLE: PASS or FAIL."""

    def assert_pass(code, output):
        assert code == 0, output
        assert last_line(output) == f"{title}: PASS", output
        assert "FAIL" not in output, output

    def assert_fail(code, output):
        assert code == 1, output
        assert last_line(output) == f"{title}: FAIL", output

    return assert_pass, assert_fail


UNREADABLE = ("missing", "garbled", "truncated", "cell missing")


def run_unreadable(kind, run, built, folder, cell, seed):
    """Runs a layout check on `cell` with its GDS made unreadable in one way of UNREADABLE.

    run(*arguments) runs the check, and built is the folder of the readable GDS. Gives the exit
    code, the output and the line that the check must print.
    """
    path = folder / f"{cell}.gds"
    if kind == "cell missing":
        code, output = run("--layout", built / f"{cell}.gds", "other")
        return code, output, f"FAIL other: no cell other in {built}/{cell}.gds"
    if kind == "missing":
        expected = f"FAIL {cell}: GDS {path} not found"
    elif kind == "garbled":
        path.write_bytes(random.Random(seed).randbytes(4096))
        expected = f"FAIL {cell}: GDS {path} is not a GDS file"
    else:
        whole = (built / f"{cell}.gds").read_bytes()
        path.write_bytes(whole[:len(whole) // 2])
        expected = f"FAIL {cell}: GDS {path} cannot be read: "
    code, output = run("--layout", f"{folder}/{{cell}}.gds", cell)
    return code, output, expected
