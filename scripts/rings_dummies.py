#!/usr/bin/env python3
# Checks the guard rings and end dummies of matched transistor rows in flattened GDS cells.

import argparse
import sys
import tomllib
import traceback
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
try:
    import klayout.db as db
    from gds_file import GdsError, named_cell, read_gds
except ImportError as error:
    print(f"FAIL the check cannot import its modules ({error}); it needs klayout.db and scripts/gds_file.py")
    print("rings_dummies: FAIL")
    sys.exit(1)

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)

NMOS = "NMOS"
PMOS = "PMOS"
SUBSTRATE = "substrate"
NWELL_TIE = "n-well"
BODY_NET = "SUB"

# Channels that each kind of ring must hold
RING_DEVICE = {SUBSTRATE: NMOS, NWELL_TIE: PMOS}


class CheckError(Exception):
    pass


def say(text):
    print(text)
    sys.stdout.flush()


def counted(count, noun):
    return f"{count} {noun}" if count == 1 else f"{count} {noun}s"


def square_microns(area):
    value = (Decimal(area) * Decimal(str(DBU)) ** 2).quantize(Decimal("0.001"), rounding=ROUND_HALF_UP)
    text = format(value, "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def microns(box):
    centre = box.center()
    return f"({centre.x * DBU:g}, {centre.y * DBU:g}) um"


def inner_point(polygon):
    # The vertex mean of a convex piece lies strictly inside it, and in microns it is not rounded.
    piece = max(polygon.decompose_trapezoids(), key=lambda trapezoid: trapezoid.area())
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * DBU, y * DBU)


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


# Layout reading

def read_cell(path_text, name):
    try:
        layout = read_gds(path_text, DBU)
        cell = named_cell(layout, name, path_text)
    except GdsError as error:
        raise CheckError(str(error))
    if cell.bbox().empty():
        raise CheckError(f"cell {name} in {path_text} draws nothing")
    return layout, cell


class Extraction:
    """The flattened layers of one cell, its devices and ties, and its nets."""

    def __init__(self, layout, cell):
        # A LayoutToNetlist built on a recursive iterator works on one flat copy of the cell.
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        # The netlist's own layers are cut into pieces of limited area, which would split
        # every ring, so the geometry is read into plain flat regions and registered.
        def polygons(key):
            index = layout.find_layer(*key)
            if index is None:
                return db.Region()
            return db.Region(cell.begin_shapes_rec(index)).merged()

        self.activ = polygons(ACTIV)
        self.gatpoly = polygons(GATPOLY)
        self.cont = polygons(CONT)
        self.metal1 = polygons(METAL1)
        self.via1 = polygons(VIA1)
        self.metal2 = polygons(METAL2)
        self.nwell = polygons(NWELL)
        self.psd = polygons(PSD)

        # Devices and ties
        self.channels = list((self.gatpoly & self.activ).merged().each())
        self.channel_index = {channel: number for number, channel in enumerate(self.channels)}
        self.channel_region = db.Region(self.channels)
        self.kinds = [self.device_kind(channel) for channel in self.channels]

        self.ties = []
        self.rows = []
        self.bare = []
        for polygon in self.activ.each():
            region = db.Region(polygon)
            if region.interacting(self.gatpoly).is_empty():
                self.ties.append((polygon, self.tie_kind(region)))
            elif self.channels_inside(region):
                self.rows.append(polygon)
            else:
                self.bare.append(polygon)
        self.ties.sort(key=lambda tie: position(tie[0]))
        self.rows.sort(key=position)

        # Nets
        self.sd = self.activ - self.gatpoly
        self.substrate_ties = db.Region([polygon for polygon, kind in self.ties if kind == SUBSTRATE])
        self.nwell_ties = db.Region([polygon for polygon, kind in self.ties if kind == NWELL_TIE])
        conductors = {"sd": self.sd, "gatpoly": self.gatpoly, "cont": self.cont, "metal1": self.metal1,
                      "via1": self.via1, "metal2": self.metal2, "nwell": self.nwell,
                      "ptap": self.substrate_ties, "ntap": self.nwell_ties}
        for name, conductor in conductors.items():
            self.l2n.register(conductor, name)
            self.l2n.connect(conductor)
        for first, second in [(self.sd, self.cont), (self.gatpoly, self.cont), (self.cont, self.metal1),
                              (self.metal1, self.via1), (self.via1, self.metal2),
                              (self.nwell, self.nwell_ties), (self.nwell_ties, self.sd),
                              (self.substrate_ties, self.sd)]:
            self.l2n.connect(first, second)
        self.l2n.connect_global(self.substrate_ties, BODY_NET)

        # Labels are read flat as well, because the netlist's own text layer leaves the
        # labels of placed cells off nets whose metal was registered flat.
        for key, metal, name in [(METAL1_TEXT, self.metal1, "metal1_text"), (METAL2_TEXT, self.metal2, "metal2_text")]:
            index = layout.find_layer(*key)
            if index is not None:
                labels = db.Texts(cell.begin_shapes_rec(index))
                self.l2n.register(labels, name)
                self.l2n.connect(metal, labels)

        self.l2n.extract_netlist()
        errors = [entry.message for entry in self.l2n.each_log_entry() if entry.severity == db.Severity.Error]
        if errors:
            raise CheckError(f"net extraction failed: {errors[0]}")

        self.substrate_net = None
        if not self.substrate_ties.is_empty():
            self.substrate_net = self.net(self.substrate_ties, next(self.substrate_ties.each()))

    def device_kind(self, channel):
        region = db.Region(channel)
        if not region.outside(self.nwell).is_empty() and not region.outside(self.psd).is_empty():
            return NMOS
        if not region.inside(self.nwell).is_empty() and not region.inside(self.psd).is_empty():
            return PMOS
        return None

    def tie_kind(self, region):
        if not region.inside(self.psd).is_empty() and not region.outside(self.nwell).is_empty():
            return SUBSTRATE
        if not region.outside(self.psd).is_empty() and not region.inside(self.nwell).is_empty():
            return NWELL_TIE
        return None

    def channels_inside(self, region):
        return {self.channel_index[channel] for channel in self.channel_region.inside(region).each()}

    def net(self, layer, polygon):
        net = self.l2n.probe_net(layer, inner_point(polygon))
        if net is None:
            raise CheckError(f"no net found on the polygon at {microns(polygon.bbox())}")
        return net

    def body_net(self, number):
        if self.kinds[number] == NMOS:
            return self.substrate_net
        if self.kinds[number] == PMOS:
            return self.net(self.nwell, self.channels[number])
        return None


