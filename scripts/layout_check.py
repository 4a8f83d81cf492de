# Pieces that the own layout checks share: printing, cell reading and the run over cells.

import argparse
import sys
import traceback
from pathlib import Path

import klayout.db as db

from gds_file import GdsError, named_cell, read_gds
from signoff_cells import ConfigError, read_cells

DBU = 0.001


class CheckError(Exception):
    pass


def say(text):
    print(text)
    sys.stdout.flush()


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def read_cell(path_text, name):
    """Gives (layout, cell) of a cell that draws something, in a GDS of 1 nm units."""
    try:
        layout = read_gds(path_text, DBU)
        cell = named_cell(layout, name, path_text)
    except GdsError as error:
        raise CheckError(str(error))
    if cell.bbox().empty():
        raise CheckError(f"cell {name} in {path_text} draws nothing")
    return layout, cell


def flat_region(layout, cell, key):
    """The merged shapes of one layer (layer, datatype) of the cell and all it places."""
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def inner_point(polygon):
    # The vertex mean of the largest trapezoid lies strictly inside the polygon, even for a
    # ring or a comb, and in microns it is not rounded to the grid.
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * DBU, y * DBU)


def guarded(title, action):
    """Gives the verdict of action(), or fails the title on a check error or a crash."""
    try:
        return action()
    except CheckError as error:
        say(f"FAIL {title}: {error}")
    except Exception as error:
        traceback.print_exc(file=sys.stdout)
        say(f"FAIL {title}: exception {type(error).__name__}: {error}")
    return False


def run_cells(title, description, check_cell, arguments=None, summary=None):
    """Runs check_cell(name, path) over the cells of --config or of --layout, and gives the exit code.

    check_cell gives True when the cell passes. summary(), when given, prints its lines after the
    last cell. The last line is TITLE: PASS or TITLE: FAIL.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--layout", help="GDS path of each cell, with {cell} standing for its name")
    parser.add_argument("--config", type=Path, help="sign-off TOML whose [library] gives cells and layout")
    parser.add_argument("cells", nargs="*", metavar="CELL")
    options = parser.parse_args(arguments)
    if (options.layout is None) == (options.config is None):
        parser.error("give either --layout with cells or --config")
    if options.config is not None and options.cells:
        parser.error("with --config the cells come from the config")
    if options.layout is not None and not options.cells:
        parser.error("--layout needs at least one cell")

    if options.config is not None:
        try:
            template, cells = read_cells(options.config)
        except ConfigError as error:
            say(f"FAIL {error}")
            say(f"{title}: FAIL")
            return 1
    else:
        template, cells = options.layout, options.cells

    failed = 0
    for name in cells:
        if not guarded(name, lambda: check_cell(name, template.replace("{cell}", name))):
            failed += 1
    if summary is not None:
        summary()

    if failed:
        say(f"{title}: FAIL")
        return 1
    say(f"{title}: PASS")
    return 0
