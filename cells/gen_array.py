#!/usr/bin/env python3
"""Array netlist writer"""
import argparse
import json
import os
import sys

ROWS = 16
COLUMNS = 16
LOAD_COLUMNS = ("a", "b")
REPLICA_CELLS = ROWS * (1 + len(LOAD_COLUMNS))

# Wiring of the drawn array, from the Magic extraction of layout/array.tcl
# (capacitance only): each port line's total and the couplings between
# bitlines and replica lines, with the same figures of each cell extracted
# alone. cells/array_coupling.py writes it from the extractions.
WIRING = os.path.join(os.path.dirname(os.path.abspath(__file__)), "array_wiring.json")

# Access device junction and overlap of a left-out cell on its bitline, the
# schematic's 4.3 fF over 16 cells at tt
JUNCTION_FF = 0.27

# Rows and columns kept whole in the critical deck: row 0, whose wordline
# calibration fires, the two words that the read and write benches access,
# and the nearest and farthest bits
CRITICAL_ROWS = (0, ROWS - 2, ROWS - 1)
CRITICAL_COLUMNS = (0, COLUMNS - 1)


def kept(row, column, reduction):
    """Whether a data cell is instantiated in a reduced array."""
    if reduction == "replica":
        return row == 0
    if reduction == "critical":
        return row in CRITICAL_ROWS or column in CRITICAL_COLUMNS
    return True


def wiring_lines(reduction, wiring):
    """Return the capacitors that bring a netlist of extracted cells to the drawn array's wiring.

    Each coupling between two bitlines or replica lines is the drawn figure
    less what the kept cells already carry inside. Each port line then gets
    to ground what its drawn total leaves after its kept cells and those
    couplings, plus the junctions of its left-out cells. That can be negative,
    since a cell extracted alone puts to ground the fringe that the drawn
    array puts onto the neighbouring line.
    """
    cells = wiring["cells"]
    kept_cells = {}
    for column in range(COLUMNS):
        count = sum(kept(row, column, reduction) for row in range(ROWS))
        kept_cells[f"bl{column}"] = kept_cells[f"blb{column}"] = count

    # couplings, less the kept cells' own
    couplings = []
    for first, second, drawn in wiring["coupling"]:
        inside = 0.0
        if {first, second} == {"rbl", "rblb"}:
            inside = REPLICA_CELLS * cells["replica_cell"]["bl_blb"]
        elif first[2:] == second[3:] and first.startswith("bl") and second.startswith("blb"):
            inside = kept_cells[first] * cells["bitcell"]["bl_blb"]
        couplings.append((first, second, drawn - inside))
    coupled = {}
    for first, second, value in couplings:
        coupled[first] = coupled.get(first, 0.0) + value
        coupled[second] = coupled.get(second, 0.0) + value

    lines = ["* wiring of the drawn array that the cells' own extraction leaves out",
             f"* (cells/array_wiring.json); with {JUNCTION_FF:.2f} fF of junction for each left-out cell"]
    for row in range(ROWS):
        cell_total = sum(kept(row, column, reduction) for column in range(COLUMNS)) * cells["bitcell"]["wl"]
        value = wiring["drawn"][f"wl{row}"] - cell_total - cells["replica_cell"]["wl"]
        lines.append(f"cwire_wl{row} wl{row} vss {value:.2f}f")
    for column in range(COLUMNS):
        for side in ("bl", "blb"):
            net = f"{side}{column}"
            left_out = ROWS - kept_cells[net]
            value = (wiring["drawn"][net] - kept_cells[net] * cells["bitcell"][side] - coupled.get(net, 0.0)
                     + left_out * JUNCTION_FF)
            lines.append(f"cwire_{net} {net} vss {value:.2f}f")
    for net, side in (("rbl", "bl"), ("rblb", "blb")):
        value = wiring["drawn"][net] - REPLICA_CELLS * cells["replica_cell"][side] - coupled.get(net, 0.0)
        lines.append(f"cwire_{net} {net} vss {value:.2f}f")
    for first, second, value in couplings:
        if abs(value) >= 0.005:
            lines.append(f"ccouple_{first}_{second} {first} {second} {value:.2f}f")
    return lines


def netlist(reduction=None, wired=False):
    """Return the array subcircuit as text.

    The cells are listed as layout/array.tcl places them: 16 rows of 16 data
    cells, the replica cell at the far end of each wordline beyond a grounded
    shield, then two load columns of replica cells with their wordlines at
    vss, whose bitlines are strapped to rbl and rblb above the top row.

    The "replica" reduction keeps only the replica column, its load cells
    and the selected row 0 of data cells, for the short calibration decks.
    The "critical" reduction keeps the replica column, its load cells, row 0
    for calibration, the two words that the read and write benches access
    and the nearest and farthest bits of every word. A reduced array needs
    the drawn wiring, which stands in for the wire of the cells left out.
    The gates of left-out cells are not carried, since their wordlines never
    rise in the decks that use a reduced array.
    """
    if reduction and not wired:
        raise ValueError("a reduced array needs the drawn wiring")
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    bitlines = " ".join(f"bl{column} blb{column}" for column in range(COLUMNS))
    title = {"replica": "replica column and row 0 of the array",
             "critical": "replica column, rows 0, 14 and 15 and columns 0 and 15 of the array"}.get(
        reduction, "16 x 16 bitcell array with replica column")
    if wired:
        title += ", with the drawn array's wiring and coupling"
    lines = [
        f"* {title}",
        "* Generated by cells/gen_array.py; edit the script, not this file.",
        f".subckt array {wordlines} {bitlines} rbl rblb vdd_array vss",
    ]

    # write each row: data cells, replica cell, load cells
    for row in range(ROWS):
        lines.append(f"* row {row}")
        for column in range(COLUMNS):
            if kept(row, column, reduction):
                lines.append(f"xc{row}_{column} bl{column} blb{column} wl{row} vdd_array vss bitcell")
        lines.append(f"xr{row} rbl rblb wl{row} vdd_array vss replica_cell")
        for name in LOAD_COLUMNS:
            lines.append(f"xl{name}{row} rbl rblb vss vdd_array vss replica_cell")

    # write the drawn wiring, for the benches only, since LVS takes no ideal capacitor
    if wired:
        with open(WIRING) as handle:
            lines += wiring_lines(reduction, json.load(handle))
    lines.append(".ends array")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="-")
    parser.add_argument("--reduce", choices=("replica", "critical"), help="keep only the cells that some decks use")
    parser.add_argument("--wired", action="store_true", help="add the drawn wiring and coupling that the cells' extraction leaves out")
    arguments = parser.parse_args()
    text = netlist(arguments.reduce, arguments.wired)
    if arguments.output == "-":
        sys.stdout.write(text)
    else:
        with open(arguments.output, "w") as handle:
            handle.write(text)
        print(f"gen_array: wrote {arguments.output}")


if __name__ == "__main__":
    main()
