#!/usr/bin/env python3
"""Results table of the README from a sign-off run"""
import argparse
import csv
import re
from collections import OrderedDict
from pathlib import Path

from run_folder import FSM_CLOCK_UA, SUPPLY_ROW

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")

# Netlist of each bench: every macro bench simulates the drawn blocks from their extracted layouts
EXTRACTED = "extracted"
SCHEMATIC = "schematic"
MODEL = "model against extracted"
LOGIC = "RTL and model"
ROUTED = "routed layout"

# row, bench and unit as shown, limit as shown, bound, kind of bound, netlist
ROWS = [
    ("function_typical", "function, wrong bits", "0", 0, "max", EXTRACTED),
    ("function", "function, wrong bits", "0", 0, "max", EXTRACTED),
    ("access", "function, ns", "<= 4.0", 4.0, "max", EXTRACTED),
    ("calibration", "read, cycles", "<= 64", 64, "max", EXTRACTED),
    ("bitline", "read, mV", ">= 120", 120, "min", EXTRACTED),
    ("bitline_mismatch", "read, 10 samples, mV", ">= 120", 120, "min", EXTRACTED),
    ("read_snm", "snm at 1.62 V, mV", ">= 150", 150, "min", EXTRACTED),
    ("read_snm_mismatch", "snm at 1.62 V, 30 samples, mV", ">= 150", 150, "min", EXTRACTED),
    ("write", "write, ns", "<= 1.0", 1.0, "max", EXTRACTED),
    ("write_mismatch", "write, 10 samples, ns", "<= 1.0", 1.0, "max", EXTRACTED),
    ("supply_current", "function, uA", "<= 350", 350, "max", EXTRACTED),
    ("standby_leakage", "leakage, stretch, uA", "<= 2", 2, "max", EXTRACTED),
    ("code0_unresolved", "trip at code 0, resolved reads", "0", 0, "max", EXTRACTED),
    ("code0_margin", "trip at code 0, 1.98 V -40 C, mV", "<= -20", -20, "max", EXTRACTED),
    ("code0_unresolved_cold_mismatch", "trip at code 0, 1.98 V -40 C, 10 samples, resolved reads", "0", 0, "max",
     EXTRACTED),
    ("cal_stored_one", "cal_stored at 1.98 V -40 C, cal_fail", "0", 0, "max", EXTRACTED),
    ("cal_code_window", "read, code", "1 to 13", (1, 13), "window", EXTRACTED),
    ("cal_code_window_mismatch", "read, 10 samples, code", "1 to 13", (1, 13), "window", EXTRACTED),
    ("sense_holdoff", "read, ns", ">= 0", 0, "min", EXTRACTED),
    ("sense_holdoff_mismatch", "read, 10 samples, ns", ">= 0", 0, "min", EXTRACTED),
    ("tracking", "tracking, mV", ">= 120", 120, "min", EXTRACTED),
    ("read_failure", "yield", "<= 1e-5", 1e-5, "max", EXTRACTED),
    ("read_failure_interval", "yield", "<= 2", 2, "max", EXTRACTED),
    ("read_failure_worst", "yield, stretch", "<= 1e-6", 1e-6, "max", EXTRACTED),
    ("model_agreement", "model, %", "<= 10", 10, "max", MODEL),
    ("model_access_code0", "model, stretch, ns", "reported", None, "report", "model"),
    ("model_access_code15", "model, stretch, ns", "reported", None, "report", "model"),
    ("logic_bench", "logic, failures", "0", 0, "max", LOGIC),
    ("logic_reset", "logic, unknown outputs", "0", 0, "max", LOGIC),
    ("flow_route", "flow, violations", "0", 0, "max", ROUTED),
    ("flow_setup_slow", "flow, ns", ">= 0", 0, "min", ROUTED),
    ("flow_hold_slow", "flow, ns", ">= 0", 0, "min", ROUTED),
    ("flow_setup_fast", "flow, ns", ">= 0", 0, "min", ROUTED),
    ("flow_hold_fast", "flow, ns", ">= 0", 0, "min", ROUTED),
    ("line_monotonic", "line, %", ">= 1", 1, "min", SCHEMATIC),
    ("line_monotonic_mismatch", "line, 10 samples, %", ">= 1", 1, "min", SCHEMATIC),
    ("reference_restore", "reference, mV", "-10 to 10", (-10, 10), "window", EXTRACTED),
]
YIELD_ROWS = ("read_failure", "read_failure_worst")


def read_values(folder):
    """Values of each row by corner, from the run's values.csv."""
    values = OrderedDict()
    with open(folder / "spec" / "values.csv") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0]
            values.setdefault(record["row"], {}).setdefault(corner, []).append(float(record["value"]))
    return values


def estimator_pfail(folder, corner):
    """The estimate as the estimator printed it, since signoff reads one below 1e-308 as 0."""
    log = folder / "spec" / "yield" / corner / "command.log"
    if not log.exists():
        return None
    found = re.findall(r"^pfail = (\S+)", log.read_text(), re.M)
    return found[-1] if found else None


def within(value, bound, kind):
    if kind == "report":
        return True
    if kind == "max":
        return value <= bound
    if kind == "min":
        return value >= bound
    return bound[0] <= value <= bound[1]


def shown(value):
    return f"{value:.4g}"


def table(folder):
    values = read_values(folder)
    lines = ["| Row (bench) | Limit | Netlist | " + " | ".join(CORNERS) + " | Status |",
             "|---|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, bench, limit_text, bound, kind, netlist in ROWS:
        by_corner = values.get(name, {})
        cells, met, seen = [], True, False
        for corner in CORNERS:
            samples = by_corner.get(corner)
            if not samples:
                cells.append("")
                continue
            seen = True
            met &= all(within(value, bound, kind) for value in samples)
            if name in YIELD_ROWS:
                printed = estimator_pfail(folder, corner)
                cells.append(printed if printed else shown(samples[0]))
            elif len(samples) == 1:
                cells.append(shown(samples[0]))
            else:
                cells.append(f"{shown(min(samples))} to {shown(max(samples))}")
        status = ("met" if met else "**missed**") if seen else "not measured"
        if name == SUPPLY_ROW and met and seen and not within(max(by_corner["tt"]) + FSM_CLOCK_UA, bound, kind):
            total = max(by_corner["tt"]) + FSM_CLOCK_UA
            status = f"**missed** with the FSM's {FSM_CLOCK_UA} uA (about {total:.0f}); met without it"
        if kind == "report" and seen:
            status = "reported"
        lines.append(f"| `{name}` ({bench}) | {limit_text} | {netlist} | " + " | ".join(cells) + f" | {status} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="the run's build/signoff/indigo_strobe folder")
    arguments = parser.parse_args()
    print(table(arguments.folder))


if __name__ == "__main__":
    main()
