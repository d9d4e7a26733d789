#!/usr/bin/env python3
"""Datasheet plots from a sign-off run"""
import argparse
import csv
import math
import sys
import textwrap
from pathlib import Path

from run_folder import ROOT, RunError, estimator_figures, figure, read_figures

sys.path.insert(0, str(ROOT))
from measure.wrdata import MeasureError, read_columns  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
PLOTS = ROOT / "doc" / "plots"
BUTTERFLY_RUN = "sf_hot_vdd_1.62"
SWEEP_COLUMNS = ("corner", "code", "bitline_mv", "access_ns")
CALIBRATION_COLUMNS = ("corner", "vdd", "temp", "cal_code")


def butterfly(run):
    """Return the two transfer curves and the SNM of the read butterfly at sf_hot."""
    folder = Path(run) / "spec" / "snm" / BUTTERFLY_RUN
    if not folder.is_dir():
        raise RunError(f"{folder} is missing")
    try:
        ((q, qb_of_q),) = read_columns(folder / "curve_qb_vs_q.txt", 1)
        ((qb, q_of_qb),) = read_columns(folder / "curve_q_vs_qb.txt", 1)
    except MeasureError as error:
        raise RunError(str(error)) from error
    snm = figure(read_figures(folder / "post.log"), "read_snm_mv", folder / "post.log")
    return (q, qb_of_q), (q_of_qb, qb), snm


def estimator_corners(run):
    """Return the estimator's figures at each corner the run holds, in corner order."""
    base = Path(run) / "spec" / "yield"
    found = {corner: estimator_figures(base / corner) for corner in CORNERS if (base / corner).is_dir()}
    if not found:
        raise RunError(f"{base} holds no estimator run at any corner")
    return found


