"""Write bench figures"""
import os
import sys

import numpy as np

from measure.function import near_rail
from measure.report import clock_edges, run
from measure.waves import crossings, sample
from measure.wrdata import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sequences as seq  # noqa: E402

NAMES = ["clk", "rst_n", "dout15", "wl", "q", "qb"]


def analyse(waves, operations, first_cycle, period):
    """Return flip_ns, window_ns and readback errors of the measured write."""
    supply, half, edges = clock_edges(waves, first_cycle + len(operations))

    measured = [index for index, operation in enumerate(operations) if operation[3]]
    if len(measured) != 1 or operations[measured[0]][0] != "write":
        raise MeasureError("the sequence needs exactly one measured write")
    start = edges[first_cycle + measured[0]]
    faults = []
    for name in ("q", "qb"):
        if near_rail(sample(*waves[name], start), supply) is None:
            faults.append(f"{name} at {start * 1e9:.2f} ns is {sample(*waves[name], start):.3f} V")

    rise = crossings(*waves["wl"], half, +1, start=start, stop=start + period)
    fall = crossings(*waves["wl"], half, -1, start=start, stop=start + period)
    if not rise or not fall or fall[0] < rise[0]:
        raise MeasureError("no wordline pulse in the measured write")
    q_time, q_value = waves["q"]
    qb_value = np.interp(q_time, *waves["qb"])
    flips = crossings(q_time, np.asarray(q_value) - qb_value, 0.0, 0, start=rise[0], stop=start + period)
    figures = {"window_ns": (fall[0] - rise[0]) * 1e9}
    figures["flip_ns"] = (flips[0] - rise[0]) * 1e9 if flips else period * 1e9
    figures["flip_missing"] = 0 if flips else 1

    # read back the written bit in the read that follows
    errors = 0
    for index, (kind, _, data, _, _) in enumerate(operations):
        if kind == "read":
            moment = edges[first_cycle + index] + 0.9 * period
            if near_rail(sample(*waves["dout15"], moment), supply) != (data >> 15) & 1:
                errors += 1
    figures["readback_errors"] = errors
    return figures, faults


def main():
    return run("write", NAMES, lambda waves: analyse(waves, seq.write_operations(),
                                                  seq.first_access_cycle(), seq.PERIOD_NS * 1e-9))


if __name__ == "__main__":
    sys.exit(main())
