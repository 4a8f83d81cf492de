# Reads the text layouts of tests/cases and writes them to GDS with klayout.db.

from pathlib import Path

DBU = 0.001


class CaseError(Exception):
    pass


def layer_pair(text, where):
    layer, separator, datatype = text.partition("/")
    if not separator or not layer.isdigit() or not datatype.isdigit():
        raise CaseError(f"{where}: bad layer {text!r} (expected LAYER/DATATYPE)")
    return int(layer), int(datatype)


def numbers(fields, where):
    try:
        return [int(field) for field in fields]
    except ValueError:
        raise CaseError(f"{where}: coordinates must be whole nm")


def read_case(path):
    """Gives {cell: [item, ...]} in file order, each item a tuple starting with box, text or place.

    Every line after "cell NAME" belongs to that cell:
      box LAYER/DATATYPE x0 y0 x1 y1     a rectangle, in nm
      text LAYER/DATATYPE x y STRING     a label
      place CELL dx dy                   an instance of a cell defined earlier in the file
    Blank lines and lines starting with # are skipped.
    """
    cells = {}
    current = None
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        where = f"{path}:{number}"
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        keyword = fields[0]
        if keyword == "cell":
            if len(fields) != 2 or fields[1] in cells:
                raise CaseError(f"{where}: expected 'cell NAME' with a new name")
            current = fields[1]
            cells[current] = []
            continue
        if current is None:
            raise CaseError(f"{where}: {keyword} before the first cell line")
        if keyword == "box" and len(fields) == 6:
            x0, y0, x1, y1 = numbers(fields[2:], where)
            if x0 >= x1 or y0 >= y1:
                raise CaseError(f"{where}: empty box")
            cells[current].append(("box", layer_pair(fields[1], where), x0, y0, x1, y1))
        elif keyword == "text" and len(fields) == 5:
            x, y = numbers(fields[2:4], where)
            cells[current].append(("text", layer_pair(fields[1], where), x, y, fields[4]))
        elif keyword == "place" and len(fields) == 4:
            if fields[1] not in cells or fields[1] == current:
                raise CaseError(f"{where}: cell {fields[1]} is not defined above")
            dx, dy = numbers(fields[2:], where)
            cells[current].append(("place", fields[1], dx, dy))
        else:
            raise CaseError(f"{where}: cannot read {line.strip()!r}")
    if not cells:
        raise CaseError(f"{path}: no cell")
    return cells


def write_case(path, folder):
    """Writes folder/NAME.gds for every cell of the case that no other cell places, and gives those names."""
    import klayout.db as db

    cells = read_case(path)
    layout = db.Layout()
    layout.dbu = DBU
    made = {name: layout.create_cell(name) for name in cells}
    placed = set()
    for name, items in cells.items():
        cell = made[name]
        for item in items:
            if item[0] == "box":
                _, (layer, datatype), x0, y0, x1, y1 = item
                cell.shapes(layout.layer(layer, datatype)).insert(db.Box(x0, y0, x1, y1))
            elif item[0] == "text":
                _, (layer, datatype), x, y, string = item
                cell.shapes(layout.layer(layer, datatype)).insert(db.Text(string, db.Trans(x, y)))
            else:
                _, child, dx, dy = item
                cell.insert(db.CellInstArray(made[child].cell_index(), db.Trans(dx, dy)))
                placed.add(child)

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    tops = [name for name in cells if name not in placed]
    for name in tops:
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.select_cell(made[name].cell_index())
        layout.write(str(folder / f"{name}.gds"), options)
    return tops


class CaseDrawing:
    """Collects the lines of a text layout, for the generators of tests/cases."""

    def __init__(self):
        self.lines = []

    def comment(self, text):
        self.lines.append(f"# {text}")

    def box(self, layer, x0, y0, x1, y1):
        self.lines.append(f"box {layer} {x0} {y0} {x1} {y1}")

    def text(self, layer, x, y, string):
        self.lines.append(f"text {layer} {x} {y} {string}")
