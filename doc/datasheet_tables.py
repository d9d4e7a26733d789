#!/usr/bin/env python3
"""Datasheet tables from a sign-off run"""
import argparse
import statistics
import sys
from pathlib import Path

from run_folder import (ROOT, SUPPLY_ROW, RunError, RunFolder, estimator_figures, figure, load_configuration,
                        read_figures, supply_status)

DATASHEET = ROOT / "doc" / "datasheet.rst"
BEGIN = ".. begin generated block {name}: written by doc/datasheet_tables.py, do not edit down to its end line"
END = ".. end generated block {name}"

# Netlist of each bench's figures. The macro benches simulate the drawn
# blocks from their layouts and the rest of the periphery as schematics.
BENCH_NETLIST = {
    "function": "extracted",
    "read": "extracted",
    "write": "extracted",
    "snm": "extracted",
    "leakage": "extracted",
    "trip": "extracted",
    "cal_stored": "extracted",
    "reference": "extracted",
    "line": "schematic",
    "tracking": "extracted",
    "yield": "extracted",
    "supply": "extracted",
    "model": "model",
    "logic": "model",
    "flow": "routed layout",
}
ROW_NETLIST = {"model_agreement": "model against extracted", "logic_reset": "RTL"}

SUPPLY_BLOCKS = [
    ("timing_ua", "Clock buffer, request flops, din clock gate, wordline, precharge, write and sense enables"),
    ("sense_ua", "Data amplifiers (16)"),
    ("column_cells_ua", "Precharge and write drivers (16), on vdd_array"),
    ("decoder_ua", "Row decoder and wordlines"),
    ("din_ua", "din flops (16)"),
    ("delay_ua", "Read and write delay lines"),
    ("replica_amp_ua", "Replica amplifier"),
    ("timing_cells_ua", "Replica precharge, on vdd_array"),
    ("array_cells_ua", "Bitcells, on vdd_array"),
    ("outside_ua", "Outside the probed blocks"),
]


def shown(value):
    return f"{value:.4g}"


def rounded(value):
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def list_table(header, rows, widths=None):
    """Return an RST list-table."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for record in [header] + rows:
        for index, cell in enumerate(record):
            lines.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return lines


def netlist_of(row):
    if row.name in ROW_NETLIST:
        return ROW_NETLIST[row.name]
    if row.bench not in BENCH_NETLIST:
        raise RunError(f"no netlist is known for bench {row.bench} of row {row.name}")
    return BENCH_NETLIST[row.bench]


def status_of(run, row):
    """The row's status, with the FSM's clock current counted in the supply row."""
    if row.name == SUPPLY_ROW:
        return supply_status(run.single(row.name, "tt"), row.maximum, run.status[row.name])
    return run.status[row.name]


def run_line(run, commit, date):
    return [f"Figures from ``signoff run signoff/indigo_strobe.toml`` on commit ``{commit}``, {date}, "
            f"which ended in SIGNOFF {run.report['verdict']}.", ""]


def cell_text(run, row, corner, pfail):
    values = run.row_values(row.name, corner)
    if not values:
        return ""
    if row.bench == "yield" and row.figure == "pfail":
        return pfail[corner]["pfail_text"]
    numbers = [value.value for value in values]
    if len(numbers) == 1:
        return shown(numbers[0])
    return f"{shown(min(numbers))} to {shown(max(numbers))}"


def yield_figures(run):
    """Return the estimator's figures at every corner it ran."""
    figures = {}
    for value in run.row_values("read_failure_worst") + run.row_values("read_failure"):
        if value.corner not in figures:
            figures[value.corner] = estimator_figures(run.run_folder("yield", value.where))
    return figures


def spec_block(run, commit, date):
    pfail = yield_figures(run)
    corners = list(run.corners)
    rows = []
    for row in run.rows:
        label = f"``{row.name}``" + (" (stretch)" if row.stretch else "")
        if row.samples:
            label += f" ({row.samples} samples)"
        rows.append([label, row.limit(), row.unit, netlist_of(row)]
                    + [cell_text(run, row, corner, pfail) for corner in corners] + [status_of(run, row)])
    header = ["Row", "Limit", "Unit", "Netlist"] + corners + ["Status"]
    return run_line(run, commit, date) + list_table(header, rows, [16, 7, 5, 10] + [7] * len(corners) + [6])