def read_table(path, columns):
    """Return the records of a CSV file that holds the given columns, numbers checked."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(row for row in handle if not row.startswith("#")))
    except OSError as error:
        raise RunError(f"cannot read {path}: {error}") from error
    if not records:
        raise RunError(f"{path} holds no records")
    missing = [column for column in columns if column not in records[0]]
    if missing:
        raise RunError(f"{path} lacks the columns {', '.join(missing)}")
    result = []
    for number, record in enumerate(records, 2):
        entry = {"corner": record["corner"]}
        if entry["corner"] not in CORNERS:
            raise RunError(f"{path}:{number}: unknown corner {entry['corner']!r}")
        for column in columns[1:]:
            try:
                entry[column] = float(record[column])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{number}: {column} {record[column]!r} is not a number") from None
            if not math.isfinite(entry[column]):
                raise RunError(f"{path}:{number}: {column} is not finite")
        result.append(entry)
    return result


def code_sweep(path):
    """Return {corner: (codes, bitline mV, access ns)} sorted by code."""
    sweep = {}
    for entry in read_table(path, SWEEP_COLUMNS):
        sweep.setdefault(entry["corner"], []).append((entry["code"], entry["bitline_mv"], entry["access_ns"]))
    result = {}
    for corner, points in sweep.items():
        points.sort()
        codes = [point[0] for point in points]
        if len(set(codes)) != len(codes):
            raise RunError(f"{path}: code repeated at {corner}")
        result[corner] = tuple(list(column) for column in zip(*points))
    return result


def calibrated_codes(path):
    """Return {corner: [(vdd, temp, code)]}."""
    result = {}
    for entry in read_table(path, CALIBRATION_COLUMNS):
        result.setdefault(entry["corner"], []).append((entry["vdd"], entry["temp"], entry["cal_code"]))
    return result


def title(text, name):
    return f"{text}\n" + textwrap.fill(name, 75, break_on_hyphens=False, break_long_words=False)


def draw_butterfly(pyplot, run, name, path):
    first, second, snm = butterfly(run)
    figure_, axes = pyplot.subplots(figsize=(4.6, 4.6))
    axes.plot(*first, label="qb against q")
    axes.plot(*second, label="q against qb")
    axes.set_xlabel("q (V)")
    axes.set_ylabel("qb (V)")
    axes.set_aspect("equal")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=8)
    axes.set_title(title(f"Read butterfly, sf_hot at 1.62 V: SNM {snm:.1f} mV", name), fontsize=8)
    save(pyplot, figure_, path)


def draw_estimator(pyplot, run, name, path):
    found = estimator_corners(run)
    corners = list(found)
    figure_, (left, right) = pyplot.subplots(1, 2, figsize=(7.2, 3.4))
    sigmas = [found[corner]["design_point_sigma"] for corner in corners]
    bars = left.bar(corners, sigmas, color="tab:blue")
    left.bar_label(bars, [f"{sigma:.1f}" for sigma in sigmas], fontsize=7)
    left.set_ylabel("design point (sigma)")
    bars = right.bar(corners, [found[corner]["pfail_log10"] for corner in corners], color="tab:red")
    right.bar_label(bars, [found[corner]["pfail_text"] for corner in corners], fontsize=7)
    right.set_ylabel("log10 read-failure probability")
    for axes in (left, right):
        axes.tick_params(axis="x", labelsize=8)
        axes.grid(axis="y", alpha=0.3)
    figure_.suptitle(title("Read-failure estimator at each corner", name), fontsize=8)
    save(pyplot, figure_, path)


def draw_code_sweep(pyplot, sweep_path, name, path):
    sweep = code_sweep(sweep_path)
    figure_, (upper, lower) = pyplot.subplots(2, 1, figsize=(6.0, 5.4), sharex=True)
    for corner in CORNERS:
        if corner not in sweep:
            continue
        codes, bitline, access = sweep[corner]
        upper.plot(codes, bitline, marker="o", markersize=3, label=corner)
        lower.plot(codes, access, marker="o", markersize=3, label=corner)
    upper.axhline(120, color="gray", linestyle="--", linewidth=0.8)
    lower.axhline(4.0, color="gray", linestyle="--", linewidth=0.8)
    upper.set_ylabel("bitline differential (mV)")
    lower.set_ylabel("access (ns)")
    lower.set_xlabel("delay code")
    for axes in (upper, lower):
        axes.grid(alpha=0.3)
    upper.legend(fontsize=7, ncol=5)
    figure_.suptitle(title("Bitline differential and access against code (model)", name), fontsize=8)
    save(pyplot, figure_, path)


def draw_calibrated_code(pyplot, sweep_path, name, path):
    codes = calibrated_codes(sweep_path)
    figure_, axes = pyplot.subplots(figsize=(6.0, 3.6))
    labels, positions = [], []
    for offset, corner in enumerate(corner for corner in CORNERS if corner in codes):
        points = sorted(codes[corner])
        for index, (vdd, temp, code) in enumerate(points):
            labels.append(f"{vdd:g} V {temp:g} C")
        axes.plot(range(len(points)), [point[2] for point in points], marker="o", label=corner)
        positions = range(len(points))
    axes.set_xticks(list(positions), labels[:len(positions)], fontsize=7, rotation=20)
    axes.set_ylabel("calibrated code")
    axes.set_ylim(-0.5, 15.5)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=5)
    axes.set_title(title("Calibrated code over supply and temperature (model)", name), fontsize=8)
    save(pyplot, figure_, path)


def draw_layout(pyplot, image_path, name, path):
    try:
        image = pyplot.imread(image_path)
    except OSError as error:
        raise RunError(f"cannot read {image_path}: {error}") from error
    figure_, axes = pyplot.subplots(figsize=(6.4, 3.4))
    axes.imshow(image)
    axes.set_axis_off()
    axes.set_title(title("Drawn core: 16 x 16 array with its replica column", name), fontsize=8)
    save(pyplot, figure_, path)


def save(pyplot, figure_, path):
    from PIL import Image, PngImagePlugin

    figure_.tight_layout()
    figure_.savefig(path, dpi=100)
    pyplot.close(figure_)

    # Keep the picture small with a palette of 64 colours
    with Image.open(path) as image:
        small = image.convert("RGB").quantize(colors=64)
    note = PngImagePlugin.PngInfo()
    note.add_text("Comment", "Generated by doc/datasheet_plots.py (make datasheet)")
    small.save(path, optimize=True, pnginfo=note)
    print(f"plots: wrote {path} ({Path(path).stat().st_size / 1000:.0f} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="a signoff run or sim folder holding the snm and yield runs")
    parser.add_argument("--run-name", required=True, help="the command, commit and date of that run")
    parser.add_argument("--butterfly-run", type=Path, help="another folder for the butterfly, in place of the run")
    parser.add_argument("--butterfly-name", help="the command, commit and date of that folder's run")
    parser.add_argument("--estimator-run", type=Path, help="another folder for the estimator, in place of the run")
    parser.add_argument("--estimator-name", help="the command, commit and date of that folder's run")
    parser.add_argument("--model-sweep", type=Path, help="the model sweep's code CSV")
    parser.add_argument("--model-calibration", type=Path, help="the model sweep's calibration CSV")
    parser.add_argument("--model-name", help="the command, commit and date of the model sweep")
    parser.add_argument("--layout-image", type=Path, help="the core's picture from layout/render.py")
    parser.add_argument("--layout-name", help="the command, commit and date of the layout")
    parser.add_argument("--out", type=Path, default=PLOTS)
    arguments = parser.parse_args(argv)

    butterfly_run, butterfly_name = arguments.butterfly_run or arguments.run, arguments.butterfly_name or arguments.run_name
    estimator_run, estimator_name = arguments.estimator_run or arguments.run, arguments.estimator_name or arguments.run_name
    try:
        for folder in (arguments.run, butterfly_run, estimator_run):
            if not folder.is_dir():
                raise RunError(f"{folder} is not a folder")
        if (arguments.butterfly_run and not arguments.butterfly_name) or (arguments.estimator_run and not arguments.estimator_name):
            raise RunError("a folder given in place of the run needs its own name")
        if (arguments.model_sweep or arguments.model_calibration) and not arguments.model_name:
            raise RunError("the model plots need --model-name")
        if arguments.layout_image and not arguments.layout_name:
            raise RunError("the layout plot needs --layout-name")

        # Read every input before drawing, so that a bad one leaves no plot behind
        butterfly(butterfly_run)
        estimator_corners(estimator_run)
        if arguments.model_sweep:
            code_sweep(arguments.model_sweep)
        if arguments.model_calibration:
            calibrated_codes(arguments.model_calibration)

        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot

        arguments.out.mkdir(parents=True, exist_ok=True)
        draw_butterfly(pyplot, butterfly_run, butterfly_name, arguments.out / "butterfly_sf_hot.png")
        draw_estimator(pyplot, estimator_run, estimator_name, arguments.out / "estimator.png")
        if arguments.model_sweep:
            draw_code_sweep(pyplot, arguments.model_sweep, arguments.model_name, arguments.out / "code_sweep.png")
        if arguments.model_calibration:
            draw_calibrated_code(pyplot, arguments.model_calibration, arguments.model_name,
                                 arguments.out / "calibrated_code.png")
        if arguments.layout_image:
            draw_layout(pyplot, arguments.layout_image, arguments.layout_name, arguments.out / "core_layout.png")
    except RunError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
