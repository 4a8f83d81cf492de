#!/usr/bin/env python3
# Checks that each matched group of devices in a GDS cell shares one centroid.

import argparse
import math
import sys
import tomllib
import traceback
from decimal import ROUND_HALF_UP, Decimal
from fractions import Fraction
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
try:
    import klayout.db as db
    from layout_check import CheckError, counted, flat_region, guarded, inner_point, read_cell, say
    from signoff_cells import ConfigError, read_cells
except ImportError as error:
    print(f"FAIL the check cannot import its modules ({error}); it needs klayout.db, scripts/gds_file.py and scripts/signoff_cells.py")
    print("centroid: FAIL")
    sys.exit(1)

DBU = 0.001
GRID = 5

ACTIV = (1, 0)
GATPOLY = (5, 0)
MIM = (36, 0)
VMIM = (129, 0)

# Conductors above GatPoly and the diffusion, each joined to the next
METALS = [("Cont", (6, 0)), ("Metal1", (8, 0)), ("Via1", (19, 0)), ("Metal2", (10, 0)), ("Via2", (29, 0)),
          ("Metal3", (30, 0)), ("Via3", (49, 0)), ("Metal4", (50, 0)), ("Via4", (66, 0)), ("Metal5", (67, 0)),
          ("TopVia1", (125, 0)), ("TopMetal1", (126, 0)), ("TopVia2", (133, 0)), ("TopMetal2", (134, 0))]
LABELS = [("Metal1", (8, 25)), ("Metal2", (10, 25)), ("Metal3", (30, 25)), ("Metal4", (50, 25)),
          ("Metal5", (67, 25)), ("TopMetal1", (126, 25)), ("TopMetal2", (134, 25))]

# Kinds of device
GATE = "gate"
PLATE = "plate"
STACK = "stack"
KINDS = (GATE, PLATE, STACK)
UNITS = {GATE: "channel", PLATE: "unit", STACK: "channel"}

# Gate nets are labelled on Metal1 to Metal4 in our cells, and plates and stacks may be
# labelled up to TopMetal2.
LABEL_TOP = {GATE: "Metal4", PLATE: "TopMetal2", STACK: "TopMetal2"}

GROUP_KEYS = {"cell", "devices", "bound_nm", "reason", "by", "gate", "through"}
REQUIRED_KEYS = ("cell", "devices", "bound_nm")
STACK_KEYS = ("gate", "through")


def square_microns(area):
    value = (Decimal(area.numerator) / Decimal(area.denominator) * Decimal(str(DBU)) ** 2)
    text = format(value.quantize(Decimal("0.001"), rounding=ROUND_HALF_UP), "f")
    return text.rstrip("0").rstrip(".") if "." in text else text


def nm_text(value):
    """A length in nm to two decimals, halves rounded away from zero."""
    rounded = math.floor(abs(value) * 100 + Fraction(1, 2))
    sign = "-" if value < 0 and rounded else ""
    return f"{sign}{rounded // 100}.{rounded % 100:02d}"


def place(point):
    return f"({point.x}, {point.y}) nm"


# Groups file

class Group:
    def __init__(self, cell, devices, bound, by=GATE, gate=None, through=None):
        self.cell = cell
        self.devices = devices
        self.bound = bound
        self.by = by
        self.gate = gate
        self.through = through

    def title(self):
        return f"{self.cell} group {' '.join(self.devices)}"


