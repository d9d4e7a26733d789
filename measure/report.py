"""Figure printing shared by the bench measurements"""
import os
import sys

from measure.waves import crossings
from measure.wrdata import MeasureError, read_columns


def clock_edges(waves, needed):
    """Return the supply, half the supply and the rising clock edges."""
    time, clock = waves["clk"]
    supply = max(clock)
    edges = crossings(time, clock, supply / 2, +1)
    if len(edges) < needed:
        raise MeasureError(f"{len(edges)} clock edges, {needed} needed")
    return supply, supply / 2, edges


def run(bench, names, analyse):
    """Read a bench's waves, print its figures and return the exit status.

    analyse takes the waves by name and returns the figures and a list of
    rail faults; any fault, or a wave file that cannot be measured, fails.
    """
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        columns = read_columns(os.path.join(folder, f"{bench}_waves.txt"), len(names))
        figures, faults = analyse(dict(zip(names, columns)))
    except MeasureError as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for fault in faults:
        print(f"{bench}: off-rail at the start of a measured cycle: {fault}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    return 1 if faults else 0