def timing_block(run, commit, date):
    rows = []
    for corner, entry in run.corners.items():
        rows.append([corner, f"{entry['process']}, {entry['vdd']:g} V, {entry['temp']:g} C",
                     shown(run.single("access", corner)),
                     shown(run.single("write", corner)),
                     shown(run.single("calibration", corner)),
                     shown(run.single("cal_code_window", corner)),
                     shown(run.single("sense_holdoff", corner))])
    header = ["Corner", "Process, supply, temperature", "Access (ns)", "Write flip (ns)",
              "Calibration (cycles)", "Calibrated code", "Wordline off to sae (ns)"]
    return run_line(run, commit, date) + list_table(header, rows)


def supply_block(run, commit, date, supply_folder, supply_commit, supply_date):
    lines = run_line(run, commit, date)
    rows = []
    for name, corner in (("supply_current", "tt"), ("standby_leakage", "ff_hot")):
        row = run.row(name)
        rows.append([f"``{name}``", corner, row.limit() + " " + row.unit, netlist_of(row),
                     shown(run.single(name, corner)), status_of(run, row)])
    lines += list_table(["Row", "Corner", "Limit", "Netlist", "uA", "Status"], rows)

    # Break the supply bench's figure down by block
    log = Path(supply_folder) / "spec" / "supply" / "tt" / "run.log"
    figures = read_figures(log)
    total = figure(figures, "supply_ua", log)
    parts = [(label, figure(figures, name, log)) for name, label in SUPPLY_BLOCKS]
    if abs(sum(value for _, value in parts) - total) > 0.1:
        raise RunError(f"{log}: the blocks' currents do not add up to supply_ua")
    breakdown = [[label, f"{value:.1f}"] for label, value in parts] + [["Total", f"{total:.1f}"]]
    lines += ["", f"The supply current by block, from the supply bench at tt on the extracted macro "
              f"(make supply, commit ``{supply_commit}``, {supply_date}). It averages the third to the eighteenth "
              "access after calibration, where the supply_current row averages the inverse pattern's accesses, "
              "so the two totals differ slightly:", ""]
    lines += list_table(["Block", "uA"], breakdown, [40, 8])
    return lines


def yield_block(run, commit, date):
    figures = yield_figures(run)
    rows = []
    for corner in run.corners:
        if corner not in figures:
            continue
        found = figures[corner]
        rows.append([corner, f"{found['design_point_sigma']:.1f}", found["pfail_text"],
                     f"{found['interval_ratio']:.2f}", f"{found['offset_sigma_mv']:.1f}",
                     f"{found['bitline_nominal_mv']:.1f}", f"{found['simulations']:.0f}"])
    if not rows:
        raise RunError("the run holds no estimator figures")
    header = ["Corner", "Design point (sigma)", "Read-failure probability", "Interval ratio",
              "Amplifier offset sigma (mV)", "Nominal bitline differential (mV)", "Simulations"]
    return run_line(run, commit, date) + list_table(header, rows)


def bench_runs(folder, bench):
    """Return {folder name: figures} of every run of a bench in a signoff sim folder."""
    base = Path(folder) / "spec" / bench
    if not base.is_dir():
        raise RunError(f"{base} is missing")
    runs = {}
    for run in sorted(base.iterdir()):
        logs = [run / name for name in ("run.log", "post.log") if (run / name).exists()]
        if not logs:
            raise RunError(f"{run} holds no log")
        runs[run.name] = read_figures(*logs)
    if not runs:
        raise RunError(f"{base} holds no runs")
    return runs


def amplifier_block(corners_folder, samples_folder, corners, commit, date):
    offsets = bench_runs(corners_folder, "sense")
    noises = bench_runs(corners_folder, "sense_noise")
    rows = []
    for corner in corners:
        if corner not in offsets or corner not in noises:
            raise RunError(f"{corners_folder}: no sense or sense_noise run at {corner}")
        where = f"{corners_folder}/spec, {corner}"
        rows.append([corner, f"{figure(offsets[corner], 'offset_mv', where):.1f}",
                     rounded(figure(noises[corner], 'input_noise_mv', where)),
                     rounded(figure(noises[corner], 'input_noise_density_nv', where)),
                     rounded(figure(noises[corner], 'transconductance_ms', where))])
    band_low = figure(noises[corners[0]], "band_low_hz", corners_folder)
    band_high = figure(noises[corners[0]], "band_high_hz", corners_folder)

    samples = bench_runs(samples_folder, "sense")
    names = [name for name in samples if "_sample_" in name]
    if len(names) < 2:
        raise RunError(f"{samples_folder}: fewer than two mismatch samples of the sense bench")
    values = [figure(samples[name], "offset_mv", name) for name in names]
    wrong = sum(figure(samples[name], "sign_errors", name) > 0 for name in names)

    lines = [f"Figures from ``signoff sim signoff/indigo_strobe.toml sense sense_noise --corner "
             f"{','.join(corners)} --samples 0`` and ``signoff sim signoff/indigo_strobe.toml sense "
             f"--corner tt --samples {len(names)}`` on commit ``{commit}``, {date}. The amplifier is extracted.", ""]
    lines += list_table(["Corner", "Offset, nominal (mV)", f"Noise, {band_low / 1e3:g} kHz to {band_high / 1e9:.2f} GHz (mV rms)",
                         "Noise density at 100 MHz (nV/rtHz)", "Pair transconductance (mS)"], rows)
    lines += ["", f"Over {len(names)} mismatch samples at tt the offset runs from {min(values):.1f} to "
              f"{max(values):.1f} mV, with a mean of {statistics.mean(values):.1f} mV and a sigma of "
              f"{statistics.stdev(values):.1f} mV; {wrong} of the samples read a 15 mV step with the wrong sign."]
    return lines


