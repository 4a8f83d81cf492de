# Applies the mutations of tests/cases/rings/mutations.toml to flat copies of built cells.

import tomllib

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
HEATRES = (52, 0)
EXTBLOCK = (111, 0)
POLYRES = (128, 0)

# Layers of an rhigh segment below Metal1, which a segment mutation deletes or moves
SEGMENT_LAYERS = (GATPOLY, CONT, NSD, PSD, SALBLOCK, HEATRES, EXTBLOCK, POLYRES)

GRID = 5
PSD_OVER_RING = 30
KEYS = {"side_deleted": {"side"}, "side_activ_deleted": {"side"}, "activ_gap": {"side", "width"},
        "finger_deleted": {"finger"}, "finger_moved": {"finger", "dx"}, "segment_deleted": {"segment"},
        "segment_moved": {"segment", "dx"}}

# A finger mutation of a cell with more than one row names the row, counted from 1 at the bottom.
OPTIONAL = {"finger_deleted": {"row"}, "finger_moved": {"row"}}


class MutationError(Exception):
    pass


def read_cases(path):
    with open(path, "rb") as handle:
        cases = tomllib.load(handle)["case"]
    for case in cases:
        expected = {"name", "cell", "mutation", "passes", "says"} | KEYS.get(case.get("mutation"), set())
        if not expected <= set(case) <= expected | OPTIONAL.get(case.get("mutation"), set()):
            raise MutationError(f"case {case.get('name')} has keys {sorted(case)}, expected {sorted(expected)}")
    return cases


def nm(microns):
    return round(microns * 1000)


def grid_floor(value):
    return value // GRID * GRID


class FlatCell:
    def __init__(self, path, name):
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.cell(name)
        if self.cell is None:
            raise MutationError(f"no cell {name} in {path}")
        self.cell.flatten(True)

    def region(self, key):
        return db.Region(self.cell.shapes(self.layout.layer(*key))).merged()

    def replace(self, key, region):
        shapes = self.cell.shapes(self.layout.layer(*key))
        shapes.clear()
        shapes.insert(region)

    def ring(self):
        """The outer box and the hole boxes of the one Activ ring, lowest hole first."""
        rings = [polygon for polygon in self.region(ACTIV).each() if polygon.holes() > 0]
        if len(rings) != 1:
            raise MutationError(f"{self.cell.name} has {len(rings)} Activ rings, expected one")
        holes = [db.Polygon(list(rings[0].each_point_hole(hole))).bbox() for hole in range(rings[0].holes())]
        return rings[0].bbox(), sorted(holes, key=lambda box: (box.bottom, box.left))

    def fingers(self, row=None):
        """Channels of the one row, or of row `row` counted from 1 at the bottom, left to right."""
        activ = self.region(ACTIV)
        rows = [polygon for polygon in activ.each() if polygon.holes() == 0
                and not db.Region(polygon).interacting(self.region(GATPOLY)).is_empty()]
        rows.sort(key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))
        if row is None:
            if len(rows) != 1:
                raise MutationError(f"{self.cell.name} has {len(rows)} rows, expected one")
            row = 1
        if not 1 <= row <= len(rows):
            raise MutationError(f"{self.cell.name} has {len(rows)} rows, no row {row}")
        channels = (self.region(GATPOLY) & db.Region(rows[row - 1])).merged()
        return sorted(channels.each(), key=lambda channel: channel.bbox().center().x)

    def segments(self):
        """The outline boxes of the rhigh segments, left to right, each over its implants and SalBlock."""
        drawn = (self.region(NSD) + self.region(EXTBLOCK) + self.region(SALBLOCK) + self.region(POLYRES)).merged()
        return sorted((polygon.bbox() for polygon in drawn.each()), key=lambda box: box.center().x)

    def write(self, path):
        self.layout.write(str(path))


def side_box(outer, holes, side):
    """A side of a ring with one hole, or the shared side between the two holes of a ring with two."""
    if side == "shared":
        if len(holes) != 2:
            raise MutationError(f"a ring with {len(holes)} holes has no shared side")
        return db.Box(holes[0].left, holes[0].top, holes[0].right, holes[1].bottom)
    if len(holes) != 1:
        raise MutationError(f"a ring with {len(holes)} holes has no plain {side} side")
    hole = holes[0]
    return {"bottom": db.Box(outer.left, outer.bottom, outer.right, hole.bottom),
            "top": db.Box(outer.left, hole.top, outer.right, outer.top),
            "left": db.Box(outer.left, hole.bottom, hole.left, hole.top),
            "right": db.Box(hole.right, hole.bottom, outer.right, hole.top)}[side]


