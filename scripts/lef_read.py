#!/usr/bin/env python3
# Reads LEF files with OpenROAD after the platform's technology LEF and holds each macro against its GDS cell.

import argparse
import re
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

# SG13G2 puts port labels on datatype 25 of each metal (Metal1.text is 8/25).
LABEL_DATATYPE = 25

READ_SCRIPT = """\
set db [ord::get_db]
if {[catch {read_lef {%(tech)s}} message]} { puts "ibaprim: refused tech $message" }
puts "ibaprim: dbu [[$db getTech] getDbUnitsPerMicron]"
foreach path {%(lefs)s} {
    puts "ibaprim: file $path"
    if {[catch {read_lef $path} message]} { puts "ibaprim: refused $message" }
}
foreach lib [$db getLibs] {
    foreach master [$lib getMasters] {
        set pins {}
        foreach mterm [$master getMTerms] { lappend pins [$mterm getName] }
        puts "ibaprim: macro [$lib getName] [$master getName] [$master getWidth] [$master getHeight] [join $pins ,]"
    }
}
puts "ibaprim: done"
"""

MESSAGE = re.compile(r"\[(INFO|WARNING|ERROR|CRITICAL)\s+[A-Z]+-\d+\]")
MACRO = re.compile(r"ibaprim: macro (\S+) (\S+) (\d+) (\d+) ?(\S*)$")


class CheckError(Exception):
    pass


def tcl_word(text):
    if re.search(r"[{}\\\s]", text):
        raise CheckError(f"path {text!r} holds a space, brace or backslash")
    return text


def run_openroad(tech, lefs, run):
    run.mkdir(parents=True, exist_ok=True)
    script = run / "read.tcl"
    script.write_text(READ_SCRIPT % {"tech": tcl_word(str(tech)), "lefs": " ".join(tcl_word(str(path)) for path in lefs)})
    try:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", str(script)],
                                cwd=run, capture_output=True, text=True)
    except FileNotFoundError:
        raise CheckError("openroad is not on PATH")
    log = result.stdout + result.stderr
    (run / "openroad.log").write_text(log)
    if result.returncode != 0:
        complaints = [line.strip() for line in log.splitlines() if MESSAGE.match(line) or line.startswith("Error")]
        last = complaints[-1] if complaints else "no message"
        raise CheckError(f"openroad exited with {result.returncode} after '{last}' (log in {run / 'openroad.log'})")
    return log


def parse_log(log, lefs):
    """Gives the problems of each LEF path (None for the technology LEF), the macros read and the units."""
    problems = {None: []}
    problems.update({str(path): [] for path in lefs})
    macros = []
    dbu = None
    current = None
    done = False
    for line in log.splitlines():
        if not line.strip():
            continue
        macro = MACRO.match(line)
        message = MESSAGE.match(line)
        if line.startswith("ibaprim: file "):
            current = line[len("ibaprim: file "):]
            if current not in problems:
                raise CheckError(f"openroad read a file it was not given: {current}")
        elif line.startswith("ibaprim: refused "):
            problems[current].append("OpenROAD refused the file: " + line[len("ibaprim: refused "):])
        elif line.startswith("ibaprim: dbu "):
            dbu = int(line.split()[2])
        elif macro:
            library, name, width, height, pins = macro.groups()
            macros.append((library, name, int(width), int(height), sorted(pins.split(",")) if pins else []))
        elif line == "ibaprim: done":
            done = True
        elif message and message.group(1) == "INFO":
            continue
        elif message:
            problems[current].append(line.strip())
        else:
            problems[current].append(f"unexpected output: {line.strip()}")
    if not done:
        raise CheckError("openroad stopped before it listed the macros")
    if not dbu or dbu <= 0:
        raise CheckError("openroad gave no database units")
    return problems, macros, dbu


def gds_cell(path, name):
    """Size in nm and the port labels of the one top cell of a GDS file."""
    from gds_file import GdsError, read_gds

    try:
        layout = read_gds(path)
    except GdsError as error:
        raise CheckError(str(error))
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].name != name:
        raise CheckError(f"GDS {path} has top cells {[cell.name for cell in tops]}, expected only {name}")
    box = tops[0].bbox()
    if box.empty():
        raise CheckError(f"GDS cell {name} draws nothing")
    scale = Fraction(str(layout.dbu)) * 1000
    labels = set()
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype != LABEL_DATATYPE:
            continue
        for shape in tops[0].shapes(index).each():
            if shape.is_text():
                labels.add(shape.text_string)
    return box.width() * scale, box.height() * scale, sorted(labels)


def nm_text(value):
    return f"{float(value) / 1000:g} um"


def check(tech, gds_folder, lefs, run):
    if not tech.is_file():
        raise CheckError(f"technology LEF {tech} not found")
    if not lefs:
        raise CheckError("no LEF file given")
    for path in lefs:
        if not path.is_file():
            raise CheckError(f"LEF {path} not found")
    stems = [path.stem for path in lefs]
    for stem in sorted(set(stems)):
        if stems.count(stem) > 1:
            raise CheckError(f"OpenROAD names a library after its file, and {stems.count(stem)} files are named {stem}")
    problems, macros, dbu = parse_log(run_openroad(tech, lefs, run), lefs)
    nm_per_unit = Fraction(1000, dbu)
    failures = 0

    if problems[None]:
        for problem in problems[None]:
            print(f"FAIL {tech}: {problem}")
        failures += 1

    for path in lefs:
        name = path.stem
        found = [macro for macro in macros if macro[0] == name]
        reasons = list(problems[str(path)])
        if not found:
            reasons.append("OpenROAD holds no macro from this file")
        elif len(found) > 1 or found[0][1] != name:
            reasons.append(f"expected one macro {name}, read {[macro[1] for macro in found]}")
        else:
            _, _, width, height, pins = found[0]
            try:
                cell_width, cell_height, labels = gds_cell(gds_folder / f"{name}.gds", name)
            except CheckError as error:
                reasons.append(str(error))
            else:
                width, height = width * nm_per_unit, height * nm_per_unit
                if (width, height) != (cell_width, cell_height):
                    reasons.append(f"size {nm_text(width)} by {nm_text(height)}, "
                                   f"cell {nm_text(cell_width)} by {nm_text(cell_height)}")
                if pins != labels:
                    reasons.append(f"{len(pins)} pins {pins}, the cell labels {len(labels)} ports {labels}")
        if reasons:
            failures += 1
            for reason in reasons:
                print(f"FAIL {path}: {reason}")
        else:
            print(f"PASS {path}: {nm_text(width)} by {nm_text(height)}, {len(pins)} pins")
    return failures


def main():
    parser = argparse.ArgumentParser(description="Reads LEF files with OpenROAD and compares each macro with its GDS cell.")
    parser.add_argument("--tech", required=True, type=Path, help="the platform's technology LEF")
    parser.add_argument("--gds", required=True, type=Path, help="folder of CELL.gds for each CELL.lef")
    parser.add_argument("--run", required=True, type=Path, help="run folder for OpenROAD")
    parser.add_argument("lefs", nargs="*", type=Path)
    options = parser.parse_args()
    lefs = [path.resolve() for path in options.lefs]
    try:
        failures = check(options.tech.resolve(), options.gds, lefs, options.run.resolve())
    except CheckError as error:
        print(f"FAIL {error}")
        print("lef_read: FAIL")
        return 1
    if failures:
        print(f"lef_read: FAIL, {failures} of {len(lefs)} files")
        return 1
    print(f"lef_read: PASS, all {len(lefs)} files read")
    return 0


if __name__ == "__main__":
    sys.exit(main())
