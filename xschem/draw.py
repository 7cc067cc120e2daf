#!/usr/bin/env python3
"""Types out a leaf schematic, xschem/CELL.sch, from the device table in xschem/cells/CELL.py.

Devices sit on a grid with a label on every pin, so the connectivity is all in the labels.
"""

import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

# pin offsets of the kit symbols, rotation 0, in netlist order
PINS = {
    "nmos": [("D", 20, -30), ("G", -20, 0), ("S", 20, 30), ("B", 20, 0)],
    "pmos": [("D", 20, 30), ("G", -20, 0), ("S", 20, -30), ("B", 20, 0)],
    "rhigh": [("P", 0, -30), ("M", 0, 30)],
    "cap": [("c0", 0, -30), ("c1", 0, 30)],
}
SYMBOLS = {
    "nmos": "sg13g2_pr/sg13_hv_nmos.sym",
    "pmos": "sg13g2_pr/sg13_hv_pmos.sym",
    "rhigh": "sg13g2_pr/rhigh.sym",
    "cap": "sg13g2_pr/cap_cmim.sym",
}
COLUMNS = 4
PITCH_X = 700
PITCH_Y = 200


def attributes(kind, name, sizes):
    if kind in ("nmos", "pmos"):
        return f"name={name} {sizes} m=1 model=sg13_hv_{kind} spiceprefix=X"
    if kind == "rhigh":
        return f"name={name} {sizes} model=rhigh body=VSS spiceprefix=X b=0 m=1"
    return f"name={name} model=cap_cmim {sizes} m=1 spiceprefix=X"


def schematic(cell, table):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{{table.TITLE}}} -400 -400 0 0 0.4 0.4 {{}}")
    lines.append(f"T {{typed out by xschem/draw.py from xschem/cells/{cell}.py}} -400 -360 0 0 0.2 0.2 {{}}")

    for index, port in enumerate(table.PORTS):
        lines.append(f"C {{devices/iopin.sym}} -400 {-300 + 40 * index} 0 0 {{name=p{index + 1} lab={port}}}")

    notes_top = -300 + 40 * len(table.PORTS) + 40
    for index, note in enumerate(table.NOTES):
        lines.append(f"T {{{note}}} -400 {notes_top + 25 * index} 0 0 0.2 0.2 {{}}")

    label = 0
    for index, (kind, name, nets, sizes, reason) in enumerate(table.DEVICES):
        if len(nets) != len(PINS[kind]):
            raise SystemExit(f"{cell}: {name} has {len(nets)} nets, a {kind} has {len(PINS[kind])} pins")
        x = 400 + (index % COLUMNS) * PITCH_X
        y = -300 + (index // COLUMNS) * PITCH_Y
        lines.append(f"C {{{SYMBOLS[kind]}}} {x} {y} 0 0 {{{attributes(kind, name, sizes)}}}")
        for (pin, dx, dy), net in zip(PINS[kind], nets):
            label += 1
            flip = 1 if dx > 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} {{name=l{label} lab={net}}}")
        if reason:
            lines.append(f"T {{{reason}}} {x + 60} {y + 40} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def load_table(cell):
    spec = importlib.util.spec_from_file_location(cell, HERE / "cells" / f"{cell}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: draw.py CELL [OUTPUT]")
    cell = argv[1]
    output = Path(argv[2]) if len(argv) > 2 else HERE / f"{cell}.sch"
    output.write_text(schematic(cell, load_table(cell)))


if __name__ == "__main__":
    main(sys.argv)
