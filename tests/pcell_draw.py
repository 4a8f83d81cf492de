#!/usr/bin/env python3
"""Draws SG13_dev PCells into GDS files as inputs for the PCell comparison tests."""

import argparse
import os
import sys

import klayout.db as db

DEVICES = [
    ("hvn_w2u_l1u_ng2", "nmosHV", {"w": "2u", "l": "1u", "ng": "2"}),
    ("hvn_w40u_l1u_ng8", "nmosHV", {"w": "40u", "l": "1u", "ng": "8"}),
    ("hvp_w2u_l1u_ng2", "pmosHV", {"w": "2u", "l": "1u", "ng": "2"}),
    ("hvp_w80u_l1u_ng16", "pmosHV", {"w": "80u", "l": "1u", "ng": "16"}),
    ("cmim_5x5", "cmim", {"w": "5u", "l": "5u"}),
    ("cmim_10x10", "cmim", {"w": "10u", "l": "10u"}),
    ("rhigh_w0p5u_l0p96u_b0", "rhigh", {"w": "0.5u", "l": "0.96u", "b": "0", "ps": "0.18u"}),
    ("rhigh_w0p5u_l0p96u_b2", "rhigh", {"w": "0.5u", "l": "0.96u", "b": "2", "ps": "0.18u"}),
]

CUT_LAYERS = {(6, 0), (129, 0)}
TEXT_LAYER = (63, 0)
RESISTANCE_LABEL = "rhigh r="
METAL2 = (10, 0)
THICK_GATE_OX = (44, 0)

# Cuts go into a child cell at this offset, and the core sits in an outer cell,
# so the script must flatten and must not use the top cell.
CHILD_OFFSET = db.Vector(1000, 2000)
CORE_OFFSET = db.Vector(50000, 0)


