#!/usr/bin/env python3
"""Wiring of the drawn array against its cells' own extraction

Reads Magic's capacitance-only extractions of the array, the bitcell and the
replica cell (signoff extract signoff/array.toml array bitcell replica_cell)
and writes cells/array_wiring.json, which cells/gen_array.py reads: the
wiring capacitance of every port line of the drawn array, the couplings
between its bitlines and replica lines, and the same figures of each cell
extracted alone. Junction and gate capacitance lie in the devices, which
both netlists share, so only wiring is compared. Figures in fF.
"""
import argparse
import collections
import json
import re
import sys

ROWS = 16
COLUMNS = 16
LINE = re.compile(r"(rbl|rblb|(bl|blb)\d+)$")


def capacitors(path):
    """Return the summed capacitance of each net pair of a netlist, in fF."""
    pairs = collections.Counter()
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) < 4 or fields[0][:1] not in "Cc":
                continue
            pairs[tuple(sorted(fields[1:3]))] += float(fields[3]) * 1e15
    if not pairs:
        raise SystemExit(f"array_coupling: no capacitors in {path}")
    return pairs


def line_total(pairs, net):
    """Return all wiring capacitance on one net."""
    return sum(value for pair, value in pairs.items() if net in pair)


def figures(array, bitcell, replica):
    """Return the figures that gen_array needs, rounded to 0.01 fF."""
    nets = [f"wl{row}" for row in range(ROWS)]
    nets += [f"{side}{column}" for column in range(COLUMNS) for side in ("bl", "blb")] + ["rbl", "rblb"]
    drawn = {net: round(line_total(array, net), 2) for net in nets}
    missing = [net for net, value in drawn.items() if value == 0]
    if missing:
        raise SystemExit(f"array_coupling: no wiring on {', '.join(missing)}")
    coupling = [[first, second, round(value, 2)] for (first, second), value in sorted(array.items())
                if LINE.match(first) and LINE.match(second) and value >= 0.05]
    cells = {}
    for name, pairs in (("bitcell", bitcell), ("replica_cell", replica)):
        cells[name] = {net: round(line_total(pairs, net), 4) for net in ("bl", "blb", "wl")}
        cells[name]["bl_blb"] = round(pairs.get(("bl", "blb"), 0.0), 4)
    return {"generated_by": "cells/array_coupling.py from the Magic extraction of layout/array.tcl; do not edit",
            "drawn": drawn, "coupling": coupling, "cells": cells}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="cells/array_wiring.json")
    parser.add_argument("--extracted", default="build/extracted", help="folder of the three extractions")
    arguments = parser.parse_args()
    folder = arguments.extracted
    data = figures(capacitors(f"{folder}/array.spice"), capacitors(f"{folder}/bitcell.spice"),
                   capacitors(f"{folder}/replica_cell.spice"))
    with open(arguments.output, "w") as handle:
        json.dump(data, handle, indent=1)
        handle.write("\n")
    print(f"array_coupling: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