def group_problems(entry):
    """Gives what is wrong with one [[group]] table."""
    problems = [f"unknown key {key}" for key in sorted(set(entry) - GROUP_KEYS)]
    problems += [f"has no {key}" for key in REQUIRED_KEYS if key not in entry]

    cell = entry.get("cell")
    if "cell" in entry and (not isinstance(cell, str) or not cell.strip()):
        problems.append("cell must be a cell name")

    devices = entry.get("devices")
    if "devices" in entry:
        if not isinstance(devices, list) or not all(isinstance(name, str) and name.strip() for name in devices):
            problems.append("devices must be a list of label texts")
        elif len(devices) < 2:
            problems.append(f"holds {counted(len(devices), 'device')}, a group needs at least two")
        else:
            repeated = sorted({name for name in devices if devices.count(name) > 1})
            if repeated:
                problems.append(f"names {', '.join(repeated)} more than once")

    bound = entry.get("bound_nm")
    reason = entry.get("reason")
    if "reason" in entry and (not isinstance(reason, str) or not reason.strip()):
        problems.append("reason must be a sentence")
    if "bound_nm" in entry:
        if not isinstance(bound, int) or isinstance(bound, bool):
            problems.append(f"bound_nm of {bound!r} is not a whole number of nm")
        elif bound < 0:
            problems.append(f"bound_nm of {bound} is negative")
        elif bound % GRID:
            problems.append(f"bound_nm of {bound} is off the {GRID} nm grid")
        elif bound and "reason" not in entry:
            problems.append(f"bound_nm of {bound} is not 0 and has no reason")

    by = entry.get("by", GATE)
    if by not in KINDS:
        problems.append(f"by of {by!r} is not {', '.join(KINDS[:-1])} or {KINDS[-1]}")
    elif by == STACK:
        problems += [f"has no {key}, which a stack group needs" for key in STACK_KEYS if key not in entry]
    else:
        problems += [f"has {key}, which only a stack group takes" for key in STACK_KEYS if key in entry]
    for key in STACK_KEYS:
        value = entry.get(key)
        if key in entry and (not isinstance(value, str) or not value.strip()):
            problems.append(f"{key} must be a label text")
    if by == STACK and "gate" in entry and entry.get("gate") == entry.get("through"):
        problems.append(f"gate and through are both {entry['gate']}")
    return problems


def read_groups(path, cells=None, config=None):
    """Gives the groups of the file and the lines that refuse it, which are empty when it is sound.

    With cells given, every group must name one of them, and config is named in that line.
    """
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except OSError as error:
        return [], [f"cannot read {path}: {error.strerror}"]
    except tomllib.TOMLDecodeError as error:
        return [], [f"cannot parse {path}: {error}"]

    refusals = [f"{path}: unknown key {key}" for key in sorted(set(table) - {"group"})]
    entries = table.get("group")
    if not isinstance(entries, list) or not entries or not all(isinstance(entry, dict) for entry in entries):
        return [], refusals + [f"{path} holds no [[group]] table"]

    groups = []
    seen = {}
    for number, entry in enumerate(entries, start=1):
        cell = entry.get("cell")
        where = f"{path} group {number}" + (f" ({cell})" if isinstance(cell, str) and cell.strip() else "")
        problems = group_problems(entry)
        if not problems and cells is not None and cell not in cells:
            problems.append(f"cell {cell} is not a cell of {config}")
        if not problems:
            key = (cell, frozenset(entry["devices"]))
            if key in seen:
                problems.append(f"repeats group {seen[key]}")
            seen.setdefault(key, number)
        refusals += [f"{where}: {problem}" for problem in problems]
        if not problems:
            groups.append(Group(cell, list(entry["devices"]), entry["bound_nm"], entry.get("by", GATE),
                                entry.get("gate"), entry.get("through")))
    return groups, refusals