def replace_block(text, name, lines):
    """Return the text with one generated block's lines replaced."""
    begin, end = BEGIN.format(name=name), END.format(name=name)
    source = text.split("\n")
    if source.count(begin) != 1 or source.count(end) != 1:
        raise RunError(f"the datasheet needs exactly one begin and one end line of block {name}")
    start, stop = source.index(begin), source.index(end)
    if stop < start:
        raise RunError(f"block {name} ends before it begins")
    return "\n".join(source[:start + 1] + [""] + lines + [""] + source[stop:])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, nargs="?", help="the run's build/signoff/indigo_strobe folder")
    parser.add_argument("--commit", help="the commit the run was made on")
    parser.add_argument("--date", help="the date of the run")
    parser.add_argument("--amplifier-corners", type=Path, help="signoff sim folder of sense and sense_noise at every corner")
    parser.add_argument("--amplifier-samples", type=Path, help="signoff sim folder of sense over mismatch samples at tt")
    parser.add_argument("--amplifier-commit", help="the commit of the amplifier runs")
    parser.add_argument("--amplifier-date", help="the date of the amplifier runs")
    parser.add_argument("--supply", type=Path, help="signoff sim folder of the supply bench at tt (make supply)")
    parser.add_argument("--supply-commit", help="the commit of the supply run")
    parser.add_argument("--supply-date", help="the date of the supply run")
    parser.add_argument("--datasheet", type=Path, default=DATASHEET)
    arguments = parser.parse_args(argv)

    try:
        blocks = {}
        if arguments.run:
            if not (arguments.commit and arguments.date):
                raise RunError("name the run with --commit and --date")
            if not (arguments.supply and arguments.supply_commit and arguments.supply_date):
                raise RunError("give the supply run with --supply, --supply-commit and --supply-date")
            print(f"datasheet: reading {arguments.run}")
            run = RunFolder(arguments.run)
            corners = list(run.corners)
            blocks = {
                "spec": spec_block(run, arguments.commit, arguments.date),
                "timing": timing_block(run, arguments.commit, arguments.date),
                "supply": supply_block(run, arguments.commit, arguments.date, arguments.supply,
                                       arguments.supply_commit, arguments.supply_date),
                "yield": yield_block(run, arguments.commit, arguments.date),
            }
        else:
            print("datasheet: no sign-off run given, so its blocks are kept as they are")
            corners = list(load_configuration()[0])
        if arguments.amplifier_corners or arguments.amplifier_samples:
            if not (arguments.amplifier_corners and arguments.amplifier_samples
                    and arguments.amplifier_commit and arguments.amplifier_date):
                raise RunError("the amplifier block needs both folders, their commit and their date")
            print(f"datasheet: reading {arguments.amplifier_corners} and {arguments.amplifier_samples}")
            blocks["amplifier"] = amplifier_block(arguments.amplifier_corners, arguments.amplifier_samples,
                                                  corners, arguments.amplifier_commit, arguments.amplifier_date)
        else:
            print("datasheet: no amplifier runs given, so the amplifier block is kept as it is")
        if not blocks:
            raise RunError("give a sign-off run, the amplifier runs or both")

        text = arguments.datasheet.read_text()
        for name, lines in blocks.items():
            text = replace_block(text, name, lines)
            print(f"datasheet: wrote block {name}")
        arguments.datasheet.write_text(text)
    except (RunError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
