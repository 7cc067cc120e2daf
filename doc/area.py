#!/usr/bin/env python3
"""Device area of each leaf cell from its netlist in build/netlist/: gate W x L, MIM plate w x l and
rhigh body w x l. It is a lower bound for the drawn area, which adds diffusion, contacts, spacing and rings."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["bias", "error_amp", "gain_stage", "transconductor", "divider", "pass_unit", "baseline_amp"]
SIZE = re.compile(r"\b([wl])=([0-9.eE+-]+)(u?)")


def microns(text, unit):
    value = float(text)
    return value if unit == "u" else value * 1e6


def device_area(line):
    fields = dict((key, microns(value, unit)) for key, value, unit in SIZE.findall(line))
    if not {"w", "l"} <= fields.keys():
        raise SystemExit(f"no w and l in: {line.strip()}")
    return fields["w"] * fields["l"]


def cell_area(cell):
    kinds = {"mos": 0.0, "cap_cmim": 0.0, "rhigh": 0.0}
    for line in (ROOT / "build" / "netlist" / f"{cell}.spice").read_text().splitlines():
        if not line.startswith("X"):
            continue
        kind = "cap_cmim" if " cap_cmim " in line else "rhigh" if " rhigh " in line else "mos"
        kinds[kind] += device_area(line)
    return kinds


def main():
    print(f"{'cell':16s} {'MOS gate':>10s} {'cap_cmim':>10s} {'rhigh':>10s}   um2")
    for cell in CELLS:
        area = cell_area(cell)
        print(f"{cell:16s} {area['mos']:10.0f} {area['cap_cmim']:10.0f} {area['rhigh']:10.0f}")


if __name__ == "__main__":
    main()
