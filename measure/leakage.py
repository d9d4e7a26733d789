"""Leakage bench figure"""
import sys

from measure.function import near_rail
from measure.report import run
from measure.waves import average, sample
from measure.wrdata import MeasureError

PROBES = ["q0_0", "q0_15", "q15_0", "q15_15", "q7_8", "q8_7"]
NAMES = ["clk", "i_cells"] + PROBES
WINDOW_S = 20e-9


def analyse(waves):
    """Return the array supply current over the last 20 ns, and rail faults."""
    time, clock = waves["clk"]
    supply = max(clock)
    stop = time[-1]
    start = stop - WINDOW_S
    faults = []
    for name in PROBES:
        value = sample(*waves[name], start)
        if near_rail(value, supply) is None:
            faults.append(f"{name} at {start * 1e9:.2f} ns is {value:.3f} V")
    if sample(time, clock, start) > 0.1 * supply:
        raise MeasureError("the clock is still running in the leakage window")
    current = -average(*waves["i_cells"], start, stop)
    return {"array_ua": current * 1e6}, faults


def main():
    return run("leakage", NAMES, analyse)


if __name__ == "__main__":
    sys.exit(main())