class Nets:
    """The flattened conductors of one cell from the diffusion to TopMetal2, their nets and labels."""

    def __init__(self, layout, cell):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        # The netlist's own layers are cut into pieces of limited area, so the geometry is read
        # into plain flat regions and registered, as the ring check does.
        def polygons(key):
            return flat_region(layout, cell, key)

        gatpoly = polygons(GATPOLY)
        activ = polygons(ACTIV)
        self.layers = {"GatPoly": gatpoly, "Diffusion": activ - gatpoly}
        self.layers.update((name, polygons(key)) for name, key in METALS)
        self.layers["MIM"] = polygons(MIM)
        self.layers["Vmim"] = polygons(VMIM)
        for name, region in self.layers.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
        names = [name for name, _ in METALS]
        joins = [("GatPoly", "Cont"), ("Diffusion", "Cont")] + list(zip(names, names[1:]))

        # The MIM is the top plate and is joined to TopMetal1 through Vmim only. The Metal5
        # under it is the bottom plate across the dielectric, so the two are never joined.
        joins += [("MIM", "Vmim"), ("Vmim", "TopMetal1")]
        for lower, upper in joins:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()
        errors = [entry.message for entry in self.l2n.each_log_entry() if entry.severity == db.Severity.Error]
        if errors:
            raise CheckError(f"net extraction failed: {errors[0]}")

        # Gate channels and the nets of their gate poly
        self.channels = list((gatpoly & activ).merged().each())
        self.channel_nets = [self.net(gatpoly, channel) for channel in self.channels]
        self.diffusions = {}
        self.units = None
        self.unit_nets = None

        # Labels are read flat and each is put on the metal polygon under it.
        self.labels = []
        for metal, key in LABELS:
            index = layout.find_layer(*key)
            if index is None:
                continue
            region = self.layers[metal]
            for text in db.Texts(cell.begin_shapes_rec(index)).each():
                under = region.interacting(db.Texts([text]))
                nets = {self.net(region, polygon) for polygon in under.each()}
                self.labels.append((text.string, metal, text.position(), nets))

    def net(self, region, polygon):
        net = self.l2n.probe_net(region, inner_point(polygon))
        if net is None:
            raise CheckError(f"no net found on the polygon at {place(polygon.bbox().center())}")
        return net.cluster_id

    def diffusion_nets(self, number):
        """The nets of the source and drain diffusion beside one channel."""
        if number not in self.diffusions:
            diffusion = self.layers["Diffusion"]
            beside = diffusion.interacting(db.Region(self.channels[number]))
            self.diffusions[number] = {self.net(diffusion, polygon) for polygon in beside.each()}
        return self.diffusions[number]

    def plates(self):
        """Gives the MIM units and the nets of the two plates of each."""
        if self.units is None:
            mim = self.layers["MIM"]
            metal5 = self.layers["Metal5"]
            self.units = list(mim.each())
            self.unit_nets = []
            for unit in self.units:
                bottom = metal5.overlapping(db.Region(unit))
                self.unit_nets.append({self.net(mim, unit)} | {self.net(metal5, plate) for plate in bottom.each()})
        return self.units, self.unit_nets


def label_net(name, labels, texts_on_net, metals, faults):
    """Gives the net that the labels of name lie on, or None, and adds what is wrong to faults."""
    found_labels = [label for label in labels if label[0] == name]
    if not found_labels:
        faults.append(f"no label {name} on {metals}")
        return None
    found = set()
    for _, metal, position, label_nets in found_labels:
        if not label_nets:
            faults.append(f"label {name} at {place(position)} lies on no {metal}, so it names no net")
        found |= label_nets
    if len(found) > 1:
        faults.append(f"labels {name} lie on {len(found)} nets that are not joined")
        return None
    if not found:
        return None
    net = found.pop()
    others = sorted(texts_on_net[net] - {name})
    if others:
        faults.append(f"the net of {name} also carries the {'label' if len(others) == 1 else 'labels'} "
                      f"{', '.join(others)}")
    return net


