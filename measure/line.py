"""Read delay line bench figures"""
import sys

from measure.report import run
from measure.wrdata import MeasureError
from model.analysis import line_delays

NAMES = ["start", "fire"]
CODES = 16
NOMINAL_CODE = 5


def analyse(waves):
    """Return the line's delay at codes 0 and 15 and its smallest and largest code step.

    The supply is taken as the start's swing. Steps are given against the
    code-5 delay, so a code that shortens the line shows as a negative step.
    """
    supply = max(waves["start"][1])
    delays = line_delays(waves, CODES, supply)
    nominal = delays[NOMINAL_CODE]
    if nominal <= 0:
        raise MeasureError(f"the code-{NOMINAL_CODE} delay is {nominal} ns")
    steps = [(later - earlier) / nominal * 100 for earlier, later in zip(delays, delays[1:])]
    return {
        "delay_code0_ps": delays[0] * 1e3,
        "delay_code15_ps": delays[-1] * 1e3,
        "span": delays[-1] / delays[0],
        "step_min_pct": min(steps),
        "step_max_pct": max(steps),
    }


def main():
    return run("line", NAMES, lambda waves: (analyse(waves), []))


if __name__ == "__main__":
    sys.exit(main())
