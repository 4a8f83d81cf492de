# Loads a script of scripts/ as a module, so that tests can call its functions.

import importlib.util


def load_script(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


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
