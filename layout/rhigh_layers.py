"""Adds the nSD and EXTBlock layers that Magic leaves out of every rhigh cell it writes."""

import sys

import klayout.db as db

POLY_RESISTOR = (128, 0)
PSD = (14, 0)
ADDED = [(7, 0), (111, 0)]


def main(argv):
    if len(argv) != 2:
        print("usage: rhigh_layers.py GDS", file=sys.stderr)
        return 2
    path = argv[1]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        print(f"error: {path}: cannot be read: {error}", file=sys.stderr)
        return 2
    resistor = layout.find_layer(*POLY_RESISTOR)
    psd = layout.find_layer(*PSD)
    count = 0
    if resistor is not None:
        targets = [layout.layer(*pair) for pair in ADDED]
        for cell in layout.each_cell():
            if cell.shapes(resistor).is_empty():
                continue
            # Magic's pSD over an rhigh is its poly grown by 0.18 um, which is the extent
            # that both missing layers take in the kit's own cells
            if psd is None or cell.shapes(psd).is_empty():
                print(f"error: {path}: rhigh cell {cell.name} has no pSD to copy", file=sys.stderr)
                return 1
            for target in targets:
                cell.shapes(target).insert(cell.shapes(psd))
            count += 1
    if count:
        layout.write(path)
    print(f"{path}: nSD and EXTBlock added to {count} rhigh cells")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
