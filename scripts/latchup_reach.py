#!/usr/bin/env python3
# Measures how far the N+ Activ outside an NWell reaches from the nearest substrate tie (LU.b).

import os
import sys
from decimal import ROUND_HALF_DOWN, Decimal
from pathlib import Path

# The search needs no BLAS, so numpy's BLAS threads are held to one, to avoid them
# taking cores at start-up.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

sys.path.insert(0, str(Path(__file__).resolve().parent))
try:
    import klayout.db as db
    import numpy as np
    from layout_check import CheckError, flat_region, read_cell, run_cells, say
except ImportError as error:
    print(f"FAIL the check cannot import its modules ({error}); it needs klayout.db, numpy and "
          "scripts/layout_check.py")
    print("latchup_reach: FAIL")
    sys.exit(1)

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
PSD = (14, 0)
NWELL = (31, 0)

# LU.b of the SG13G2 layout rules, in nm
LIMIT = 20000

# The search stops once its upper and lower bounds lie this close, in nm.
TOLERANCE = 0.5

# A cell whose search examines more boxes than this is undecided. The built cells settle
# in fewer than a hundred.
MAX_BOXES = 200_000

# Distances are taken in chunks of about this many values to bound the memory.
CHUNK_VALUES = 4_000_000

# Points of a box in the order of its 3 by 3 grid, x fastest
BOTTOM_LEFT, BOTTOM_MIDDLE, BOTTOM_RIGHT, MIDDLE_LEFT, CENTRE, MIDDLE_RIGHT, TOP_LEFT, TOP_MIDDLE, TOP_RIGHT = range(9)
CORNERS = [BOTTOM_LEFT, BOTTOM_RIGHT, TOP_LEFT, TOP_RIGHT]
LEFT_HALF = [BOTTOM_LEFT, BOTTOM_MIDDLE, TOP_LEFT, TOP_MIDDLE]
RIGHT_HALF = [BOTTOM_MIDDLE, BOTTOM_RIGHT, TOP_MIDDLE, TOP_RIGHT]
BOTTOM_HALF = [BOTTOM_LEFT, BOTTOM_RIGHT, MIDDLE_LEFT, MIDDLE_RIGHT]
TOP_HALF = [MIDDLE_LEFT, MIDDLE_RIGHT, TOP_LEFT, TOP_RIGHT]

# A halving counts as better than the other only by more than this, in nm, so that ever
# smaller gains across a thin box cannot keep it from being cut along its length.
SPLIT_MARGIN = 1e-3


