# Runs benches/tg_ron.sp in ngspice on the chopper's schematic netlist and on broken copies of it.

import itertools
import os
import random
import re
import statistics
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "tg_ron.sp"
SWEEP = ROOT / "tests" / "cases" / "tg_ron" / "bare_tg_sweep.sp"
CELL = "chop_hvn_w4u_l0p45u_ng2_hvp_w8u_l0p4u_ng4_r0p5u"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICEINIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"

NETLIST = ROOT / "build" / "spice" / f"{CELL}.spice"

TOLERANCE = 0.02
ERROR = re.compile(r"(?m)^\s*(Error|ERROR)\b|error:")
FIGURE = re.compile(r"(?m)^(ron(?:_[a-z]+_[a-z]+)?_kohm) = (\S+)\s*$")

# Input and output of each switch, in the order of the subcircuit
PATHS = [("INP", "OUTP"), ("INN", "OUTN"), ("INP", "OUTN"), ("INN", "OUTP")]


# Rows of the sign-off configuration

def spec_row():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = [row for row in config.get("spec", []) if row["name"] == "chopper_ron"]
    benches = [bench for bench in config.get("bench", []) if bench["name"] == "tg_ron"]
    assert len(rows) == 1 and len(benches) == 1, "signoff/primitives.toml needs a chopper_ron row and a tg_ron bench"
    return rows[0], benches[0]


def typical_corner():
    limits = tomllib.loads((ROOT / "signoff" / "primitives.limits.toml").read_text())
    corner = next(corner for corner in limits["corner"] if corner["name"] == "tt")
    assert corner["process"] == "tt", corner
    return corner


ROW, BENCH_ROW = spec_row()
LIMIT = ROW["max"]
ENDS = ROW["at"]["dcm"]
TT = typical_corner()


# Runs

def with_conditions(deck, dcm):
    """The deck with the typical corner and the common-mode offset appended, as signoff appends them."""
    lines = deck.rstrip("\n").split("\n")
    assert lines[-1].strip().lower() == ".end", "the deck must end with .end"
    added = [f".temp {TT['temp']}", f".param vdd={TT['vdd']}", f".param dcm={dcm}"]
    return "\n".join(lines[:-1] + added + [".end"]) + "\n"


def simulate(folder, deck_name, deck, netlist=None):
    """Runs a deck from folder/run with the cell netlist at the place where the bench includes it, and gives the
    exit code and the output. netlist is the text or bytes of the netlist, or None for no netlist."""
    (folder / "benches").mkdir(parents=True)
    (folder / "benches" / deck_name).write_text(deck)
    spice = folder / "build" / "spice"
    spice.mkdir(parents=True)
    if isinstance(netlist, str):
        (spice / f"{CELL}.spice").write_text(netlist)
    elif netlist is not None:
        (spice / f"{CELL}.spice").write_bytes(netlist)
    run = folder / "run"
    run.mkdir()
    (run / ".spiceinit").write_text(KIT_SPICEINIT.read_text() + "set num_threads=1\n")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT))
    result = subprocess.run(["ngspice", "-b", f"../benches/{deck_name}"], cwd=run, env=environment,
                            capture_output=True, text=True, errors="replace", timeout=120)
    return result.returncode, result.stdout + result.stderr


def run_bench(folder, netlist, dcm=0.5):
    return simulate(folder, "tg_ron.sp", with_conditions(BENCH.read_text(), dcm), netlist)


def name(path):
    return f"ron_{path[0].lower()}_{path[1].lower()}_kohm"


def label(path):
    return "-".join(path)


def figures(output):
    return [(figure, float(value)) for figure, value in FIGURE.findall(output)]


def readings(code, output):
    """The figures of a run that must pass, by name: each switch and the largest."""
    assert code == 0, output
    assert not ERROR.search(output), output
    printed = figures(output)
    assert sorted(figure for figure, _ in printed) == sorted([name(path) for path in PATHS] + ["ron_kohm"]), output
    values = dict(printed)
    assert values["ron_kohm"] == max(values[name(path)] for path in PATHS), output
    return values


