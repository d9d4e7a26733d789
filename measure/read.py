"""Read bench figures"""
import os
import sys

from measure.function import near_rail
from measure.report import clock_edges, run
from measure.waves import crossings, sample
from measure.wrdata import MeasureError
from measure import waves as waves_module

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sequences as seq  # noqa: E402

COLUMNS = (0, 15)
NAMES = (["clk", "rst_n", "cal_done", "cal_fail"] + [f"cal_code{bit}" for bit in range(4)]
         + ["dout0", "dout15", "sae", "rbl", "rblb", "bl0", "blb0", "bl15", "blb15", "q_0", "q_15", "wl15", "resolved"])

# the word the read bench reads, whose wordline is timed
WORD = 15


def calibration_state(waves, edges, first_access, half):
    """Return whether calibration finished before the first access and failed, its cycles and the code in use.

    The code is read from the cal_code pins, so after a failed calibration it
    is the code 15 that the macro then uses. The cycle count is None unless
    calibration finished.
    """
    released = crossings(*waves["rst_n"], half, +1)
    if not released:
        raise MeasureError("rst_n is never released")
    done = crossings(*waves["cal_done"], half, +1, start=released[0])
    finished = bool(done) and done[0] <= first_access
    failed = sample(*waves["cal_fail"], first_access) > half
    cycles = sum(1 for edge in edges if released[0] < edge <= done[0]) if finished else None
    code = sum((1 << bit) for bit in range(4) if sample(*waves[f"cal_code{bit}"], first_access) > half)
    return {"finished": finished, "failed": failed, "cycles": cycles, "code": code}


def calibration(waves, edges, first_access, half):
    """Return cycles from reset release to cal_done, and the code, or None."""
    state = calibration_state(waves, edges, first_access, half)
    if not state["finished"] or state["failed"]:
        return None
    return state["cycles"], state["code"]


def analyse(waves, operations, first_cycle, period):
    """Return the read figures and a list of rail faults.

    The bitline differential is signed: positive when it points the way the
    stored bit should read, so a wrong-way differential shows as negative.
    """
    supply, half, edges = clock_edges(waves, first_cycle + len(operations))
    figures, faults = {}, []

    result = calibration(waves, edges, edges[first_cycle], half)
    if result is not None:
        figures["cal_cycles"], figures["cal_code"] = result

    differentials, replica, kicks, holdoffs, resolved = [], [], [], [], 0
    for index, (kind, _, data, measured, _) in enumerate(operations):
        if kind != "read" or not measured:
            continue
        start = edges[first_cycle + index]
        for name in ("q_0", "q_15", "dout0", "dout15"):
            if near_rail(sample(*waves[name], start), supply) is None:
                faults.append(f"{name} at {start * 1e9:.2f} ns is {sample(*waves[name], start):.3f} V")
        fired = crossings(*waves["sae"], half, +1, start=start, stop=start + period)
        if not fired:
            raise MeasureError(f"no sense enable in the read at {start * 1e9:.2f} ns")
        moment = fired[0]
        for column in COLUMNS:
            sign = 1 if (data >> column) & 1 else -1
            difference = sample(*waves[f"bl{column}"], moment) - sample(*waves[f"blb{column}"], moment)
            differentials.append(sign * difference)
        differential, kick = waves_module.replica_at_sense(waves, moment)
        replica.append(differential)
        kicks.append(kick)
        raised = crossings(*waves[f"wl{WORD}"], half, +1, start=start, stop=moment)
        if not raised:
            raise MeasureError(f"no wordline before sense enable in the read at {start * 1e9:.2f} ns")
        holdoffs.append(moment - waves_module.wordline_off(waves[f"wl{WORD}"], raised[0], start + period, supply))
        if sample(*waves["resolved"], start + 0.9 * period) > half:
            resolved += 1
    if not differentials:
        raise MeasureError("no measured read")
    figures["bitline_mv"] = min(differentials) * 1e3
    figures["replica_mv"] = min(replica) * 1e3
    figures["kick_mv"] = max(kicks) * 1e3
    figures["wl_off_to_sae_ns"] = min(holdoffs) * 1e9
    figures["resolved_reads"] = resolved
    return figures, faults


def main():
    return run("read", NAMES, lambda waves: analyse(waves, seq.read_operations(),
                                                 seq.first_access_cycle(), seq.PERIOD_NS * 1e-9))


if __name__ == "__main__":
    sys.exit(main())
