# Opens GDS files for the own checks, so that each refuses a bad file the same way.

import os

import klayout.db as db

GDS_MAGIC = b"\x00\x06\x00\x02"


class GdsError(Exception):
    pass


def read_gds(path, dbu=None):
    """Reads a GDS file, refusing a missing, foreign or garbled one and, when dbu is given, another database unit (um)."""
    path = str(path)
    if not os.path.isfile(path):
        raise GdsError(f"GDS {path} not found")
    try:
        with open(path, "rb") as handle:
            magic = handle.read(4)
    except OSError as error:
        raise GdsError(f"GDS {path} cannot be read: {error}")
    if magic != GDS_MAGIC:
        raise GdsError(f"GDS {path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except (RuntimeError, OSError) as error:
        raise GdsError(f"GDS {path} cannot be read: {' '.join(str(error).split())}")
    if dbu is not None and abs(layout.dbu - dbu) > 1e-9:
        raise GdsError(f"GDS {path} has a database unit of {layout.dbu:g} um, expected {dbu:g}")
    return layout


def named_cell(layout, name, path):
    cell = layout.cell(name)
    if cell is None:
        raise GdsError(f"no cell {name} in {path}")
    return cell
