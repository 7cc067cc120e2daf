#!/usr/bin/env python3
"""Types out netlist/pass_array.spice: the pass device as repeated pass_unit instances."""
import sys

UNITS = 16


def main(path):
    lines = [
        "* pass_array: written by netlist/make_pass_array.py, do not edit",
        ".subckt pass_array VIN PG VOUT",
    ]
    lines += [f"xunit{i} VIN PG VOUT pass_unit" for i in range(UNITS)]
    lines += [".ends pass_array", ""]
    with open(path, "w") as out:
        out.write("\n".join(lines))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "netlist/pass_array.spice")
