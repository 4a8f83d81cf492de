#!/usr/bin/env python3
# Measures the space beside wide Metal lines against M1.e, M1.f, Mn.e, Mn.f and TM2.bR.

import sys
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
try:
    import klayout.db as db
    from layout_check import CheckError, flat_region, read_cell, run_cells, say
except ImportError as error:
    print(f"FAIL the check cannot import its modules ({error}); it needs klayout.db and "
          "scripts/layout_check.py")
    print("wide_metal: FAIL")
    sys.exit(1)

TITLE = "wide_metal"


@dataclass(frozen=True)
class Rule:
    """A space that applies beside lines wider than width over a parallel run longer than run, all in nm."""

    name: str
    width: int
    run: int
    space: int
    without_ind: bool = False

    @property
    def window(self):
        # We search out to twice the space, so that a cell that keeps the rule still gets a margin.
        return 2 * self.space


def metal_rules(number):
    if number == 1:
        return [Rule("M1.e", 300, 1000, 220), Rule("M1.f", 10000, 10000, 600)]
    return [Rule(f"M{number}.e", 390, 1000, 240), Rule(f"M{number}.f", 10000, 10000, 600)]


# Layers and rules of the SG13G2 layout rules, named as in the kit's DRC deck
LAYERS = [
    ("Metal1", (8, 0), metal_rules(1)),
    ("Metal2", (10, 0), metal_rules(2)),
    ("Metal3", (30, 0), metal_rules(3)),
    ("Metal4", (50, 0), metal_rules(4)),
    ("Metal5", (67, 0), metal_rules(5)),
    ("TopMetal2", (134, 0), [Rule("TM2.bR", 5000, 50000, 5000, without_ind=True)]),
]

# The kit's deck takes TopMetal2 under IND out of the wide lines of TM2.bR, and so do we.
IND = (27, 0)


@dataclass(frozen=True, order=True)
class Pair:
    """A wide edge and the facing Metal edge over their common run, each as (x0, y0, x1, y1) in nm."""

    margin: int
    wide: tuple
    other: tuple
    space: int
    rule: Rule = field(compare=False)


@dataclass
class Least:
    """The least margin found so far and where."""

    pair: Pair = None
    cell: str = None
    layer: str = None

    def offer(self, pair, cell=None, layer=None):
        if pair is not None and (self.pair is None or pair.margin < self.pair.margin):
            self.pair, self.cell, self.layer = pair, cell, layer


# Figures

def microns(value):
    """Gives whole nm in um, without trailing zeros."""
    sign = "-" if value < 0 else ""
    whole, rest = divmod(abs(int(value)), 1000)
    return f"{sign}{whole}.{rest:03d}".rstrip("0").rstrip(".")


def figure(value):
    """Gives whole nm in um with three decimals."""
    whole, rest = divmod(abs(int(value)), 1000)
    return f"{'-' if value < 0 else ''}{whole}.{rest:03d}"


def signed(value):
    return figure(value) if value < 0 else "+" + figure(value)


def edge_text(edge):
    x0, y0, x1, y1 = edge
    return f"({microns(x0)}, {microns(y0)})-({microns(x1)}, {microns(y1)})"


# Edges

def axis_and_span(edge):
    """Gives (horizontal, level, low, high, direction) of an axis-parallel edge (x0, y0, x1, y1)."""
    x0, y0, x1, y1 = edge
    if y0 == y1:
        return True, y0, min(x0, x1), max(x0, x1), 1 if x1 > x0 else -1
    return False, x0, min(y0, y1), max(y0, y1), 1 if y1 > y0 else -1


def edge_between(horizontal, level, low, high):
    return (low, level, high, level) if horizontal else (level, low, level, high)


def as_tuple(edge):
    return edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y


def refuse_slanted(metal, layer_name):
    slanted = metal.edges().with_angle(db.Edges.OrthoEdges, True)
    for edge in slanted.each():
        middle = edge.bbox().center()
        raise CheckError(f"{layer_name} has a slanted edge near ({microns(middle.x)}, {microns(middle.y)}) um, "
                         "which the check does not judge")


def wide_spans(wide):
    """Files the outline edges of the wide part by axis, level and direction, each as a list of (low, high)."""
    spans = {}
    for edge in wide.edges().each():
        horizontal, level, low, high, direction = axis_and_span(as_tuple(edge))
        spans.setdefault((horizontal, level, direction), []).append((low, high))
    return spans