def assert_fails(code, output):
    assert figures(output) == [], output
    assert code != 0 and ERROR.search(output), output


def built_netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing; make views builds it"
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    """The figures of the built netlist at the defaults of run_bench, which the broken copies are set against."""
    return readings(*run_bench(tmp_path_factory.mktemp("clean"), built_netlist()))


def sweep_kohm(folder, dcm):
    """dV/dI of the bare devices by a straight line through 21 points within 20 mV of the common mode."""
    code, output = simulate(folder, "bare_tg_sweep.sp", with_conditions(SWEEP.read_text(), dcm))
    assert code == 0 and not ERROR.search(output), output
    rows = (folder / "run" / "sweep.txt").read_text().split("\n")
    assert rows[0].split() == ["v-sweep", "v(out)", "v(in)", "i(Vin)"], rows[0]
    points = [[float(word) for word in row.split()] for row in rows[1:] if row.strip()]
    assert len(points) == 21, rows
    currents = [point[3] for point in points]
    differences = [point[1] - point[2] for point in points]
    return statistics.linear_regression(currents, differences).slope / 1e3


# Broken copies of the netlist

def switch_lines(netlist, path):
    """Indices of the NMOS and PMOS lines whose source and drain are the path's input and output."""
    found = {}
    for index, line in enumerate(netlist.split("\n")):
        words = line.split()
        if len(words) > 5 and words[0][0] in "Xx" and {words[1].upper(), words[3].upper()} == set(path):
            found.setdefault(words[5].lower(), []).append(index)
    assert sorted(found) == ["sg13_hv_nmos", "sg13_hv_pmos"] and all(len(lines) == 1 for lines in found.values()), \
        f"the netlist needs exactly one NMOS and one PMOS between {path[0]} and {path[1]}:\n{netlist}"
    return found["sg13_hv_nmos"][0], found["sg13_hv_pmos"][0]


def edited(netlist, path, change, added=()):
    """The netlist with change(words, model, path) applied to both lines of the path's switch, and lines
    added before .ends."""
    lines = netlist.split("\n")
    for index, model in zip(switch_lines(netlist, path), ("nmos", "pmos")):
        lines[index] = " ".join(change(lines[index].split(), model, path))
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    assert len(ends) == 1, netlist
    return "\n".join(lines[:ends[0]] + list(added) + lines[ends[0]:])


def removed(words, model, path):
    return ["*", *words]


def gates_off(words, model, path):
    return [words[0], words[1], "VSS" if model == "nmos" else "VDD", *words[3:]]


def series_node(path):
    return f"{path[0]}_{path[1]}_SERIES"


def through_series_node(words, model, path):
    return [series_node(path) if index in (1, 3) and word.upper() == path[0] else word
            for index, word in enumerate(words)]


def with_series(netlist, path, ohms):
    """The netlist with a resistor between the path's input and its switch, which no other switch shares."""
    resistor = f"RSERIES_{path[0]}_{path[1]} {path[0]} {series_node(path)} {ohms:.3f}"
    return edited(netlist, path, through_series_node, [resistor])


# The bench against the bare devices

def test_spec_row_reads_the_bench():
    assert BENCH_ROW["deck"] == "benches/tg_ron.sp"
    assert ROW["figure"] == "tg_ron.ron_kohm"
    assert ROW["cell"] == CELL
    assert ROW["unit"] == "k\u03a9"
    assert ENDS == [-0.5, 0.5]


def test_bench_defaults_are_the_typical_corner_at_the_upper_end(tmp_path):
    alone = readings(*simulate(tmp_path / "alone", "tg_ron.sp", BENCH.read_text(), built_netlist()))
    appended = readings(*run_bench(tmp_path / "appended", built_netlist(), max(ENDS)))
    assert alone == appended


