"""Figures read from the logic bench and reset test output"""
import re

CASES = (
    "calibration",
    "code_sel_during_calibration",
    "code_sel_after_calibration",
    "write_read",
    "reset_mid_calibration",
    "reset_mid_access",
    "access_during_calibration",
    "no_resolving_code",
    "search_ends_at_0",
    "search_every_threshold",
)
RESET_CHECKS_MIN = 50

CASE_LINE = re.compile(r"^case (\w+): (pass|FAIL)$")
FINISH_LINE = re.compile(r"\$finish called at \d+")
FIGURE_LINE = re.compile(r"^(\w+) = (.*)$")
CHECKS_LINE = re.compile(r"^reset test: (\d+) checks$")


class OutputError(Exception):
    """The simulator output is missing, incomplete or unreadable."""


def count_figure(lines, name):
    """Return the one non-negative integer printed as 'name = N'."""
    values = []
    for line in lines:
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            if not re.fullmatch(r"\d+", match.group(2).strip()):
                raise OutputError(f"{name} has an unreadable value {match.group(2)!r}")
            values.append(int(match.group(2)))
    if len(values) != 1:
        raise OutputError(f"{name} printed {len(values)} times")
    return values[0]


def finished(lines):
    if not any(FINISH_LINE.search(line) for line in lines):
        raise OutputError("the run did not reach $finish")


def bench_failures(text):
    """Return the failing cases of one logic bench run, in order.

    Every case must report exactly once, and the printed failure count must
    match the cases that report FAIL.
    """
    lines = [line.strip() for line in text.splitlines()]
    finished(lines)
    results = {}
    for line in lines:
        if not line.startswith("case "):
            continue
        match = CASE_LINE.match(line)
        if not match:
            raise OutputError(f"unreadable case line {line!r}")
        name, verdict = match.groups()
        if name not in CASES:
            raise OutputError(f"unknown case {name}")
        if name in results:
            raise OutputError(f"case {name} reported twice")
        results[name] = verdict
    missing = [name for name in CASES if name not in results]
    if missing:
        raise OutputError(f"cases missing: {', '.join(missing)}")
    failing = [name for name in CASES if results[name] == "FAIL"]
    printed = count_figure(lines, "failures")
    if printed != len(failing):
        raise OutputError(f"failures = {printed}, but {len(failing)} cases report FAIL")
    return failing


def reset_unknowns(text):
    """Return the outputs that the reset test saw unknown, in order."""
    lines = [line.strip() for line in text.splitlines()]
    finished(lines)
    checks = [int(match.group(1)) for match in map(CHECKS_LINE.match, lines) if match]
    if len(checks) != 1 or checks[0] < RESET_CHECKS_MIN:
        raise OutputError(f"reset test made {checks or 'no'} checks, at least {RESET_CHECKS_MIN} expected")
    unknown = [line.split()[2] for line in lines if line.startswith("unknown output ")]
    printed = count_figure(lines, "unknown_outputs")
    if printed != len(unknown) or len(set(unknown)) != len(unknown):
        raise OutputError(f"unknown_outputs = {printed}, but the outputs listed are {unknown}")
    return unknown
