# Compares our device cells with SG13_dev PCell drawings, layer by layer (klayout -zz).

import io
import os
import re
import sys
import traceback
from collections import Counter
from decimal import Decimal

import pya

# KLayout's own Python starts with no path to this folder.
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from gds_file import GdsError, named_cell, read_gds  # noqa: E402

LIBRARY = "SG13_dev"
HEADER = "gds\tcell\tpcell\tparams"
DBU = 0.001

LENGTH = "length"
COUNT = "count"
BENDS = "bends"
PCELL_PARAMETERS = {
    "nmosHV": {"w": LENGTH, "l": LENGTH, "ng": COUNT},
    "pmosHV": {"w": LENGTH, "l": LENGTH, "ng": COUNT},
    "cmim": {"w": LENGTH, "l": LENGTH},
    "rhigh": {"w": LENGTH, "l": LENGTH, "b": BENDS, "ps": LENGTH},
}

# Bounds keep a typo from asking the PCell for a device that takes minutes to draw. The
# longest side that the constructors accept is the 2343.75 um cap_cmim strip at MIM.g's area.
MAX_LENGTH_NM = 2500000
MAX_COUNT = 1000

LENGTH_PATTERN = re.compile(r"(\d+(?:\.\d*)?|\.\d+)([un])")
COUNT_PATTERN = re.compile(r"[1-9]\d*")
BENDS_PATTERN = re.compile(r"0|[1-9]\d*")
ASSIGNMENT_PATTERN = re.compile(r"(\w+)=(\S+)")


class CheckError(Exception):
    pass


def say(text):
    print(text)
    sys.stdout.flush()


# Library loading

def load_library():
    # The kit's autorun registers SG13_dev only when KLAYOUT_PATH names its klayout folder.
    library = pya.Library.library_by_name(LIBRARY)
    if library is None:
        raise CheckError(f"library {LIBRARY} is not registered "
                         "(set KLAYOUT_PATH to $PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")
    return library


# List and parameters

def read_list(path):
    if not os.path.isfile(path):
        raise CheckError(f"list {path} not found")
    with open(path, encoding="utf-8") as handle:
        lines = handle.read().splitlines()
    if not lines:
        raise CheckError(f"list {path} is empty")
    if lines[0] != HEADER:
        raise CheckError(f"bad header {lines[0]!r} in {path}, expected {HEADER!r}")
    rows = [(number, line) for number, line in enumerate(lines[1:], start=2)]
    if not rows:
        raise CheckError(f"list {path} has no rows")
    return rows


def length_value(name, text):
    match = LENGTH_PATTERN.fullmatch(text)
    if not match:
        raise CheckError(f"bad value {name}={text} (expected a length such as 2u or 500n)")
    nanometres = Decimal(match.group(1)) * (1000 if match.group(2) == "u" else 1)
    if nanometres != nanometres.to_integral_value():
        raise CheckError(f"bad value {name}={text} (off the 1 nm grid)")
    if not 0 < nanometres <= MAX_LENGTH_NM:
        raise CheckError(f"bad value {name}={text} (out of range)")
    microns = (nanometres / 1000).normalize()
    return format(microns, "f") + "u"


def count_value(name, text):
    if not COUNT_PATTERN.fullmatch(text) or int(text) > MAX_COUNT:
        raise CheckError(f"bad value {name}={text} (expected a count from 1 to {MAX_COUNT})")
    return text


def bends_value(name, text):
    if not BENDS_PATTERN.fullmatch(text) or int(text) > MAX_COUNT:
        raise CheckError(f"bad value {name}={text} (expected a count from 0 to {MAX_COUNT})")
    return text


def parse_parameters(pcell, field, declared):
    """Returns the PCell parameters in the kit's own string form (2u, 0.5u, 8)."""
    allowed = PCELL_PARAMETERS[pcell]
    parameters = {}
    if field == "":
        raise CheckError(f"no parameters for {pcell} (expected {', '.join(allowed)})")

    for item in field.split(","):
        match = ASSIGNMENT_PATTERN.fullmatch(item)
        if not match:
            raise CheckError(f"bad parameter {item!r} (expected name=value)")
        name, text = match.groups()
        if name not in allowed or name not in declared:
            raise CheckError(f"unknown parameter {name} for {pcell} (known: {', '.join(allowed)})")
        if name in parameters:
            raise CheckError(f"parameter {name} given twice")
        if allowed[name] == LENGTH:
            parameters[name] = length_value(name, text)
        elif allowed[name] == BENDS:
            parameters[name] = bends_value(name, text)
        else:
            parameters[name] = count_value(name, text)
    missing = [name for name in allowed if name not in parameters]
    if missing:
        raise CheckError(f"missing parameter {', '.join(missing)} for {pcell}")
    return parameters


# Layouts

def read_our_cell(path, cell_name):
    try:
        layout = read_gds(path, DBU)
        return layout, named_cell(layout, cell_name, path)
    except GdsError as error:
        raise CheckError(str(error))


def draw_pcell(library, pcell, parameters):
    # The kit catches its own exceptions and prints them, so we capture that
    # output and treat any of it as a failed drawing.
    layout = pya.Layout()
    layout.dbu = DBU
    saved = sys.stdout
    sys.stdout = captured = io.StringIO()
    try:
        cell = layout.create_cell(pcell, library.name(), parameters)
    finally:
        sys.stdout = saved

    output = re.sub(r"\x1b\[[0-9;]*m", "", captured.getvalue()).strip()
    if output:
        for line in output.splitlines():
            say(f"  pcell: {line}")
        raise CheckError(f"PCell {pcell} printed output while drawing")
    if cell is None:
        raise CheckError(f"PCell {pcell} could not be placed")
    return layout, cell


