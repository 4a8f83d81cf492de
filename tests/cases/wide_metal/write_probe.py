#!/usr/bin/env python3
"""Writes a scratch signoff project of the probe cases and two controls, to run the kit's DRC on them."""

import argparse
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parents[1]))

from layout_case import write_case  # noqa: E402
from make_cases import ACTIV, METAL1, NAMES, box, case_text, probe  # noqa: E402

PSD = "14/0"

# Controls that the kit's DRC must flag, so that a clean probe means the deck missed it
CONTROLS = {
    "control_m1b_175": ("Metal1 lines 1 um wide, 0.175 um apart over 5 um, against M1.b (0.18 um).",
                        probe(METAL1, 1000, 175, 5000)),
    "control_lub_40": ("An N+ island 1 um square 40 um right of a p+ tie, against LU.b (20 um).",
                       [box(ACTIV, 0, 0, 1000, 1000), box(PSD, -180, -180, 1180, 1180),
                        box(ACTIV, 41000, 0, 42000, 1000)]),
}

CONTROL_HEADER = f"# Written by {Path(__file__).name}"

PORTS = {name: "A B" for name in NAMES if name.startswith("probe_")}
PORTS["control_m1b_175"] = "A B"


def config_text(cells):
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', "", "[library]", "cells = ["]
    lines += [f'    "{cell}",' for cell in cells]
    lines += ["]", 'layout = "gds/{cell}.gds"', 'schematic = "spice/{cell}.spice"']
    for cell in cells:
        lines += ["", "[[cell]]", f'name = "{cell}"']
        if cell in PORTS:
            lines.append(f'ports = "{PORTS[cell]}"')
    return "\n".join(lines) + "\n"


def schematic_text(cell):
    # The lines are bare wires, so each schematic holds its ports and no device.
    return f"* {cell}\n.subckt {cell} {PORTS.get(cell, '')}\n.ends\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("project", type=Path, help="folder of the scratch project, made if missing")
    project = parser.parse_args(arguments).project
    cases, gds, spice = project / "cases", project / "gds", project / "spice"
    for folder in [cases, gds, spice, project / "signoff"]:
        folder.mkdir(parents=True, exist_ok=True)

    cells = []
    for name in [name for name in NAMES if name.startswith("probe_")] + list(CONTROLS):
        text = case_text(name) if name in NAMES else case_text(name, CONTROLS, CONTROL_HEADER)
        (cases / f"{name}.txt").write_text(text)
        cells += write_case(cases / f"{name}.txt", gds)

    for cell in cells:
        (spice / f"{cell}.spice").write_text(schematic_text(cell))
    (project / "signoff" / "probe.toml").write_text(config_text(cells))
    print(f"wrote {len(cells)} cells and signoff/probe.toml in {project}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