def position(polygon):
    box = polygon.bbox()
    return box.bottom, box.left


# Rings

def ring_state(extraction, polygon):
    """Gives the reasons the ring is open, its contact count and the channels it holds."""
    ring = db.Region(polygon)
    contacts = extraction.cont.inside(ring).count()
    if polygon.holes() == 0:
        return ["Activ has no hole"], contacts, set()

    enclosed = extraction.channels_inside(hull(polygon))
    reasons = []
    if contacts == 0:
        reasons.append("no contact")
    # A Metal1 strap out to a dummy gate can split the ring's hole in two, so we test
    # against the filled outline of the Metal1 polygon instead of against one hole.
    metal_closed = False
    for metal in extraction.metal1.overlapping(ring).each():
        if metal.holes() > 0 and enclosed <= extraction.channels_inside(hull(metal)):
            metal_closed = True
            break
    if not metal_closed:
        reasons.append("Metal1 has no hole around its channels")
    return reasons, contacts, enclosed


def check_rings(name, extraction):
    """Prints a line for every tie and gives the channels inside closed rings of each kind, and the failures."""
    held = {SUBSTRATE: set(), NWELL_TIE: set()}
    failures = 0
    for number, (polygon, kind) in enumerate(extraction.ties, start=1):
        if kind is None:
            say(f"FAIL {name} ring {number}: Activ without a gate at {microns(polygon.bbox())} "
                "is neither a substrate nor an n-well tie")
            failures += 1
            continue
        reasons, contacts, enclosed = ring_state(extraction, polygon)
        if reasons:
            say(f"{name} ring {number}: {kind}, open ({' and '.join(reasons)})")
            continue
        devices = [channel for channel in enclosed if extraction.kinds[channel] == RING_DEVICE[kind]]
        held[kind] |= enclosed
        say(f"{name} ring {number}: {kind}, closed, {counted(contacts, 'contact')}, "
            f"holds {counted(len(devices), RING_DEVICE[kind] + ' channel')}")
    return held, failures


# Rows

def ends_text(first, last):
    if first and last:
        return "dummy at both ends"
    if first:
        return "dummy at its left end only"
    if last:
        return "dummy at its right end only"
    return "no dummy at either end"


