"""Function bench figures"""
import os
import sys

from measure.report import clock_edges, run
from measure.waves import average, crossings, sample
from measure.wrdata import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sequences as seq  # noqa: E402

BITS = seq.BITS
PROBED_COLUMNS = (0, 15)
NAMES = (["clk", "rst_n", "cal_done", "cal_fail"] + [f"cal_code{bit}" for bit in range(4)]
         + [f"dout{bit}" for bit in range(BITS)] + ["i_periph", "i_cells"]
         + [f"q{word}_{column}" for column in PROBED_COLUMNS for word in range(seq.WORDS)])
RAIL_FRACTION = 0.1


def near_rail(value, supply):
    """Return 0 or 1 for a value within 10% of a rail, else None."""
    if value <= RAIL_FRACTION * supply:
        return 0
    if value >= (1 - RAIL_FRACTION) * supply:
        return 1
    return None


def analyse(waves, operations, first_cycle, period):
    """Return the figures of one function run and a list of rail faults.

    waves maps each name of NAMES to (time, value) arrays. Every read that
    operations marks as measured must change all outputs, so each bit has one
    crossing to time in its cycle.
    """
    supply, half, edges = clock_edges(waves, first_cycle + len(operations))

    figures = {"errors": 0}
    faults = []

    # calibration: cycles from reset release to cal_done, and its result
    released = crossings(*waves["rst_n"], half, +1)
    if not released:
        raise MeasureError("rst_n is never released")
    done = crossings(*waves["cal_done"], half, +1, start=released[0])
    first_access = edges[first_cycle]
    if not done or done[0] > first_access:
        figures["errors"] += 1
        figures["cal_missing"] = 1
    else:
        figures["cal_cycles"] = sum(1 for edge in edges if released[0] < edge <= done[0])
        if sample(*waves["cal_fail"], first_access) > half:
            figures["errors"] += 1
        figures["cal_code"] = sum(
            (1 << bit) for bit in range(4) if sample(*waves[f"cal_code{bit}"], first_access) > half)

    # reads: value near the end of the cycle, and the crossing of every bit
    worst = 0.0
    missing = 0
    reads = 0
    for index, (kind, word, data, measured, _) in enumerate(operations):
        if kind != "read":
            continue
        start = edges[first_cycle + index]
        stop = start + period
        reads += 1
        for column in PROBED_COLUMNS:
            name = f"q{word}_{column}"
            if near_rail(sample(*waves[name], start), supply) is None:
                faults.append(f"{name} at {start * 1e9:.2f} ns is {sample(*waves[name], start):.3f} V")
        for bit in range(BITS):
            name = f"dout{bit}"
            if near_rail(sample(*waves[name], start), supply) is None:
                faults.append(f"{name} at {start * 1e9:.2f} ns is {sample(*waves[name], start):.3f} V")
            expected = (data >> bit) & 1
            if near_rail(sample(*waves[name], start + 0.9 * period), supply) != expected:
                figures["errors"] += 1
            if not measured:
                continue
            moments = crossings(*waves[name], half, 0, start=start, stop=stop)
            if moments:
                worst = max(worst, moments[0] - start)
            else:
                missing += 1
    if reads == 0:
        raise MeasureError("no read in the sequence")

    # A read that never crosses is slower than the cycle: report the cycle.
    figures["access_ns"] = (period if missing else worst) * 1e9
    figures["missing_crossings"] = missing

    # supply over the inverse pass, both supplies
    inverse = [index for index, operation in enumerate(operations) if operation[4]]
    begin = edges[first_cycle + inverse[0]]
    end = edges[first_cycle + inverse[-1]] + period
    time_p, current_p = waves["i_periph"]
    time_c, current_c = waves["i_cells"]
    figures["supply_ua"] = -(average(time_p, current_p, begin, end) + average(time_c, current_c, begin, end)) * 1e6
    return figures, faults


def main():
    return run("function", NAMES, lambda waves: analyse(waves, seq.function_operations(),
                                                     seq.first_access_cycle(), seq.PERIOD_NS * 1e-9))


if __name__ == "__main__":
    sys.exit(main())
