#!/usr/bin/env python3
# Checks the guard rings and end dummies of matched transistor rows and rhigh ladders in flattened GDS cells.

import sys
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
try:
    import klayout.db as db
    from layout_check import CheckError, counted, flat_region, inner_point, read_cell, run_cells, say
except ImportError as error:
    print(f"FAIL the check cannot import its modules ({error}); it needs klayout.db and scripts/layout_check.py")
    print("rings_dummies: FAIL")
    sys.exit(1)

DBU = 0.001

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

NMOS = "NMOS"
PMOS = "PMOS"
SUBSTRATE = "substrate"
NWELL_TIE = "n-well"
BODY_NET = "SUB"

# Channels that each kind of ring must hold
RING_DEVICE = {SUBSTRATE: NMOS, NWELL_TIE: PMOS}
RHIGH = "rhigh resistor"


def square_microns(area):
    value = (Decimal(area) * Decimal(str(DBU)) ** 2).quantize(Decimal("0.001"), rounding=ROUND_HALF_UP)
    text = format(value, "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def microns(box):
    centre = box.center()
    return f"({centre.x * DBU:g}, {centre.y * DBU:g}) um"


def hull(polygon):
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


class Extraction:
    """The flattened layers of one cell, its devices, resistors and ties, and its nets."""

    def __init__(self, layout, cell):
        # A LayoutToNetlist built on a recursive iterator works on one flat copy of the cell.
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        # The netlist's own layers are cut into pieces of limited area, which would split
        # every ring, so the geometry is read into plain flat regions and registered.
        def polygons(key):
            return flat_region(layout, cell, key)

        self.activ = polygons(ACTIV)
        self.gatpoly = polygons(GATPOLY)
        self.cont = polygons(CONT)
        self.metal1 = polygons(METAL1)
        self.via1 = polygons(VIA1)
        self.metal2 = polygons(METAL2)
        self.nwell = polygons(NWELL)
        self.psd = polygons(PSD)
        self.nsd = polygons(NSD)
        self.salblock = polygons(SALBLOCK)
        self.extblock = polygons(EXTBLOCK)
        self.polyres = polygons(POLYRES)

        # Devices, ties and rows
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
                self.ties.append(polygon)
            elif self.channels_inside(region):
                self.rows.append(polygon)
            else:
                self.bare.append(polygon)
        self.ties.sort(key=position)
        self.rows.sort(key=position)

        # Resistors, derived as the kit's LVS derives rhigh but with Activ as the only layer
        # that excludes one. Each merged body is one resistor, its stripes and bends together,
        # and its heads are the GatPoly pieces that touch it.
        marked = (self.polyres & self.extblock).interacting(self.gatpoly) - self.activ
        self.resistors = sorted((marked & self.psd & self.nsd & self.salblock).merged().each(), key=position)
        self.resistor_index = {resistor: number for number, resistor in enumerate(self.resistors)}
        self.resistor_region = db.Region(self.resistors)
        self.unknown_resistors = list((self.polyres - self.resistor_region).merged().each())
        self.resistor_kinds = [self.resistor_kind(resistor) for resistor in self.resistors]
        self.heads = [list(self.gatpoly.interacting(db.Region(resistor)).each()) for resistor in self.resistors]

        # Nets
        self.sd = self.activ - self.gatpoly
        ties = db.Region(self.ties)
        self.substrate_ties = ((ties & self.psd) - self.nwell).merged()
        self.nwell_ties = ((ties & self.nwell) - self.psd).merged()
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

    def resistor_kind(self, resistor):
        """The ring kind that an rhigh needs: substrate outside NWell, n-well inside it."""
        region = db.Region(resistor)
        if not region.outside(self.nwell).is_empty():
            return SUBSTRATE
        if not region.inside(self.nwell).is_empty():
            return NWELL_TIE
        return None

    def channels_inside(self, region):
        return {self.channel_index[channel] for channel in self.channel_region.inside(region).each()}

    def resistors_inside(self, region):
        return {self.resistor_index[resistor] for resistor in self.resistor_region.inside(region).each()}

    def holds_device(self, region):
        return bool(self.channels_inside(region) or self.resistors_inside(region))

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

    def resistor_body_net(self, number):
        if self.resistor_kinds[number] == SUBSTRATE:
            return self.substrate_net
        if self.resistor_kinds[number] == NWELL_TIE:
            return self.net(self.nwell, self.resistors[number])
        return None


def position(polygon):
    box = polygon.bbox()
    return box.bottom, box.left


def span_text(axis, low, high):
    return f"{axis} = {low * DBU:g} to {high * DBU:g} um"


# Rings

# A run of a ring side longer than this, in nm, without a contact fails. The drawn rings leave
# at most a few hundred nm at a corner, so only a missing run of contacts comes near it.
MAX_UNCONTACTED = 2000

SIDES = ("bottom", "top", "left", "right")


def along(side):
    return "x" if side in ("bottom", "top") else "y"


def phrase(side):
    return f"{side} side" if side in SIDES else side


def projection(box, axis):
    return (box.left, box.right) if axis == "x" else (box.bottom, box.top)


class Ring:
    """Tie Activ that holds channels or resistors in its outline: one piece with a hole, or pieces around them."""

    def __init__(self, extraction, pieces):
        self.activ = db.Region(pieces).merged()
        self.outer = self.activ.bbox()
        frame = db.Region(self.outer) - self.activ
        self.inside = db.Region([piece for piece in frame.each() if extraction.holds_device(db.Region(piece))])
        if self.inside.is_empty():
            self.inside = db.Region([db.Polygon(list(polygon.each_point_hole(hole)))
                                     for polygon in self.activ.each() for hole in range(polygon.holes())])
        self.hole = self.inside.bbox()
        self.holes = list(self.inside.each())
        self.enclosed = extraction.channels_inside(self.inside)
        self.resistors = extraction.resistors_inside(self.inside)
        self.kind = implant_kind(extraction, self.activ)
        self.contacts = extraction.cont.inside(self.activ)
        self.gaps = self.find_gaps()

    def find_gaps(self):
        """Gives (side, low, high) for each stretch where the inside reaches the outline."""
        box = self.outer
        edges = {"bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 1),
                 "top": db.Box(box.left, box.top - 1, box.right, box.top),
                 "left": db.Box(box.left, box.bottom, box.left + 1, box.top),
                 "right": db.Box(box.right - 1, box.bottom, box.right, box.top)}
        gaps = []
        for side in SIDES:
            for piece in (self.inside & db.Region(edges[side])).merged().each():
                extent = piece.bbox()
                if along(side) == "x":
                    gaps.append((side, extent.left, extent.right))
                else:
                    gaps.append((side, extent.bottom, extent.top))
        return gaps

    def sides(self, rows):
        """Gives (name, axis, box) of every side: bottom and top across the whole width, left and
        right between them, then each side shared by two neighbouring holes."""
        outer, hole = self.outer, self.hole
        sides = [("bottom", "x", db.Box(outer.left, outer.bottom, outer.right, hole.bottom)),
                 ("top", "x", db.Box(outer.left, hole.top, outer.right, outer.top)),
                 ("left", "y", db.Box(outer.left, hole.bottom, hole.left, hole.top)),
                 ("right", "y", db.Box(hole.right, hole.bottom, outer.right, hole.top))]
        boxes = [polygon.bbox() for polygon in self.holes]
        for first, second in ((first, second) for first in boxes for second in boxes if first != second):
            if first.top <= second.bottom and first.left < second.right and second.left < first.right:
                axis, box = "x", db.Box(hole.left, first.top, hole.right, second.bottom)
            elif first.right <= second.left and first.bottom < second.top and second.bottom < first.top:
                axis, box = "y", db.Box(first.right, hole.bottom, second.left, hole.top)
            else:
                continue
            if any(other.overlaps(box) for other in boxes if other not in (first, second)):
                continue
            nearest = shared_side_rows(rows, first, second, axis)
            sides.append((f"shared side between rows {nearest[0]} and {nearest[1]}", axis, box))
        return sides


def rows_inside(rows, box):
    return [number for number, row in enumerate(rows, start=1) if box.contains(row.box.p1) and box.contains(row.box.p2)]


def shared_side_rows(rows, low, high, axis):
    """The numbers of the row nearest the side in the lower or left hole and in the other one."""
    below = rows_inside(rows, low)
    above = rows_inside(rows, high)
    if not below or not above:
        raise CheckError(f"a ring hole at {microns(low if not below else high)} holds no row")
    if axis == "x":
        return max(below, key=lambda number: rows[number - 1].box.top), \
            min(above, key=lambda number: rows[number - 1].box.bottom)
    return max(below, key=lambda number: rows[number - 1].box.right), \
        min(above, key=lambda number: rows[number - 1].box.left)


def shared_side_gaps(ring, rows):
    """Gives the faults of two matched rows in one hole, where the ring has no closed side between them.

    No two matched rows may share a hole, so that the ring ties the substrate or the well on
    every side of each. The Activ of the ring found between the two rows is projected onto the
    line along the missing side, and every stretch that it leaves bare is a gap.
    """
    faults = []
    for hole in ring.holes:
        area = hole.bbox()
        matched = [number for number in rows_inside(rows, area) if rows[number - 1].matched]
        for first, second in zip(matched, matched[1:]):
            low, high = rows[first - 1].box, rows[second - 1].box
            name = f"shared side between rows {first} and {second}"
            if high.bottom >= low.top and high.bottom - low.top >= max(high.left - low.right, low.left - high.right):
                axis, band = "x", db.Box(area.left, low.top, area.right, high.bottom)
            elif high.left >= low.right:
                axis, band = "y", db.Box(low.right, area.bottom, high.left, area.top)
            elif low.left >= high.right:
                axis, band = "y", db.Box(high.right, area.bottom, low.left, area.top)
            else:
                faults.append(f"its {name} is missing")
                continue
            stretches = bare_stretches(ring.activ, band, axis)
            if stretches == [projection(band, axis)]:
                faults.append(f"its {name} is missing")
                continue
            for low_end, high_end in stretches:
                faults.append(f"a gap of {(high_end - low_end) * DBU:g} um crosses its {name} "
                              f"at {span_text(axis, low_end, high_end)}")
    return faults


def implant_kind(extraction, region):
    """The tie kind over the larger part of the Activ, or None when no part is a tie."""
    substrate = ((region & extraction.psd) - extraction.nwell).area()
    well = ((region & extraction.nwell) - extraction.psd).area()
    if substrate == 0 and well == 0:
        return None
    return SUBSTRATE if substrate >= well else NWELL_TIE


def find_rings(extraction):
    """Splits the ties into rings and plain ties, and gives the rings and the plain ties with their kinds."""
    rings = []
    plain = []
    for polygon in extraction.ties:
        if polygon.holes() > 0 or extraction.holds_device(db.Region(polygon.bbox())):
            rings.append([polygon])
        else:
            plain.append(polygon)

    # Pieces of one kind on two or more sides of a channel or a resistor are a ring broken apart.
    by_kind = {}
    for polygon in plain:
        by_kind.setdefault(implant_kind(extraction, db.Region(polygon)), []).append(polygon)
    ties = []
    for kind, pieces in by_kind.items():
        if kind is not None and len(pieces) > 1 and extraction.holds_device(db.Region(db.Region(pieces).bbox())):
            rings.append(pieces)
        else:
            ties += [(polygon, extraction.tie_kind(db.Region(polygon))) for polygon in pieces]
    rings = [Ring(extraction, pieces) for pieces in rings]
    rings.sort(key=lambda ring: (ring.outer.bottom, ring.outer.left))
    ties.sort(key=lambda tie: position(tie[0]))
    return rings, ties


def gap_text(ring, side, low, high):
    hole = ring.hole
    full = (hole.left, hole.right) if along(side) == "x" else (hole.bottom, hole.top)
    if low <= full[0] and high >= full[1]:
        return f"its {side} side is missing"
    return f"a gap of {(high - low) * DBU:g} um crosses its {side} side at {span_text(along(side), low, high)}"


def implant_faults(extraction, ring, side, axis, box):
    """Gives what is wrong with the implant of one side."""
    activ = ring.activ & db.Region(box)
    if ring.kind == SUBSTRATE:
        wrong = [("lacks pSD", activ - extraction.psd), ("lies in NWell", activ & extraction.nwell)]
    else:
        wrong = [("has pSD", activ & extraction.psd), ("lies outside NWell", activ - extraction.nwell)]
    faults = []
    for text, region in wrong:
        if not region.is_empty():
            extent = region.bbox()
            low, high = projection(extent, axis)
            faults.append(f"its {phrase(side)} {text} at {span_text(axis, low, high)}")
    return faults


def uncovered(spans, start, end):
    """Gives (low, high) of every stretch from start to end that no span covers."""
    stretches = []
    reached = start
    for low, high in sorted(spans) + [(end, end)]:
        if low > reached:
            stretches.append((reached, low))
        reached = max(reached, high)
    return stretches


def longest_uncontacted(ring, axis, box):
    """Gives the longest run of a side along the axis without a contact, as (length, low, high) in dbu."""
    spans = [projection(contact.bbox(), axis) for contact in ring.contacts.each()
             if box.contains(contact.bbox().center())]
    start, _ = projection(box, axis)
    runs = [(high - low, low, high) for low, high in uncovered(spans, *projection(box, axis))]
    return max(runs, key=lambda run: run[0], default=(0, start, start)), len(spans)


def bare_stretches(covering, box, axis):
    """Gives (low, high) of every stretch along the box that no piece of the region reaches across."""
    pieces = (covering & db.Region(box)).each()
    return uncovered([projection(piece.bbox(), axis) for piece in pieces], *projection(box, axis))


def metal_closed(extraction, ring):
    # A Metal1 strap out to a dummy gate can split the ring's hole in two, so we test
    # against the filled outline of the Metal1 polygon instead of against one hole.
    for metal in extraction.metal1.overlapping(ring.activ).each():
        if metal.holes() > 0 and ring.enclosed <= extraction.channels_inside(hull(metal)) \
                and ring.resistors <= extraction.resistors_inside(hull(metal)):
            return True
    return False


def held_text(extraction, ring):
    devices = [channel for channel in ring.enclosed if extraction.kinds[channel] == RING_DEVICE[ring.kind]]
    resistors = [number for number in ring.resistors if extraction.resistor_kinds[number] == ring.kind]
    held = [counted(len(devices), RING_DEVICE[ring.kind] + " channel")] if devices or not resistors else []
    if resistors:
        held.append(counted(len(resistors), RHIGH))
    return " and ".join(held)


def check_ring(name, number, extraction, ring, rows):
    """Prints the ring and its faults, and gives the failure count."""
    label = f"{name} ring {number}"
    if ring.kind is None:
        say(f"FAIL {label}: Activ without a gate around channels at {microns(ring.outer)} "
            "is neither a substrate nor an n-well tie")
        return 1
    open_sides = [gap_text(ring, side, low, high) for side, low, high in ring.gaps]
    if not ring.gaps:
        open_sides += shared_side_gaps(ring, rows)
    if open_sides:
        say(f"{label}: {ring.kind}, open on Activ")
        for text in open_sides:
            say(f"FAIL {label}: Activ is not closed, {text}")
        return len(open_sides)

    faults = []
    counts = []
    for side, axis, box in ring.sides(rows):
        faults += implant_faults(extraction, ring, side, axis, box)
        (length, low, high), count = longest_uncontacted(ring, axis, box)
        counts.append(f"{side if side in SIDES else 'shared'} {count}")
        # A cut in the Metal1 of a shared side leaves the outer Metal1 closed, so it is found here.
        if side not in SIDES:
            for low_end, high_end in bare_stretches(extraction.metal1, box, axis):
                faults.append(f"its {phrase(side)} has a gap of {(high_end - low_end) * DBU:g} um in its Metal1 "
                              f"at {span_text(axis, low_end, high_end)}")
        if count == 0:
            faults.append(f"its {phrase(side)} has no contact")
        elif length > MAX_UNCONTACTED:
            faults.append(f"its {phrase(side)} has no contact for {length * DBU:g} um, "
                          f"at {span_text(axis, low, high)}")
    if not metal_closed(extraction, ring):
        held = ["channels"] if ring.enclosed or not ring.resistors else []
        held += ["rhigh resistors"] if ring.resistors else []
        faults.append(f"its Metal1 does not close around its {' and '.join(held)}")

    say(f"{label}: {ring.kind}, closed, {counted(ring.contacts.count(), 'contact')} ({', '.join(counts)}), "
        f"holds {held_text(extraction, ring)}")
    for fault in faults:
        say(f"FAIL {label}: {fault}")
    return len(faults)


# Rows

def ends_text(first, last, along_x):
    low, high = ("left", "right") if along_x else ("bottom", "top")
    if first and last:
        return "dummy at both ends"
    if first:
        return f"dummy at its {low} end only"
    if last:
        return f"dummy at its {high} end only"
    return "no dummy at either end"


def several_devices(terminals):
    """Tells whether fingers of one gate net, given by the nets of their diffusions, are more than one device.

    The mirror row's devices share their source and differ in their drains, and the cascode row's
    devices share no diffusion at all. The fingers of one device in series, with no strap between
    their diffusions, share no net with every finger either, but they stay one chain.
    """
    terminals = [nets for nets in terminals if nets]
    if not terminals:
        return False
    common = set.intersection(*(set(nets) for nets in terminals))
    if any(len(set().union(*terminals) - {net}) >= 2 for net in common):
        return True

    # Chains of fingers that share a diffusion net
    owner = {}

    def root(net):
        while owner.setdefault(net, net) != net:
            net = owner[net]
        return net

    for nets in terminals:
        first, *others = sorted(nets)
        for net in others:
            owner[root(net)] = root(first)
    return len({root(min(nets)) for nets in terminals}) >= 2


class Row:
    WORDS = {"dummy": "dummy", "item": "finger", "device": "device", "pitch": "device pitch"}

    def __init__(self, extraction, polygon):
        self.box = polygon.bbox()
        fingers = sorted(extraction.channels_inside(db.Region(polygon)))
        centres = {finger: extraction.channels[finger].bbox().center() for finger in fingers}
        x_spread = max(centre.x for centre in centres.values()) - min(centre.x for centre in centres.values())
        y_spread = max(centre.y for centre in centres.values()) - min(centre.y for centre in centres.values())
        self.along_x = x_spread >= y_spread
        if self.along_x:
            fingers.sort(key=lambda finger: (centres[finger].x, centres[finger].y))
            self.places = [centres[finger].x for finger in fingers]
        else:
            fingers.sort(key=lambda finger: (centres[finger].y, centres[finger].x))
            self.places = [centres[finger].y for finger in fingers]
        self.fingers = fingers

        sd = (db.Region(polygon) - extraction.gatpoly).merged()
        self.gates = set()
        terminals = []
        self.dummies = []
        self.gate_area = 0
        self.dummy_area = 0
        for finger in fingers:
            channel = extraction.channels[finger]
            gate = extraction.net(extraction.gatpoly, channel).cluster_id
            body = extraction.body_net(finger)
            neighbours = {extraction.net(extraction.sd, piece).cluster_id
                          for piece in sd.interacting(db.Region(channel)).each()}
            # A gate on one of its own diffusions alone is a diode, so a dummy off the body net
            # must have its gate and both diffusions on one net.
            dummy = (body is not None and gate == body.cluster_id) or neighbours == {gate}
            self.dummies.append(dummy)
            if dummy:
                self.dummy_area += channel.area()
            else:
                self.gates.add(gate)
                terminals.append(neighbours)
                self.gate_area += channel.area()
        self.matched = len(self.gates) >= 2 or several_devices(terminals)

    def pitch(self):
        """The least spacing of neighbouring fingers from the first device finger to the last."""
        devices = [index for index, dummy in enumerate(self.dummies) if not dummy]
        if len(devices) < 2:
            return None
        return min(self.places[index + 1] - self.places[index] for index in range(devices[0], devices[-1]))


def say_row(name, number, row):
    pitch = row.pitch()
    pitch_text = "" if pitch is None else f", device pitch {pitch * DBU:g} um"
    say(f"{name} row {number}: {counted(len(row.fingers), 'finger')}{pitch_text}, "
        f"gates on {counted(len(row.gates), 'net')}, {ends_text(row.dummies[0], row.dummies[-1], row.along_x)}, "
        f"gate area {square_microns(row.gate_area)} um2 and {square_microns(row.dummy_area)} um2 of dummies")


def check_ends(label, row):
    """Fails each end device whose outer neighbour is no dummy at the row's pitch."""
    words = row.WORDS
    dummy, item, device_word, pitch_word = words["dummy"], words["item"], words["device"], words["pitch"]
    devices = [index for index, is_dummy in enumerate(row.dummies) if not is_dummy]
    pitch = row.pitch()
    ends = (("left", "left of"), ("right", "right of")) if row.along_x else (("bottom", "below"), ("top", "above"))
    failures = 0
    for (end, beyond), device, step in zip(ends, (devices[0], devices[-1]), (-1, 1)):
        neighbour = device + step
        if not 0 <= neighbour < len(row.places):
            say(f"FAIL {label}: no {dummy} {beyond} {item} {device}, the {end} end {device_word}")
            failures += 1
            continue
        distance = abs(row.places[neighbour] - row.places[device])
        if distance != pitch:
            say(f"FAIL {label}: no {dummy} at the {pitch_word} of {pitch * DBU:g} um {beyond} "
                f"{item} {device}, the {end} end {device_word}, whose next {item} out ({neighbour}) "
                f"is {distance * DBU:g} um away")
            failures += 1
    return failures


# rhigh rows

class ResistorRow:
    """Equal rhigh bodies side by side in one line, with each end's outer neighbour to judge.

    A segment is a dummy when one of its heads is on the body net or both are on one net. A
    floating segment is no dummy, because its poly would be left without a potential.
    """
    WORDS = {"dummy": "dummy segment", "item": "segment", "device": "segment", "pitch": "segment pitch"}

    def __init__(self, extraction, numbers, along_x):
        self.along_x = along_x

        def place(number):
            centre = extraction.resistors[number].bbox().center()
            return centre.x if along_x else centre.y

        self.segments = sorted(numbers, key=place)
        self.places = [place(number) for number in self.segments]
        self.dummies = []
        for number in self.segments:
            body = extraction.resistor_body_net(number)
            heads = [extraction.net(extraction.gatpoly, head).cluster_id for head in extraction.heads[number]]
            self.dummies.append((body is not None and body.cluster_id in heads)
                                or (len(heads) >= 2 and len(set(heads)) == 1))

    def judged(self):
        return not all(self.dummies)

    def pitch(self):
        """The least spacing of neighbouring segments from the first segment in series to the last.

        With one segment in series the row holds no spacing of its own between segments, so the
        lesser spacing to its neighbours is taken, and a dummy moved away from it fails.
        """
        devices = [index for index, dummy in enumerate(self.dummies) if not dummy]
        if not devices:
            return None
        if len(devices) >= 2:
            return min(self.places[index + 1] - self.places[index] for index in range(devices[0], devices[-1]))
        index = devices[0]
        spacings = [abs(self.places[other] - self.places[index]) for other in (index - 1, index + 1)
                    if 0 <= other < len(self.places)]
        return min(spacings, default=None)


def find_resistor_rows(extraction, rings):
    """Groups the rhigh bodies of equal size that stand in one line in one ring hole into rows.

    Bodies with the same bottom and top form a row along x, and the bodies left over with the
    same left and right one along y. A body alone is no row.
    """
    hole_of = {}
    holes = [hole for ring in rings for hole in ring.holes]
    for index, hole in enumerate(holes):
        for number in extraction.resistors_inside(db.Region(hole)):
            hole_of.setdefault(number, index)

    rows = []
    left = list(range(len(extraction.resistors)))
    for along_x in (True, False):
        groups = {}
        for number in left:
            box = extraction.resistors[number].bbox()
            across = (box.bottom, box.top) if along_x else (box.left, box.right)
            groups.setdefault((hole_of.get(number), across, box.width(), box.height()), []).append(number)
        rows += [ResistorRow(extraction, numbers, along_x) for numbers in groups.values() if len(numbers) > 1]
        grouped = {number for row in rows for number in row.segments}
        left = [number for number in left if number not in grouped]
    rows.sort(key=lambda row: position(extraction.resistors[row.segments[0]]))
    return rows


def say_resistor_row(label, row):
    pitch = row.pitch()
    pitch_text = "" if pitch is None else f", segment pitch {pitch * DBU:g} um"
    series = row.dummies.count(False)
    say(f"{label}: {counted(len(row.segments), 'segment')}{pitch_text}, {series} in series, "
        f"{ends_text(row.dummies[0], row.dummies[-1], row.along_x)}")


# Cells

def check_cell(name, path_text):
    """Prints the lines of one cell and gives its failure count."""
    layout, cell = read_cell(path_text, name)
    extraction = Extraction(layout, cell)
    rings, ties = find_rings(extraction)
    rows = [Row(extraction, polygon) for polygon in extraction.rows]

    failures = 0
    for polygon, kind in ties:
        if kind is None:
            say(f"FAIL {name}: Activ without a gate at {microns(polygon.bbox())} "
                "is neither a substrate nor an n-well tie")
            failures += 1
    held = {SUBSTRATE: set(), NWELL_TIE: set()}
    held_resistors = {SUBSTRATE: set(), NWELL_TIE: set()}
    for number, ring in enumerate(rings, start=1):
        failures += check_ring(name, number, extraction, ring, rows)
        if ring.kind is not None and not ring.gaps:
            held[ring.kind] |= ring.enclosed
            held_resistors[ring.kind] |= ring.resistors

    matched = []
    for number, row in enumerate(rows, start=1):
        say_row(name, number, row)
        if row.matched:
            matched.append((number, row))
    ladders = []
    for number, row in enumerate(find_resistor_rows(extraction, rings), start=1):
        say_resistor_row(f"{name} rhigh row {number}", row)
        if row.judged():
            ladders.append((number, row))

    for polygon in extraction.bare:
        say(f"FAIL {name}: Activ at {microns(polygon.bbox())} touches GatPoly but holds no channel")
        failures += 1
    unknown = [number for number, kind in enumerate(extraction.kinds) if kind is None]
    if unknown:
        verb = "is" if len(unknown) == 1 else "are"
        say(f"FAIL {name}: {counted(len(unknown), 'channel')} {verb} neither NMOS nor PMOS (unknown device), "
            f"the first at {microns(extraction.channels[unknown[0]].bbox())}")
        failures += 1
    if extraction.unknown_resistors:
        verb = "is" if len(extraction.unknown_resistors) == 1 else "are"
        say(f"FAIL {name}: {counted(len(extraction.unknown_resistors), 'PolyRes piece')} {verb} no rhigh "
            f"(unknown resistor), the first at {microns(extraction.unknown_resistors[0].bbox())}")
        failures += 1
    for number, resistor in enumerate(extraction.resistors):
        heads = len(extraction.heads[number])
        if heads != 2:
            say(f"FAIL {name}: the rhigh at {microns(resistor.bbox())} has {counted(heads, 'head')}, expected 2")
            failures += 1
        if extraction.resistor_kinds[number] is None:
            say(f"FAIL {name}: the rhigh at {microns(resistor.bbox())} lies partly in NWell")
            failures += 1

    if not rings and not matched and not ladders:
        say(f"{name}: no guard ring and no matched row, not judged")
        return failures

    # Judgement
    for number, row in matched:
        failures += check_ends(f"{name} row {number}", row)
    for number, row in ladders:
        failures += check_ends(f"{name} rhigh row {number}", row)
    totals = {}
    for ring_kind, kind in RING_DEVICE.items():
        channels = [number for number, device in enumerate(extraction.kinds) if device == kind]
        outside = [number for number in channels if number not in held[ring_kind]]
        totals[kind] = len(channels)
        if outside:
            verb = "lies" if len(outside) == 1 else "lie"
            say(f"FAIL {name}: {counted(len(outside), kind + ' channel')} {verb} outside a closed {ring_kind} ring")
            failures += 1
        outside = [number for number, kind in enumerate(extraction.resistor_kinds)
                   if kind == ring_kind and number not in held_resistors[ring_kind]]
        if outside:
            verb = "lies" if len(outside) == 1 else "lie"
            say(f"FAIL {name}: {counted(len(outside), RHIGH)} {verb} outside a closed {ring_kind} ring")
            failures += 1
    if not failures:
        resistors = len(extraction.resistors)
        resistor_text = f" and {counted(resistors, RHIGH)}" if resistors else ""
        rows_text = f", dummies at the device pitch beside every end device of {counted(len(matched), 'matched row')}" \
            if matched else ""
        if ladders:
            rows_text += (f", dummy segments at the segment pitch beside every end segment of "
                          f"{counted(len(ladders), 'rhigh row')}")
        say(f"PASS {name}: {counted(len(rings), 'ring')} closed and contacted on every side, "
            f"{totals[NMOS]} NMOS and {totals[PMOS]} PMOS channels{resistor_text} inside{rows_text}")
    return failures


def main(arguments=None):
    return run_cells("rings_dummies", "Checks guard rings and end dummies of matched rows in GDS cells.",
                     lambda name, path: check_cell(name, path) == 0, arguments)


if __name__ == "__main__":
    sys.exit(main())