def microns(value):
    """Gives nm in um, rounded to the nm, without trailing zeros."""
    text = format(Decimal(float(value)).quantize(Decimal("1"), rounding=ROUND_HALF_DOWN) / 1000, "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def figure(value, places=3):
    """Gives nm in um with a fixed number of decimals."""
    step = Decimal(1).scaleb(-places)
    return format((Decimal(float(value)) / 1000).quantize(step, rounding=ROUND_HALF_DOWN), "f")


def square_microns(area):
    return microns(area / 1000)


# Distances

def segment_distances(x, y, edges):
    """Gives the distance from each point to each segment, with the segments on the last axis."""
    x = np.asarray(x, dtype=float)[..., None]
    y = np.asarray(y, dtype=float)[..., None]
    x0, y0, x1, y1 = (edges[:, column] for column in range(4))
    dx, dy = x1 - x0, y1 - y0
    length2 = dx * dx + dy * dy
    along = ((x - x0) * dx + (y - y0) * dy) / np.where(length2 > 0, length2, 1.0)
    along = np.clip(along, 0.0, 1.0)
    return np.hypot(x - (x0 + along * dx), y - (y0 + along * dy))


def grid_points(boxes):
    """Gives x and y of the 3 by 3 grid of corners, side middles and centre of each box."""
    x0, y0, x1, y1 = (boxes[:, column] for column in range(4))
    xs = np.stack([x0, (x0 + x1) / 2, x1], axis=1)
    ys = np.stack([y0, (y0 + y1) / 2, y1], axis=1)
    return np.tile(xs, 3), np.repeat(ys, 3, axis=1)


def upper_bound(distances, points):
    # Each distance is convex, so over a box it peaks at a corner. The least of those peaks
    # bounds the nearest distance at every point of the box from above.
    return distances[:, points, :].max(axis=1).min(axis=1)


def box_upper_bound(box, edges):
    """Bounds from above the distance to the nearest segment over one box (x0, y0, x1, y1)."""
    x, y = grid_points(np.array([box], dtype=float))
    return float(upper_bound(segment_distances(x, y, edges), CORNERS)[0])


def split_by_x(boxes, left, right, bottom, top):
    """Picks the halving whose worse half has the lower bound, then the one whose better half has, then the longer side."""
    worse_x, worse_y = np.maximum(left, right), np.maximum(bottom, top)
    better_x, better_y = np.minimum(left, right), np.minimum(bottom, top)
    wider = (boxes[:, 2] - boxes[:, 0]) >= (boxes[:, 3] - boxes[:, 1])
    by_x = np.where(np.abs(better_x - better_y) > SPLIT_MARGIN, better_x < better_y, wider)
    return np.where(np.abs(worse_x - worse_y) > SPLIT_MARGIN, worse_x < worse_y, by_x)


def halves(boxes, by_x):
    x0, y0, x1, y1 = (boxes[:, column] for column in range(4))
    xm, ym = (x0 + x1) / 2, (y0 + y1) / 2
    first = np.where(by_x[:, None], np.stack([x0, y0, xm, y1], axis=1), np.stack([x0, y0, x1, ym], axis=1))
    second = np.where(by_x[:, None], np.stack([xm, y0, x1, y1], axis=1), np.stack([x0, ym, x1, y1], axis=1))
    return first, second


class Reach:
    """The greatest nearest distance over the boxes, between lower and upper, first reached at point."""

    def __init__(self):
        self.lower = -np.inf
        self.upper = -np.inf
        self.point = None
        self.boxes = 0
        self.settled = True


def farthest_point(boxes, edges, tolerance=TOLERANCE, max_boxes=None):
    """Finds the point of the boxes farthest from its nearest segment, by branch and bound."""
    max_boxes = MAX_BOXES if max_boxes is None else max_boxes
    boxes = np.asarray(boxes, dtype=float).reshape(-1, 4)
    edges = np.asarray(edges, dtype=float).reshape(-1, 4)
    reach = Reach()
    if not len(boxes) or not len(edges):
        raise ValueError("farthest_point needs at least one box and one segment")
    chunk = max(1, CHUNK_VALUES // (9 * len(edges)))

    # Corners of the given boxes
    x, y = grid_points(boxes)
    pending = np.empty((0, 4))
    bounds = np.empty(0)
    for start in range(0, len(boxes), chunk):
        part = slice(start, start + chunk)
        distances = segment_distances(x[part], y[part], edges)
        note_points(reach, x[part], y[part], distances.min(axis=2))
        pending = np.concatenate([pending, boxes[part]])
        bounds = np.concatenate([bounds, upper_bound(distances, CORNERS)])
    reach.boxes = len(boxes)
    pending, bounds = settle(reach, pending, bounds, tolerance)

    # Halve every open box along the axis that lowers its bound more
    while len(pending):
        if reach.boxes + 2 * len(pending) > max_boxes:
            reach.upper = max(reach.upper, bounds.max())
            reach.settled = False
            return reach
        reach.boxes += 2 * len(pending)
        children = []
        child_bounds = []
        for start in range(0, len(pending), chunk):
            part = pending[start:start + chunk]
            x, y = grid_points(part)
            distances = segment_distances(x, y, edges)
            note_points(reach, x, y, distances.min(axis=2))
            left, right = upper_bound(distances, LEFT_HALF), upper_bound(distances, RIGHT_HALF)
            bottom, top = upper_bound(distances, BOTTOM_HALF), upper_bound(distances, TOP_HALF)
            by_x = split_by_x(part, left, right, bottom, top)
            first, second = halves(part, by_x)
            children += [first, second]
            child_bounds += [np.where(by_x, left, bottom), np.where(by_x, right, top)]
        pending, bounds = settle(reach, np.concatenate(children), np.concatenate(child_bounds), tolerance)
    return reach


def note_points(reach, x, y, nearest):
    best = np.unravel_index(np.argmax(nearest), nearest.shape)
    if nearest[best] > reach.lower:
        reach.lower = float(nearest[best])
        reach.point = (float(x[best]), float(y[best]))


def settle(reach, boxes, bounds, tolerance):
    """Closes the boxes that cannot hold a point farther than the best one found by more than the tolerance."""
    closed = bounds <= reach.lower + tolerance
    if closed.any():
        reach.upper = max(reach.upper, float(bounds[closed].max()))
    return boxes[~closed], bounds[~closed]


# Layout

def n_plus_boxes(n_plus):
    """Cuts the N+ area into rectangles, refusing any slanted edge."""
    boxes = []
    for polygon in n_plus.each():
        for piece in polygon.decompose_trapezoids():
            if not piece.is_box():
                extent = piece.bbox()
                raise CheckError(f"the N+ area has a slanted edge near ({microns(extent.center().x)}, "
                                 f"{microns(extent.center().y)}) um, which the check does not judge")
            extent = piece.bbox()
            boxes.append((extent.left, extent.bottom, extent.right, extent.top))
    return np.array(boxes, dtype=float)


def tie_edges(ties):
    return np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                     for polygon in ties.each() for edge in polygon.each_edge()], dtype=float)