# The four switches are drawn alike, so each is held to the same sweep.
@pytest.mark.parametrize("dcm", ENDS)
def test_bench_matches_a_sweep_of_bare_devices(tmp_path, dcm):
    values = readings(*run_bench(tmp_path / "bench", built_netlist(), dcm))
    sweep = sweep_kohm(tmp_path / "sweep", dcm)
    for path in PATHS:
        bench = values[name(path)]
        assert abs(bench - sweep) <= TOLERANCE * sweep, f"{label(path)}: bench {bench:.4f} kOhm, sweep {sweep:.4f} kOhm"
    assert values["ron_kohm"] < LIMIT


# The largest switch

@pytest.mark.parametrize("path", PATHS, ids=label)
def test_series_resistance_makes_its_switch_the_largest(tmp_path, clean, path):
    values = readings(*run_bench(tmp_path / "series", with_series(built_netlist(), path, 300)))
    for other in PATHS:
        added = 0.3 if other == path else 0
        change = values[name(other)] - clean[name(other)]
        assert abs(change - added) <= 0.002, f"{label(other)} changed by {change:.4f} kOhm"
    assert values["ron_kohm"] == values[name(path)]


@pytest.mark.parametrize("larger, smaller", list(itertools.permutations(PATHS, 2)),
                         ids=label)
def test_largest_of_two_unequal_switches(tmp_path, larger, smaller):
    netlist = with_series(with_series(built_netlist(), larger, 400), smaller, 200)
    values = readings(*run_bench(tmp_path, netlist))
    others = [values[name(path)] for path in PATHS if path not in (larger, smaller)]
    assert values[name(larger)] > values[name(smaller)] + 0.15 > max(others) + 0.3, values
    assert values["ron_kohm"] == values[name(larger)]


# A switch that conducts too little

@pytest.mark.parametrize("change", [removed, gates_off])
@pytest.mark.parametrize("dcm", ENDS)
@pytest.mark.parametrize("path", PATHS, ids=label)
def test_switch_that_does_not_conduct_reads_above_the_limit(tmp_path, path, change, dcm):
    code, output = run_bench(tmp_path, edited(built_netlist(), path, change), dcm)
    if figures(output):
        values = readings(code, output)
        assert values["ron_kohm"] == values[name(path)] > LIMIT, output
    else:
        assert_fails(code, output)


# A resistor in series with one switch brings it to 1 % either side of the limit.
@pytest.mark.parametrize("share", [0.99, 1.01])
@pytest.mark.parametrize("path", PATHS, ids=label)
def test_series_resistance_on_either_side_of_the_limit(tmp_path, clean, path, share):
    series = (share * LIMIT - clean[name(path)]) * 1e3
    values = readings(*run_bench(tmp_path / "series", with_series(built_netlist(), path, series)))
    value = values["ron_kohm"]
    assert value == values[name(path)], values
    assert abs(value - share * LIMIT) <= 0.002 * LIMIT, f"{value:.4f} kOhm against {share * LIMIT:.4f} kOhm"
    assert (value < LIMIT) == (share < 1), value


# A negative resistor of twice the switch in series with it turns the sum negative.
@pytest.mark.parametrize("path", PATHS, ids=label)
def test_current_that_falls_with_the_difference_fails(tmp_path, clean, path):
    code, output = run_bench(tmp_path / "negative", with_series(built_netlist(), path, -2 * clean[name(path)] * 1e3))
    assert_fails(code, output)
    switch = f"{path[0]}_{path[1]}".lower()
    assert f"Error: tg_ron: the current of the {switch} switch does not rise with the forced difference" in output, \
        output


# Missing and garbled netlists

def test_missing_netlist_fails(tmp_path):
    code, output = run_bench(tmp_path, None)
    assert_fails(code, output)
    assert f"Could not find include file ../build/spice/{CELL}.spice" in output, output


@pytest.mark.parametrize("kind", ["garbled", "truncated", "other cell"])
def test_unreadable_netlist_fails(tmp_path, kind):
    netlist = built_netlist()
    if kind == "garbled":
        broken = random.Random(29).randbytes(4096)
    elif kind == "truncated":
        broken = netlist[:len(netlist) // 2]
    else:
        broken = netlist.replace(CELL, "other")
    code, output = run_bench(tmp_path, broken)
    assert_fails(code, output)