def check_row(name, number, extraction, polygon):
    """Prints the row and gives whether it is matched and whether its first and last fingers are dummies."""
    fingers = sorted(extraction.channels_inside(db.Region(polygon)))
    centres = {finger: extraction.channels[finger].bbox().center() for finger in fingers}
    x_spread = max(centre.x for centre in centres.values()) - min(centre.x for centre in centres.values())
    y_spread = max(centre.y for centre in centres.values()) - min(centre.y for centre in centres.values())
    along_x = x_spread >= y_spread
    fingers.sort(key=lambda finger: (centres[finger].x, centres[finger].y) if along_x
                 else (centres[finger].y, centres[finger].x))

    sd = (db.Region(polygon) - extraction.gatpoly).merged()
    gates = set()
    dummies = []
    gate_area = 0
    dummy_area = 0
    for finger in fingers:
        channel = extraction.channels[finger]
        gate = extraction.net(extraction.gatpoly, channel).cluster_id
        body = extraction.body_net(finger)
        neighbours = {extraction.net(extraction.sd, piece).cluster_id
                      for piece in sd.interacting(db.Region(channel)).each()}
        # A gate on one of its own diffusions alone is a diode, so a dummy off the body net
        # must have its gate and both diffusions on one net.
        dummy = (body is not None and gate == body.cluster_id) or neighbours == {gate}
        dummies.append(dummy)
        if dummy:
            dummy_area += channel.area()
        else:
            gates.add(gate)
            gate_area += channel.area()

    say(f"{name} row {number}: {counted(len(fingers), 'finger')}, gates on {counted(len(gates), 'net')}, "
        f"{ends_text(dummies[0], dummies[-1])}, gate area {square_microns(gate_area)} um2 "
        f"and {square_microns(dummy_area)} um2 of dummies")
    return len(gates) >= 2, dummies[0], dummies[-1]


# Cells

def check_cell(name, path_text):
    """Prints the lines of one cell and gives its failure count."""
    layout, cell = read_cell(path_text, name)
    extraction = Extraction(layout, cell)

    held, failures = check_rings(name, extraction)

    matched = []
    for number, polygon in enumerate(extraction.rows, start=1):
        is_matched, first, last = check_row(name, number, extraction, polygon)
        if is_matched:
            matched.append((number, first, last))

    for polygon in extraction.bare:
        say(f"FAIL {name}: Activ at {microns(polygon.bbox())} touches GatPoly but holds no channel")
        failures += 1
    unknown = [number for number, kind in enumerate(extraction.kinds) if kind is None]
    if unknown:
        verb = "is" if len(unknown) == 1 else "are"
        say(f"FAIL {name}: {counted(len(unknown), 'channel')} {verb} neither NMOS nor PMOS (unknown device), "
            f"the first at {microns(extraction.channels[unknown[0]].bbox())}")
        failures += 1

    if not matched:
        say(f"{name}: no matched group, not judged")
        return failures

    # Judgement
    for number, first, last in matched:
        if not first:
            say(f"FAIL {name} row {number}: no dummy at its left end")
            failures += 1
        if not last:
            say(f"FAIL {name} row {number}: no dummy at its right end")
            failures += 1
    totals = {}
    for ring, kind in RING_DEVICE.items():
        channels = [number for number, device in enumerate(extraction.kinds) if device == kind]
        outside = [number for number in channels if number not in held[ring]]
        totals[kind] = len(channels)
        if outside:
            verb = "lies" if len(outside) == 1 else "lie"
            say(f"FAIL {name}: {counted(len(outside), kind + ' channel')} {verb} outside a closed {ring} ring")
            failures += 1
    if not failures:
        say(f"PASS {name}: {counted(len(matched), 'matched row')}, {totals[NMOS]} NMOS and {totals[PMOS]} PMOS "
            "channels inside closed rings, dummies at the row ends")
    return failures


def read_config(path):
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except OSError as error:
        raise CheckError(f"cannot read {path}: {error.strerror}")
    except tomllib.TOMLDecodeError as error:
        raise CheckError(f"cannot parse {path}: {error}")
    library = config.get("library")
    if not isinstance(library, dict):
        raise CheckError(f"{path} has no [library] table")
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(cell, str) and cell for cell in cells):
        raise CheckError(f"{path} has no [library] cells list of names")
    layout = library.get("layout")
    if not isinstance(layout, str) or not layout:
        raise CheckError(f"{path} has no [library] layout path")
    return layout, cells


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Checks guard rings and end dummies of matched rows in GDS cells.")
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
            template, cells = read_config(options.config)
        except CheckError as error:
            say(f"FAIL {error}")
            say("rings_dummies: FAIL")
            return 1
    else:
        template, cells = options.layout, options.cells

    failed = 0
    for name in cells:
        try:
            failures = check_cell(name, template.replace("{cell}", name))
        except CheckError as error:
            say(f"FAIL {name}: {error}")
            failures = 1
        except Exception as error:
            traceback.print_exc(file=sys.stdout)
            say(f"FAIL {name}: exception {type(error).__name__}: {error}")
            failures = 1
        if failures:
            failed += 1

    if failed:
        say("rings_dummies: FAIL")
        return 1
    say("rings_dummies: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
