"""Adds the nSD and EXTBlock layers that Magic leaves out of an rhigh resistor's GDS, in place."""

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rules import RuleError, default_layer_map, layer_map, read_top, region  # noqa: E402

POLY = "GatPoly.drawing"
POLY_RESISTOR = "PolyRes.drawing"
PSD = "pSD.drawing"
NSD = "nSD.drawing"
EXTBLOCK = "EXTBlock.drawing"

# Magic's own output rules for both layers: the resistor and the poly joined to it, grown
# by 0.18 um, with gaps under 0.31 um closed in EXTBlock
GROW = 0.18
CLOSE = 0.155


def patch(path, layers):
    layout, cell = read_top(path)
    for name in (POLY, POLY_RESISTOR, PSD, NSD, EXTBLOCK):
        if name not in layers:
            raise RuleError(f"layer map lacks {name}")
    resistors = region(layout, cell, layers, POLY_RESISTOR)
    if resistors.is_empty():
        print(f"{path}: no rhigh, unchanged")
        return 0
    bodies = (region(layout, cell, layers, POLY).interacting(resistors) + resistors).merged()
    grow = round(GROW / layout.dbu)
    close = round(CLOSE / layout.dbu)
    implant = bodies.sized(grow)
    psd = region(layout, cell, layers, PSD)
    if not (implant - psd).is_empty():
        raise RuleError(f"{path}: an rhigh lies partly outside pSD, so it is not an rhigh from the kit's generator")
    block = implant.sized(close).sized(-close)
    for name, added in ((NSD, implant), (EXTBLOCK, block)):
        layer, datatype = layers[name]
        cell.shapes(layout.layer(layer, datatype)).insert(added)
    layout.write(path)
    print(f"{path}: nSD and EXTBlock over {resistors.count()} rhigh bodies")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--layer-map", default=None, help="KLayout .lyp (default: the kit's, under $PDK_ROOT)")
    arguments = parser.parse_args(argv)
    try:
        return patch(arguments.gds, layer_map(arguments.layer_map or default_layer_map()))
    except RuleError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