def stack_links(nets, gate_net, through_net, gate, through, faults):
    """Gives {net: mirror channels} for the nets that a cascode joins to a mirror channel, or None on a fault.

    A mirror channel is gated by the net of gate and a cascode channel by the net of through.
    A cascode that shares one diffusion net with a mirror channel links that channel to the
    net of its other diffusion.
    """
    mirrors = [number for number, net in enumerate(nets.channel_nets) if net == gate_net]
    cascodes = [number for number, net in enumerate(nets.channel_nets) if net == through_net]
    for name, channels in ((gate, mirrors), (through, cascodes)):
        if not channels:
            faults.append(f"the net of {name} gates no channel")
    if not mirrors or not cascodes:
        return None

    links = {}
    for cascode in cascodes:
        ends = nets.diffusion_nets(cascode)
        for mirror in mirrors:
            for shared in ends & nets.diffusion_nets(mirror):
                for other in ends - {shared}:
                    links.setdefault(other, set()).add(mirror)
    if not links:
        faults.append(f"no channel gated by {through} shares a diffusion net with a channel gated by {gate}")
        return None
    return links


def find_devices(nets, names, by=GATE, gate=None, through=None):
    """Gives the area polygons of each named device and the faults found on the way.

    A gate device is every channel gated by the net of its label, and a plate device every MIM
    unit with a plate on that net. A stack device is every channel gated by the net of gate
    that a channel gated by the net of through joins to the net of its label.
    """
    faults = []
    top = LABEL_TOP[by]
    metals = [metal for metal, _ in LABELS]
    metals = metals[:metals.index(top) + 1]
    labels = [label for label in nets.labels if label[1] in metals]
    texts_on_net = {}
    for text, _, _, label_nets in labels:
        for net in label_nets:
            texts_on_net.setdefault(net, set()).add(text)

    resolved = {}

    def resolve(name):
        if name not in resolved:
            resolved[name] = label_net(name, labels, texts_on_net, f"Metal1 to {top}", faults)
        return resolved[name]

    shapes = nets.channels
    links = None
    if by == STACK:
        gate_net = resolve(gate)
        through_net = resolve(through)
        if gate_net is not None and through_net is not None:
            links = stack_links(nets, gate_net, through_net, gate, through, faults)
    elif by == PLATE:
        shapes, unit_nets = nets.plates()

    devices = {}
    for name in names:
        net = resolve(name)
        if net is None:
            continue
        if by == GATE:
            members = [number for number, channel_net in enumerate(nets.channel_nets) if channel_net == net]
            if not members:
                faults.append(f"the net of {name} reaches no channel")
        elif by == PLATE:
            members = [number for number, plate_nets in enumerate(unit_nets) if net in plate_nets]
            if not members:
                faults.append(f"the net of {name} reaches no MIM")
        else:
            if links is None:
                continue
            members = sorted(links.get(net, ()))
            if not members:
                faults.append(f"no channel gated by {through} joins the net of {name} to a channel gated by {gate}")
        if members:
            devices[name] = members

    owners = {}
    for name, members in devices.items():
        for number in members:
            owners.setdefault(number, []).append(name)
    shared = sorted(number for number, names_found in owners.items() if len(names_found) > 1)
    if shared:
        first = shapes[shared[0]]
        faults.append(f"{counted(len(shared), UNITS[by])} found for {' and '.join(owners[shared[0]])}, "
                      f"the first at {place(first.bbox().center())}")
    polygons = {name: [shapes[number] for number in members] for name, members in devices.items()}
    return polygons, faults


# Centroids

def contour_moments(points):
    """Gives twice the area and six times the first moments of a closed contour, made positive."""
    area = x_moment = y_moment = 0
    for first, second in zip(points, points[1:] + points[:1]):
        cross = first.x * second.y - second.x * first.y
        area += cross
        x_moment += (first.x + second.x) * cross
        y_moment += (first.y + second.y) * cross
    if area < 0:
        return -area, -x_moment, -y_moment
    return area, x_moment, y_moment


def moments(polygon):
    area, x_moment, y_moment = contour_moments(list(polygon.each_point_hull()))
    for hole in range(polygon.holes()):
        hole_area, hole_x, hole_y = contour_moments(list(polygon.each_point_hole(hole)))
        area -= hole_area
        x_moment -= hole_x
        y_moment -= hole_y
    return area, x_moment, y_moment