def delete_side(flat, side, activ_only=False):
    outer, holes = flat.ring()
    box = side_box(outer, holes, side)
    if side == "shared" or activ_only:
        for key in (ACTIV, CONT):
            flat.replace(key, flat.region(key) - db.Region(box))
        return
    for key in (ACTIV, CONT, METAL1):
        flat.replace(key, flat.region(key) - db.Region(box))
    # The pSD of a substrate ring reaches past its Activ on both edges.
    if side in ("bottom", "top"):
        implant = db.Box(box.left - PSD_OVER_RING, box.bottom - PSD_OVER_RING, box.right + PSD_OVER_RING, box.top + PSD_OVER_RING)
    else:
        implant = db.Box(box.left - PSD_OVER_RING, box.bottom, box.right + PSD_OVER_RING, box.top)
    flat.replace(PSD, flat.region(PSD) - db.Region(implant))


def cut_gap(flat, side, width):
    outer, holes = flat.ring()
    box = side_box(outer, holes, side)
    if side in ("bottom", "top", "shared"):
        low = grid_floor((box.left + box.right - width) // 2)
        gap = db.Box(low, box.bottom, low + width, box.top)
    else:
        low = grid_floor((box.bottom + box.top - width) // 2)
        gap = db.Box(box.left, low, box.right, low + width)
    flat.replace(ACTIV, flat.region(ACTIV) - db.Region(gap))


def finger_gate(flat, finger, row=None):
    fingers = flat.fingers(row)
    if not 0 <= finger < len(fingers):
        raise MutationError(f"{flat.cell.name} has no finger {finger}")
    gates = flat.region(GATPOLY).interacting(db.Region(fingers[finger]))
    contacts = flat.region(CONT).inside(gates)
    return gates, contacts


def delete_finger(flat, finger, row=None):
    gates, contacts = finger_gate(flat, finger, row)
    flat.replace(GATPOLY, flat.region(GATPOLY) - gates)
    flat.replace(CONT, flat.region(CONT) - contacts)


def move_finger(flat, finger, dx, row=None):
    gates, contacts = finger_gate(flat, finger, row)
    shift = db.Trans(dx, 0)
    flat.replace(GATPOLY, (flat.region(GATPOLY) - gates) + gates.transformed(shift))
    flat.replace(CONT, (flat.region(CONT) - contacts) + contacts.transformed(shift))


def segment_box(flat, segment):
    boxes = flat.segments()
    if not 0 <= segment < len(boxes):
        raise MutationError(f"{flat.cell.name} has no segment {segment}")
    return db.Region(boxes[segment])


def delete_segment(flat, segment):
    box = segment_box(flat, segment)
    for key in SEGMENT_LAYERS:
        flat.replace(key, flat.region(key) - box)


def move_segment(flat, segment, dx):
    box = segment_box(flat, segment)
    shift = db.Trans(dx, 0)
    for key in SEGMENT_LAYERS:
        region = flat.region(key)
        flat.replace(key, (region - box) + (region & box).transformed(shift))


def mutate(case, source, target):
    """Writes the mutated flat copy of the case's cell from the GDS source to the GDS target."""
    flat = FlatCell(source, case["cell"])
    mutation = case["mutation"]
    if mutation == "side_deleted":
        delete_side(flat, case["side"])
    elif mutation == "side_activ_deleted":
        delete_side(flat, case["side"], activ_only=True)
    elif mutation == "activ_gap":
        cut_gap(flat, case["side"], nm(case["width"]))
    elif mutation == "finger_deleted":
        delete_finger(flat, case["finger"], case.get("row"))
    elif mutation == "finger_moved":
        move_finger(flat, case["finger"], nm(case["dx"]), case.get("row"))
    elif mutation == "segment_deleted":
        delete_segment(flat, case["segment"])
    elif mutation == "segment_moved":
        move_segment(flat, case["segment"], nm(case["dx"]))
    else:
        raise MutationError(f"unknown mutation {mutation}")
    flat.write(target)