def flat_content(layout, cell):
    """Returns {(layer, datatype): Region} and a Counter of flattened texts."""
    # We read through recursive iterators instead of flattening in place, so
    # no cell is pruned and no row can disturb the PCell variants of another.
    regions = {}
    texts = Counter()
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        key = (info.layer, info.datatype)
        iterator = cell.begin_shapes_rec(layer_index)
        region = regions.get(key, pya.Region())
        found = False
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                text = shape.text.transformed(iterator.trans())
                texts[(text.string, key, text.x, text.y, text.trans.rot, text.size)] += 1
            elif shape.is_box() or shape.is_polygon() or shape.is_path():
                region.insert(shape.polygon.transformed(iterator.trans()))
            found = True
            iterator.next()
        if found:
            regions[key] = region
    return regions, texts


# Comparison

def layer_name(key):
    return f"{key[0]}/{key[1]}"


def micron_area(area):
    return area * DBU * DBU


def compare(cell_name, ours, drawn):
    our_regions, our_texts = ours
    pcell_regions, pcell_texts = drawn
    reasons = []

    for key in sorted(set(our_regions) | set(pcell_regions)):
        our = our_regions.get(key, pya.Region())
        pcell = pcell_regions.get(key, pya.Region())
        xor = (our ^ pcell).area()
        say(f"{cell_name}  {layer_name(key)}  our {micron_area(our.merged().area()):.6f}"
            f"  pcell {micron_area(pcell.merged().area()):.6f}  xor {micron_area(xor):.6f}")
        if key not in pcell_regions:
            reasons.append(f"layer {layer_name(key)} only in our cell")
        elif key not in our_regions:
            reasons.append(f"layer {layer_name(key)} only in the PCell")
        elif xor != 0:
            reasons.append(f"layer {layer_name(key)} differs, xor {micron_area(xor):.6f}")

    extra = our_texts - pcell_texts
    missing = pcell_texts - our_texts
    say(f"{cell_name}  texts  our {sum(our_texts.values())}  pcell {sum(pcell_texts.values())}"
        f"  differ {sum(extra.values()) + sum(missing.values())}")
    for where, texts in (("only in our cell", extra), ("only in the PCell", missing)):
        for (string, key, x, y, rotation, size), count in sorted(texts.items()):
            for _ in range(count):
                reasons.append(f"text {string!r} {layer_name(key)} at ({x * DBU:.3f}, {y * DBU:.3f})"
                               f" turned {90 * rotation} size {size * DBU:.3f} {where}")
    return reasons


def check_row(library, line):
    fields = line.split("\t")
    if len(fields) < 4:
        raise CheckError(f"short row ({len(fields)} of 4 fields)")
    if len(fields) > 4:
        raise CheckError(f"long row ({len(fields)} fields, expected 4)")
    gds, cell_name, pcell, field = fields

    if pcell not in PCELL_PARAMETERS:
        raise CheckError(f"unknown pcell {pcell} (known: {', '.join(PCELL_PARAMETERS)})")
    declaration = library.layout().pcell_declaration(pcell)
    if declaration is None:
        raise CheckError(f"library {LIBRARY} has no PCell {pcell}")
    declared = {parameter.name for parameter in declaration.get_parameters()}
    parameters = parse_parameters(pcell, field, declared)

    our_layout, our_cell = read_our_cell(gds, cell_name)
    pcell_layout, pcell_cell = draw_pcell(library, pcell, parameters)

    ours = flat_content(our_layout, our_cell)
    drawn = flat_content(pcell_layout, pcell_cell)
    if all(region.is_empty() for region in drawn[0].values()):
        raise CheckError(f"PCell {pcell} {field} drew nothing")
    return compare(cell_name, ours, drawn)


def row_label(number, line):
    fields = line.split("\t")
    return f"line {number} {fields[1]}" if len(fields) > 1 and fields[1] else f"line {number}"


def main():
    # klayout -rd list=... sets a global that shadows the builtin list, so we
    # read it from globals() and never call list() in this script.
    list_path = globals().get("list")
    if not isinstance(list_path, str) or not list_path:
        raise CheckError("no list given (run with -rd list=<file>)")

    library = load_library()
    rows = read_list(list_path)
    failed = 0

    for number, line in rows:
        label = row_label(number, line)
        try:
            reasons = check_row(library, line)
        except CheckError as error:
            reasons = [str(error)]
        except Exception as error:
            traceback.print_exc(file=sys.stdout)
            reasons = [f"exception {type(error).__name__}: {error}"]
        if reasons:
            failed += 1
            for reason in reasons:
                say(f"FAIL {label}: {reason}")
        else:
            say(f"PASS {label}")

    if failed:
        say(f"pcell_compare: FAIL, {failed} of {len(rows)} rows differ or could not be checked")
        return 1
    say(f"pcell_compare: PASS, all {len(rows)} rows match")
    return 0


try:
    status = main()
except CheckError as error:
    say(f"FAIL {error}")
    say("pcell_compare: FAIL, no rows compared")
    status = 1
except Exception as error:
    traceback.print_exc(file=sys.stdout)
    say(f"FAIL exception {type(error).__name__}: {error}")
    say("pcell_compare: FAIL, no rows compared")
    status = 1

sys.exit(status)