def load_library():
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("pcell_draw: PDK_ROOT is not set")
    python_dir = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.append(python_dir)
    sys.path.append(os.path.join(python_dir, "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401

    if db.Library.library_by_name("SG13_dev") is None:
        sys.exit("pcell_draw: SG13_dev library did not register")


def draw(pcell, params):
    """Returns the flattened PCell as lists of (layer, datatype, shape)."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        sys.exit(f"pcell_draw: SG13_dev has no PCell {pcell}")

    shapes = []
    texts = []
    for layer_index in layout.layer_indexes():
        info = layout.get_info(layer_index)
        key = (info.layer, info.datatype)
        iterator = cell.begin_shapes_rec(layer_index)
        while not iterator.at_end():
            shape = iterator.shape()
            trans = iterator.trans()
            if shape.is_text():
                texts.append((key, shape.text.transformed(trans)))
            elif shape.is_box():
                shapes.append((key, shape.box.transformed(trans)))
            else:
                shapes.append((key, shape.polygon.transformed(trans)))
            iterator.next()

    if not shapes:
        sys.exit(f"pcell_draw: {pcell} {params} drew nothing")
    return shapes, texts


def write_cell(path, name, shapes, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    core = layout.create_cell(name + "_core")
    child = layout.create_cell(name + "_cut")
    top.insert(db.CellInstArray(core.cell_index(), db.Trans(CORE_OFFSET)))
    core.insert(db.CellInstArray(child.cell_index(), db.Trans(CHILD_OFFSET)))
    back = db.Trans(-CHILD_OFFSET)

    for key, shape in shapes:
        layer_index = layout.layer(*key)
        if key in CUT_LAYERS:
            child.shapes(layer_index).insert(shape.transformed(back))
        else:
            core.shapes(layer_index).insert(shape)
    for key, text in texts:
        core.shapes(layout.layer(*key)).insert(text)

    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(path, options)


def cut_moved(shapes):
    """The shapes with the first cut moved 5 nm to the right."""
    moved = list(shapes)
    for index, (key, shape) in enumerate(moved):
        if key in CUT_LAYERS:
            moved[index] = (key, shape.moved(5, 0))
            break
    return moved


def mutations(shapes, texts):
    """Yields (suffix, shapes, texts) for the mutated copies of one device."""
    yield "cut_moved", cut_moved(shapes), texts

    yield "no_tgo", [item for item in shapes if item[0] != THICK_GATE_OX], texts

    yield "extra_m2", shapes + [(METAL2, db.Box(0, 0, 500, 500))], texts

    shifted = list(texts)
    for index, (key, text) in enumerate(shifted):
        if key == TEXT_LAYER:
            shifted[index] = (key, text.moved(db.Vector(5, 0)))
            break
    yield "text_moved", shapes, shifted

    turned = list(texts)
    for index, (key, text) in enumerate(turned):
        if key == TEXT_LAYER:
            upright = db.Text(text.string, db.Trans(db.Vector(text.x, text.y)))
            upright.size = text.size
            upright.halign = text.halign
            upright.valign = text.valign
            turned[index] = (key, upright)
            break
    yield "text_turned", shapes, turned


def resistor_mutations(shapes, texts):
    """Yields (suffix, shapes, texts) for the mutated copies of one rhigh."""
    yield "cut_moved", cut_moved(shapes), texts

    relabelled = list(texts)
    for index, (key, text) in enumerate(relabelled):
        if key == TEXT_LAYER and text.string.startswith(RESISTANCE_LABEL):
            changed = db.Text(text)
            changed.string = RESISTANCE_LABEL + "1000.000"
            relabelled[index] = (key, changed)
            break
    yield "label_changed", shapes, relabelled


def reference_lines(name, pcell, params, shapes, texts):
    setting = ",".join(f"{key}={value}" for key, value in params.items())
    lines = [f"# {name}: SG13_dev {pcell} {setting}, flattened, coordinates in nm"]
    rows = []
    for (layer, datatype), shape in shapes:
        if isinstance(shape, db.Box):
            corners = (shape.left, shape.bottom, shape.right, shape.top)
            rows.append((layer, datatype, 0, corners, f"box {layer}/{datatype} " + " ".join(map(str, corners))))
        else:
            points = tuple(value for point in shape.each_point_hull() for value in (point.x, point.y))
            rows.append((layer, datatype, 1, points, f"polygon {layer}/{datatype} " + " ".join(map(str, points))))
    for (layer, datatype), text in texts:
        rotation = str(text.trans).split()[0]
        rows.append((layer, datatype, 2, (text.x, text.y, text.string), f"text {layer}/{datatype} \"{text.string}\" {text.x} {text.y} "
                                         f"{rotation} size {text.size} {text.halign} {text.valign}"))
    rows.sort(key=lambda row: row[:4])
    lines += [row[4] for row in rows]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Draw SG13_dev PCells into GDS test inputs.")
    parser.add_argument("outdir", help="folder for the GDS files")
    parser.add_argument("--ref", help="folder for the flattened box and text lists")
    parser.add_argument("--mutate", nargs="*", default=["hvn_w2u_l1u_ng2", "rhigh_w0p5u_l0p96u_b2"],
                        help="devices to write mutated copies of")
    args = parser.parse_args()

    load_library()
    os.makedirs(args.outdir, exist_ok=True)
    if args.ref:
        os.makedirs(args.ref, exist_ok=True)

    for name, pcell, params in DEVICES:
        shapes, texts = draw(pcell, params)
        write_cell(os.path.join(args.outdir, name + ".gds"), name, shapes, texts)
        if name in args.mutate:
            mutate = resistor_mutations if pcell == "rhigh" else mutations
            for suffix, changed_shapes, changed_texts in mutate(shapes, texts):
                if changed_shapes == shapes and changed_texts == texts:
                    sys.exit(f"pcell_draw: mutation {suffix} leaves {name} unchanged")
                write_cell(os.path.join(args.outdir, f"{name}_{suffix}.gds"), name, changed_shapes, changed_texts)
        if args.ref:
            with open(os.path.join(args.ref, name + ".txt"), "w") as handle:
                handle.write(reference_lines(name, pcell, params, shapes, texts))


if __name__ == "__main__":
    main()
