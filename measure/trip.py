"""Replica trip bench figures"""
import os
import sys

import numpy as np

from measure.read import calibration_state
from measure.report import clock_edges, run
from measure import waves as waves_module
from measure.waves import crossings, sample
from measure.wrdata import MeasureError

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sequences as seq  # noqa: E402

NAMES = (["clk", "rst_n", "cal_done", "cal_fail"] + [f"cal_code{bit}" for bit in range(4)]
         + ["sae", "wl", "rbl", "rblb", "resolved"])

def analyse(waves, operations, first_cycle, period):
    """Return the replica drop and differential at sae, the kick, the wordline timing and the code.

    cal_code and cal_cycles are left out when calibration failed, and
    cal_fail then reads 1.

    The read wordline ends at sense-enable, so at the calibrated code it can
    be a pulse that never reaches the supply; its peak is reported.
    """
    supply, half, edges = clock_edges(waves, first_cycle + len(operations))
    state = calibration_state(waves, edges, edges[first_cycle], half)
    if not state["finished"]:
        raise MeasureError("calibration did not finish before the first access")

    # Keep measuring after a failed calibration, because the reads still run
    # at code 15, or at the code that the pins force
    figures = {"cal_fail": int(state["failed"])}
    if not state["failed"]:
        figures["cal_cycles"], figures["cal_code"] = state["cycles"], state["code"]

    measured = [index for index, operation in enumerate(operations) if operation[3]]
    if len(measured) != 1 or operations[measured[0]][0] != "read":
        raise MeasureError("the sequence needs exactly one measured read")
    start = edges[first_cycle + measured[0]]
    fired = crossings(*waves["sae"], half, +1, start=start, stop=start + period)
    raised = crossings(*waves["wl"], half, +1, start=start, stop=start + period)
    if not fired or not raised:
        raise MeasureError("no wordline or sense enable in the measured read")
    dropped = crossings(*waves["wl"], half, -1, start=raised[0], stop=start + period)
    if not dropped:
        raise MeasureError("the wordline does not fall in the measured read")
    time_wl, level_wl = waves["wl"]
    inside = (np.asarray(time_wl) >= start) & (np.asarray(time_wl) <= start + period)

    differential, kick = waves_module.replica_at_sense(waves, fired[0])
    figures["trip_mv"] = (sample(*waves["rbl"], start) - sample(*waves["rbl"], fired[0])) * 1e3
    figures["replica_mv"] = differential * 1e3
    figures["kick_mv"] = kick * 1e3
    figures["wl_to_sae_ns"] = (fired[0] - raised[0]) * 1e9
    figures["wl_width_ns"] = (dropped[0] - raised[0]) * 1e9
    figures["wl_off_to_sae_ns"] = (fired[0] - waves_module.wordline_off(waves["wl"], raised[0], start + period, supply)) * 1e9
    figures["wl_peak_v"] = float(np.max(np.asarray(level_wl)[inside]))

    # count the reads after which the replica amplifier had resolved
    figures["resolved_reads"] = sum(
        1 for index, operation in enumerate(operations)
        if operation[0] == "read" and sample(*waves["resolved"], edges[first_cycle + index] + 0.9 * period) > half)
    return figures


def wordline(waves, operations, first_cycle, period, points=160):
    """Return the measured read's wordline as (ns from its 50% rise, volts).

    The span runs from 0.4 ns before the rise to 0.4 ns after the fall, so a
    bench can replay the pulse that the decoder gives at the calibrated code.
    """
    _, half, edges = clock_edges(waves, first_cycle + len(operations))
    index = [number for number, operation in enumerate(operations) if operation[3]][0]
    start = edges[first_cycle + index]
    raised = crossings(*waves["wl"], half, +1, start=start, stop=start + period)
    dropped = crossings(*waves["wl"], half, -1, start=start, stop=start + period)
    if not raised or not dropped:
        raise MeasureError("no wordline pulse in the measured read")
    moments = np.linspace(raised[0] - 0.4e-9, dropped[0] + 0.4e-9, points)
    levels = np.interp(moments, *waves["wl"])
    return [(moment - raised[0]) * 1e9 for moment in moments], [float(level) for level in levels]


def main():
    """Measure the trip bench, or the bench named on the command line that shares its stimulus."""
    bench = sys.argv[1] if len(sys.argv) > 1 else "trip"
    return run(bench, NAMES, lambda waves: (analyse(waves, seq.trip_operations(),
                                                  seq.first_access_cycle(), seq.PERIOD_NS * 1e-9), []))


if __name__ == "__main__":
    sys.exit(main())