def wide_pairs(first, second, spans, rule):
    """Gives a Pair for each wide piece of first that faces second over a run longer than the rule's."""
    horizontal, level, low, high, direction = axis_and_span(first)
    _, other_level, other_low, other_high, _ = axis_and_span(second)
    space = abs(level - other_level)
    pairs = []
    for wide_low, wide_high in spans.get((horizontal, level, direction), []):
        start = max(low, wide_low, other_low)
        end = min(high, wide_high, other_high)
        if end - start > rule.run:
            pairs.append(Pair(space - rule.space, edge_between(horizontal, level, start, end),
                              edge_between(horizontal, other_level, start, end), space, rule))
    return pairs


# Measurement

def wide_part(metal, rule, ind):
    # Undersizing by half the width removes every line of exactly that width, so the opening
    # keeps only what is strictly wider.
    half = rule.width // 2
    if rule.without_ind:
        metal = metal - ind
    return metal.sized(-half).sized(half).merged()


def measure_rule(metal, rule, ind):
    """Gives the least Pair of one rule, or "no wide line" or "no neighbour" when there is none."""
    wide = wide_part(metal, rule, ind)
    if wide.is_empty():
        return "no wide line"

    # A pair is kept only when its run along the wide part, not along the whole edge, exceeds
    # the rule's run, because a line can be wide over part of a straight edge only.
    spans = wide_spans(wide)
    found = []
    checked = metal.space_check(rule.window, False, db.Metrics.Projection, None, rule.run + 1, None)
    for edge_pair in checked.each():
        first, second = as_tuple(edge_pair.first), as_tuple(edge_pair.second)
        found += wide_pairs(first, second, spans, rule)
        found += wide_pairs(second, first, spans, rule)
    return min(found) if found else "no neighbour"


def measure_layer(metal, rules, ind):
    """Gives (least Pair or None, names of the rules with a wide line but no neighbour)."""
    least = None
    lonely = []
    for rule in rules:
        result = measure_rule(metal, rule, ind)
        if result == "no neighbour":
            lonely.append(rule)
        elif isinstance(result, Pair) and (least is None or result.margin < least.margin):
            least = result
    return least, lonely


def pair_text(pair):
    return (f"margin {signed(pair.margin)} um by {pair.rule.name}, space {figure(pair.space)} um against "
            f"{microns(pair.rule.space)} um, between {edge_text(pair.wide)} and {edge_text(pair.other)} um")


def lonely_text(rules):
    windows = " or ".join(f"{microns(rule.window)} um ({rule.name})" for rule in rules)
    return f"no neighbour within {windows} of a wide line"


def check_cell(name, path_text, run_least=None):
    """Prints the lines of one cell and tells whether it passed."""
    layout, cell = read_cell(path_text, name)
    ind = flat_region(layout, cell, IND)
    cell_least = Least()
    measured = False

    for layer_name, key, rules in LAYERS:
        metal = flat_region(layout, cell, key)
        if metal.is_empty():
            continue
        measured = True
        refuse_slanted(metal, layer_name)
        least, lonely = measure_layer(metal, rules, ind)
        if least is not None:
            verdict = "FAIL " if least.margin < 0 else ""
            say(f"{verdict}{name} {layer_name}: {pair_text(least)}")
            cell_least.offer(least, name, layer_name)
            if run_least is not None:
                run_least.offer(least, name, layer_name)
        elif lonely:
            say(f"{name} {layer_name}: {lonely_text(lonely)}")
        else:
            say(f"{name} {layer_name}: no wide line")

    if not measured:
        say(f"PASS {name}: no Metal1 to Metal5 or TopMetal2")
        return True
    if cell_least.pair is None:
        say(f"PASS {name}: no wide line with a neighbour")
        return True
    pair = cell_least.pair
    if pair.margin < 0:
        say(f"FAIL {name}: least margin {signed(pair.margin)} um, on {cell_least.layer} by {pair.rule.name}")
        return False
    say(f"PASS {name}: least margin {signed(pair.margin)} um, on {cell_least.layer} by {pair.rule.name}")
    return True


def main(arguments=None):
    run_least = Least()

    def summary():
        if run_least.pair is not None:
            pair = run_least.pair
            say(f"least margin of the run: {signed(pair.margin)} um, {run_least.cell} on {run_least.layer} "
                f"by {pair.rule.name}")

    return run_cells(TITLE, "Measures the space beside wide Metal lines in GDS cells.",
                     lambda name, path: check_cell(name, path, run_least), arguments, summary)


if __name__ == "__main__":
    sys.exit(main())