def place_text(point):
    return f"({microns(point[0])}, {microns(point[1])}) um"


def check_cell(name, path_text):
    """Prints the line of one cell and tells whether it passed."""
    layout, cell = read_cell(path_text, name)
    activ = flat_region(layout, cell, ACTIV)
    gatpoly = flat_region(layout, cell, GATPOLY)
    psd = flat_region(layout, cell, PSD)
    nwell = flat_region(layout, cell, NWELL)

    n_plus = (activ - psd - nwell).merged()
    if n_plus.is_empty():
        say(f"PASS {name}: no N+ area outside an NWell")
        return True
    ties = ((activ.not_interacting(gatpoly) & psd) - nwell).merged()
    if ties.is_empty():
        say(f"FAIL {name}: {square_microns(n_plus.area())} um2 of N+ area outside an NWell and no substrate tie")
        return False

    reach = farthest_point(n_plus_boxes(n_plus), tie_edges(ties))
    limit = f"limit {microns(LIMIT)} um"
    if not reach.settled:
        say(f"FAIL {name}: undecided after {reach.boxes} boxes, the worst N+ point lies {figure(reach.lower, 4)} "
            f"to {figure(reach.upper, 4)} um from a substrate tie, the farthest found at {place_text(reach.point)}, {limit}")
        return False
    if reach.upper <= LIMIT:
        say(f"PASS {name}: worst N+ point {figure(reach.upper)} um from a substrate tie, "
            f"at {place_text(reach.point)}, {limit}")
        return True
    if reach.lower > LIMIT:
        say(f"FAIL {name}: worst N+ point {figure(reach.upper)} um from a substrate tie, "
            f"at {place_text(reach.point)}, over the limit of {microns(LIMIT)} um")
        return False
    say(f"FAIL {name}: undecided, the worst N+ point lies {figure(reach.lower, 4)} to {figure(reach.upper, 4)} um "
        f"from a substrate tie, the farthest found at {place_text(reach.point)}, {limit}")
    return False


def main(arguments=None):
    return run_cells("latchup_reach", "Measures the reach of N+ Activ from substrate ties (LU.b) in GDS cells.",
                     check_cell, arguments)


if __name__ == "__main__":
    sys.exit(main())