def centroid(polygons):
    """Gives the area-weighted centroid (x, y) and the area of the polygons, exactly, in dbu."""
    area = x_moment = y_moment = 0
    for polygon in polygons:
        part = moments(polygon)
        area += part[0]
        x_moment += part[1]
        y_moment += part[2]
    return Fraction(x_moment, 3 * area), Fraction(y_moment, 3 * area), Fraction(area, 2)


def spread(values):
    return max(values) - min(values)


def offset_text(value, axis):
    text = f"{nm_text(value)} nm in {axis}"
    # Two decimals can hide a small excess over the bound, so a rounded offset is given exactly too.
    if value != Fraction(nm_text(value)):
        text += f" (exactly {value} nm)"
    return text


# Groups

def check_group(group, nets):
    """Prints the lines of one group and gives True when it passes."""
    title = group.title()
    devices, faults = find_devices(nets, group.devices, group.by, group.gate, group.through)
    for fault in faults:
        say(f"FAIL {title}: {fault}")
    if faults:
        return False

    centres = {}
    parts = []
    for name in group.devices:
        x, y, area = centroid(devices[name])
        centres[name] = (x, y)
        parts.append(f"{name} at ({nm_text(x)}, {nm_text(y)}) nm, {counted(len(devices[name]), UNITS[group.by])}, "
                     f"{square_microns(area)} um2")
    say(f"{title}: {'; '.join(parts)}")

    x_offset = spread([x for x, _ in centres.values()])
    y_offset = spread([y for _, y in centres.values()])
    exceeded = [axis for axis, offset in (("x", x_offset), ("y", y_offset)) if offset > group.bound]
    result = f"offset {offset_text(x_offset, 'x')} and {offset_text(y_offset, 'y')}, bound {group.bound} nm"
    if exceeded:
        say(f"FAIL {title}: {result}, exceeded in {' and '.join(exceeded)}")
        return False
    say(f"PASS {title}: {result}")
    return True


def check_groups(groups, template):
    """Checks every group in file order, reading each cell once, and gives the failure count."""
    cells = {}
    failed = 0
    for group in groups:
        if group.cell not in cells:
            try:
                cells[group.cell] = Nets(*read_cell(template.replace("{cell}", group.cell), group.cell))
            except CheckError as error:
                cells[group.cell] = str(error)
            except Exception as error:
                traceback.print_exc(file=sys.stdout)
                cells[group.cell] = f"exception {type(error).__name__}: {error}"
        nets = cells[group.cell]
        if isinstance(nets, str):
            say(f"FAIL {group.title()}: {nets}")
            failed += 1
            continue
        if not guarded(group.title(), lambda: check_group(group, nets)):
            failed += 1
    return failed


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Checks that matched groups of devices in GDS cells share a centroid.")
    parser.add_argument("--layout", help="GDS path of each cell, with {cell} standing for its name")
    parser.add_argument("--config", type=Path, help="sign-off TOML whose [library] gives cells and layout")
    parser.add_argument("--groups", type=Path, required=True, help="TOML file of [[group]] tables")
    options = parser.parse_args(arguments)
    if (options.layout is None) == (options.config is None):
        parser.error("give either --layout or --config")

    cells = None
    if options.config is not None:
        try:
            template, cells = read_cells(options.config)
        except ConfigError as error:
            say(f"FAIL {error}")
            say("centroid: FAIL")
            return 1
    else:
        template = options.layout

    groups, refusals = read_groups(options.groups, cells, options.config)
    for refusal in refusals:
        say(f"FAIL {refusal}")
    if refusals:
        say("centroid: FAIL")
        return 1

    failed = check_groups(groups, template)
    if cells is not None:
        grouped = {group.cell for group in groups}
        for name in cells:
            if name not in grouped:
                say(f"{name}: no group, not judged")

    if failed:
        say("centroid: FAIL")
        return 1
    say("centroid: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
