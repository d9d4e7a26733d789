"""Tests of the datasheet table and plot scripts' parsing"""
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_plots as plots  # noqa: E402
import datasheet_tables as tables  # noqa: E402
import results_table  # noqa: E402
from run_folder import RunError, RunFolder, load_configuration, read_figures  # noqa: E402

PENDING_BENCHES = ("model", "logic", "flow")
SUPPLY_PARTS = {"timing_ua": 100.0, "sense_ua": 70.0, "column_cells_ua": 50.0, "decoder_ua": 30.0, "din_ua": 25.0,
                "delay_ua": 16.0, "replica_amp_ua": 10.0, "timing_cells_ua": 4.0, "array_cells_ua": 3.5,
                "outside_ua": 0.02}


def where_of(row, corner, sample=None):
    words = [corner] + [f"{name}={value}" for name, value in row.at.items()]
    if sample is not None:
        words += ["sample", str(sample)]
    return " ".join(words)


def make_run(folder):
    """Write a small sign-off run folder with a value for every row, and return its values by row."""
    corners, rows = load_configuration()
    values, items, notes = {}, [], []
    for index, row in enumerate(rows):
        if row.bench in PENDING_BENCHES:
            items.append({"name": row.name, "status": "fail", "text": "no bench yet", "pending": "not written yet"})
            continue
        if row.samples:
            values[row.name] = [(where_of(row, "tt", sample), 10.0 * index + sample) for sample in (3, 1, 2)]
        else:
            values[row.name] = [(where_of(row, corner), 10.0 * index + position)
                                for position, corner in enumerate(row.corners)]
        if row.stretch:
            notes.append(f"stretch row {row.name}, met: fine")
        else:
            items.append({"name": row.name, "status": "pass", "text": "fine"})

    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for name, entries in values.items():
        lines += [f"{name},{where},{value},x,configured" for where, value in entries]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    report = {"version": "1.6c", "name": "indigo_strobe", "verdict": "OPEN",
              "checks": {"spec": {"status": "open", "items": items, "notes": notes}}}
    (folder / "report.json").write_text(json.dumps(report))

    for position, corner in enumerate(corners):
        log = spec / "yield" / corner / "command.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"searching\ndesign_point_sigma = {36 + position}\npfail = 1.2500e-{300 + position}\n"
                       f"pfail_log10 = {-300 + position}\ninterval_ratio = 1.3\nsimulations = 250\n"
                       f"offset_sigma_mv = 15.5\nbitline_nominal_mv = 380\n")
    supply = folder / "supply" / "spec" / "supply" / "tt" / "run.log"
    supply.parent.mkdir(parents=True)
    total = sum(SUPPLY_PARTS.values())
    supply.write_text(f"supply_ua = {total}\n" + "".join(f"{name} = {value}\n" for name, value in SUPPLY_PARTS.items()))
    return values


def run_with_supply(folder, current):
    """Write a small sign-off run whose supply_current row reads current."""
    make_run(folder)
    values = folder / "spec" / "values.csv"
    lines = [f"supply_current,{line.split(',')[1]},{current},x,configured" if line.startswith("supply_current,")
             else line for line in values.read_text().splitlines()]
    values.write_text("\n".join(lines) + "\n")


def copy_datasheet(folder):
    path = folder / "datasheet.rst"
    shutil.copy(ROOT / "doc" / "datasheet.rst", path)
    return path


def block(text, name):
    begin = text.index(tables.BEGIN.format(name=name))
    return text[begin:text.index(tables.END.format(name=name))]


def run_tables(run, datasheet, *extra):
    return tables.main([str(run), "--commit", "1234abc", "--date", "2026-12-27", "--supply", str(run / "supply"),
                        "--supply-commit", "5678def", "--supply-date", "2026-12-27", "--datasheet", str(datasheet),
                        *extra])


def test_tables_from_a_run(tmp_path):
    print("tables: every block written from a run folder, with the run named")
    run = tmp_path / "run"
    values = make_run(run)
    datasheet = copy_datasheet(tmp_path)
    before = datasheet.read_text()
    assert run_tables(run, datasheet) == 0
    text = datasheet.read_text()

    timing = block(text, "timing")
    access = dict((where, value) for where, value in values["access"])
    assert f"{access['ss_cold']:.4g}" in timing
    assert "commit ``1234abc``, 2026-12-27" in timing

    spec = block(text, "spec")
    assert "1.2500e-300" in spec and "1.2500e-304" in spec
    assert "``model_agreement``" in spec and "open" in spec
    low, high = min(value for _, value in values["bitline_mismatch"]), max(value for _, value in values["bitline_mismatch"])
    assert f"{low:.4g} to {high:.4g}" in spec

    supply = block(text, "supply")
    assert "Data amplifiers (16)" in supply and "70.0" in supply
    assert block(text, "amplifier") == block(before, "amplifier")


@pytest.mark.parametrize("current, status", [(300.0, "missed with the FSM's 102 uA (about 402); met without it"),
                                             (240.0, "met")])
def test_supply_row_counts_the_fsm(tmp_path, current, status):
    print(f"tables: the supply row at {current} uA is judged with the FSM's clock current counted")
    run = tmp_path / "run"
    run_with_supply(run, current)
    datasheet = copy_datasheet(tmp_path)
    assert run_tables(run, datasheet) == 0
    text = datasheet.read_text()
    for name in ("spec", "supply"):
        rows = block(text, name).split("   * - ")
        supply = next(row for row in rows if row.startswith("``supply_current``"))
        assert supply.rstrip().endswith("- " + status)


@pytest.mark.parametrize("current, status", [(300.0, "**missed** with the FSM's 102 uA (about 402); met without it"),
                                             (240.0, "met"), (360.0, "**missed**")])
def test_results_table_supply_row(tmp_path, current, status):
    print(f"results: the README's supply row at {current} uA is judged with the FSM's clock current counted")
    run = tmp_path / "run"
    run_with_supply(run, current)
    row = next(line for line in results_table.table(run).splitlines() if line.startswith("| `supply_current`"))
    assert row.endswith(f"| {status} |")


def test_range_in_both_orders(tmp_path):
    print("tables: the sample range reads low to high whatever the order of the values")
    run = tmp_path / "run"
    make_run(run)
    csv = run / "spec" / "values.csv"
    lines = csv.read_text().splitlines()
    ordered = [line for line in lines if line.startswith("bitline_mismatch,")]
    for order in (ordered, ordered[::-1]):
        rest = [line for line in lines if not line.startswith("bitline_mismatch,")]
        csv.write_text("\n".join(rest + order) + "\n")
        folder = RunFolder(run)
        row = folder.row("bitline_mismatch")
        assert tables.cell_text(folder, row, "tt", {}).split(" to ") == [
            f"{min(v.value for v in folder.row_values(row.name)):.4g}",
            f"{max(v.value for v in folder.row_values(row.name)):.4g}"]


def test_missing_run_folder(tmp_path):
    print("tables: a missing run folder fails and leaves the datasheet alone")
    datasheet = copy_datasheet(tmp_path)
    before = datasheet.read_text()
    assert run_tables(tmp_path / "nothing", datasheet) == 1
    assert datasheet.read_text() == before


def test_supply_run_required(tmp_path):
    print("tables: a sign-off run without its supply run fails and leaves the datasheet alone")
    run = tmp_path / "run"
    make_run(run)
    datasheet = copy_datasheet(tmp_path)
    before = datasheet.read_text()
    assert tables.main([str(run), "--commit", "1234abc", "--date", "2026-12-27", "--datasheet", str(datasheet)]) == 1
    assert datasheet.read_text() == before


@pytest.mark.parametrize("damage", ["no report", "garbled report", "no values", "header", "empty", "number",
                                    "corner", "row", "status", "pfail", "supply part", "supply total", "supply sum"])
def test_garbled_run_fails(tmp_path, damage):
    print(f"tables: a run folder with {damage} fails")
    run = tmp_path / "run"
    make_run(run)
    csv = run / "spec" / "values.csv"
    report = run / "report.json"
    if damage == "no report":
        report.unlink()
    elif damage == "garbled report":
        report.write_text(report.read_text()[:40])
    elif damage == "no values":
        csv.unlink()
    elif damage == "header":
        csv.write_text(csv.read_text().replace("row,where,value", "row,place,value", 1))
    elif damage == "empty":
        csv.write_text("row,where,value,unit,netlist\n")
    elif damage == "number":
        csv.write_text(csv.read_text().replace("\naccess,ss_cold,", "\naccess,ss_cold,nan", 1))
    elif damage == "corner":
        csv.write_text(csv.read_text().replace("\naccess,ss_cold,", "\naccess,nokit_cold,", 1))
    elif damage == "row":
        csv.write_text(csv.read_text() + "unknown_row,tt,1,x,configured\n")
    elif damage == "status":
        data = json.loads(report.read_text())
        data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"] if item["name"] != "access"]
        report.write_text(json.dumps(data))
    elif damage == "pfail":
        log = run / "spec" / "yield" / "ff_hot" / "command.log"
        log.write_text(log.read_text().replace("pfail = 1.2500e-302", "pfail = garbled"))
    elif damage == "supply part":
        log = run / "supply" / "spec" / "supply" / "tt" / "run.log"
        log.write_text(log.read_text().replace("sense_ua", "sense_u"))
    elif damage == "supply total":
        log = run / "supply" / "spec" / "supply" / "tt" / "run.log"
        log.write_text(log.read_text().replace("supply_ua = ", "supply_ua = 1"))
    elif damage == "supply sum":
        log = run / "supply" / "spec" / "supply" / "tt" / "run.log"
        log.write_text(log.read_text().replace("decoder_ua = 30.0", "decoder_ua = 31.0"))
    datasheet = copy_datasheet(tmp_path)
    before = datasheet.read_text()
    assert run_tables(run, datasheet) == 1
    assert datasheet.read_text() == before


def test_block_markers(tmp_path):
    print("tables: a datasheet without a block's end line fails")
    run = tmp_path / "run"
    make_run(run)
    datasheet = copy_datasheet(tmp_path)
    datasheet.write_text(datasheet.read_text().replace(tables.END.format(name="spec"), ""))
    assert run_tables(run, datasheet) == 1


def write_amplifier_runs(folder, offsets, wrong):
    corners, _ = load_configuration()
    for corner in corners:
        (folder / "corners" / "spec" / "sense" / corner).mkdir(parents=True)
        (folder / "corners" / "spec" / "sense" / corner / "run.log").write_text("decision = 1.8\noffset_mv = -2.5\n")
        noise = folder / "corners" / "spec" / "sense_noise" / corner
        noise.mkdir(parents=True)
        (noise / "run.log").write_text("latch_v = 0.77\n")
        (noise / "post.log").write_text("input_noise_mv = 1.37\ninput_noise_density_nv = 13.7\ntransconductance_ms = 0.71\n"
                                        "band_low_hz = 1000\nband_high_hz = 1.413e+09\n")
    for sample, (offset, errors) in enumerate(zip(offsets, wrong), 1):
        path = folder / "samples" / "spec" / "sense" / f"tt_sample_{sample}"
        path.mkdir(parents=True)
        (path / "run.log").write_text(f"decision = 1.8\ndecision = 0.0\noffset_mv = {offset}\nsign_errors = {errors}\n")


def test_amplifier_block(tmp_path):
    print("tables: offsets of -10 and +10 mV give a sigma of 14.1 mV, one sample wrong")
    run = tmp_path / "run"
    make_run(run)
    write_amplifier_runs(tmp_path, [-10, 10], [1, 0])
    datasheet = copy_datasheet(tmp_path)
    assert run_tables(run, datasheet, "--amplifier-corners", str(tmp_path / "corners"), "--amplifier-samples",
                      str(tmp_path / "samples"), "--amplifier-commit", "5678def", "--amplifier-date", "2026-12-27") == 0
    amplifier = block(datasheet.read_text(), "amplifier")
    assert "sigma of 14.1 mV" in amplifier and "1 of the samples" in amplifier
    assert "1.37" in amplifier and "-2.5" in amplifier and "5678def" in amplifier


def test_amplifier_block_without_its_noise(tmp_path):
    print("tables: an amplifier folder without its noise figure fails")
    run = tmp_path / "run"
    make_run(run)
    write_amplifier_runs(tmp_path, [-10, 10], [1, 0])
    (tmp_path / "corners" / "spec" / "sense_noise" / "sf_hot" / "post.log").write_text("transconductance_ms = 0.71\n")
    datasheet = copy_datasheet(tmp_path)
    assert run_tables(run, datasheet, "--amplifier-corners", str(tmp_path / "corners"), "--amplifier-samples",
                      str(tmp_path / "samples"), "--amplifier-commit", "5678def", "--amplifier-date", "2026-12-27") == 1


def test_figure_printed_twice(tmp_path):
    print("figures: a name printed twice with different values cannot be used")
    log = tmp_path / "run.log"
    log.write_text("decision = 1.8\ndecision = 0.0\noffset_mv = 3\nresolve = 1e-10 targ= 2e-9\n")
    figures = read_figures(log)
    assert figures["decision"] is None and figures["offset_mv"] == 3 and "resolve" not in figures


def test_butterfly_and_estimator(tmp_path):
    print("plots: butterfly curves and estimator figures read, missing ones fail")
    run = tmp_path / "run"
    make_run(run)
    with pytest.raises(RunError):
        plots.butterfly(run)
    folder = run / "spec" / "snm" / plots.BUTTERFLY_RUN
    folder.mkdir(parents=True)
    points = [i / 10 for i in range(11)]
    (folder / "curve_qb_vs_q.txt").write_text("".join(f"{x} {1 - x}\n" for x in points))
    (folder / "curve_q_vs_qb.txt").write_text("".join(f"{x} {1 - x}\n" for x in points))
    (folder / "post.log").write_text("read_snm_mv = 413.01\n")
    first, second, snm = plots.butterfly(run)
    assert snm == pytest.approx(413.01)
    assert first[0][0] == 0 and second[1][0] == 0

    found = plots.estimator_corners(run)
    assert list(found) == list(plots.CORNERS)
    assert found["sf_hot"]["pfail_text"] == "1.2500e-304"
    shutil.rmtree(run / "spec" / "yield")
    with pytest.raises(RunError):
        plots.estimator_corners(run)


def write_sweep(path, failed=(), header="# Generated by make model-sweep on commit 1234abc, 2026-12-27; do not edit."):
    """Write a model sweep with a run at every corner's condition and at 1.8 V 25 C for each process."""
    corners, _ = load_configuration()
    keys = {(entry["process"], float(entry["vdd"]), float(entry["temp"])) for entry in corners.values()}
    keys |= {(process, 1.8, 25.0) for process in plots.PROCESSES}
    columns = ["process", "vdd_v", "temp_c", "status"] + list(plots.SWEEP_NUMBERS) + [
        f"{kind}_code{code}_{unit}" for code in range(16) for kind, unit in (("access", "ns"), ("bitline", "mv"))]
    lines = [header, ",".join(columns)]
    for index, (process, vdd, temp) in enumerate(sorted(keys)):
        if (process, vdd, temp) in failed:
            lines.append(",".join([process, f"{vdd:g}", f"{temp:g}", "simulation failed"] + [""] * (len(columns) - 4)))
            continue
        numbers = [index % 13 + 1, 0, 300 + index, 2 + index / 10]
        for code in range(16):
            numbers += [2 + code / 10, 100 + 20 * code]
        lines.append(",".join([process, f"{vdd:g}", f"{temp:g}", "ok"] + [f"{n:g}" for n in numbers]))
    path.write_text("\n".join(lines) + "\n")


def test_model_sweep(tmp_path):
    print("plots: the model sweep names its run and gives every corner's codes")
    path = tmp_path / "model_sweep.csv"
    write_sweep(path, failed={("tt", 1.8, 25.0)})
    name, runs = plots.model_sweep(path)
    assert name == "make model-sweep, commit 1234abc, 2026-12-27"
    assert runs[("tt", 1.8, 25.0)] is None
    ss = runs[("ss", 1.62, -40.0)]
    assert ss["bitline_mv"][0] == 100 and ss["bitline_mv"][15] == 400 and ss["access_ns"][15] == pytest.approx(3.5)
    found = plots.corner_runs(runs)
    assert found["tt"] is None and found["ss_cold"] is ss

    write_sweep(path, header="# Generated by make model-sweep on commit 1234abc with uncommitted changes to the "
                             "benches, 2026-12-27; do not edit.")
    name, _ = plots.model_sweep(path)
    assert name == "make model-sweep, commit 1234abc with uncommitted changes to the benches, 2026-12-27"


def test_model_sweep_garbled(tmp_path):
    print("plots: a sweep without its run, a corner, a column or a number fails")
    path = tmp_path / "model_sweep.csv"
    write_sweep(path, header="process comment")
    with pytest.raises(RunError):
        plots.model_sweep(path)

    write_sweep(path)
    lines = path.read_text().splitlines()
    dropped = [line for line in lines if not line.startswith("sf,1.98,105,")]
    path.write_text("\n".join(dropped) + "\n")
    with pytest.raises(RunError):
        plots.corner_runs(plots.model_sweep(path)[1])

    path.write_text("\n".join([lines[0], lines[1].replace(",access_code15_ns", ",access_code15")] + lines[2:]) + "\n")
    with pytest.raises(RunError):
        plots.model_sweep(path)

    path.write_text("\n".join(lines[:2] + [lines[2].replace(",ok,", ",ok,x", 1)] + lines[3:]) + "\n")
    with pytest.raises(RunError):
        plots.model_sweep(path)

    path.write_text("\n".join(lines[:2] + [lines[2].replace(lines[2].split(",")[0], "nokit", 1)] + lines[3:]) + "\n")
    with pytest.raises(RunError):
        plots.model_sweep(path)

    path.write_text("\n".join(lines + [lines[2]]) + "\n")
    with pytest.raises(RunError):
        plots.model_sweep(path)

    with pytest.raises(RunError):
        plots.model_sweep(tmp_path / "nothing.csv")


def test_nothing_to_write(tmp_path):
    print("tables: no run and no amplifier runs, or a run without its name, fail")
    datasheet = copy_datasheet(tmp_path)
    assert tables.main(["--datasheet", str(datasheet)]) == 1
    run = tmp_path / "run"
    make_run(run)
    assert tables.main([str(run), "--datasheet", str(datasheet)]) == 1


def test_amplifier_block_alone(tmp_path):
    print("tables: the amplifier block alone leaves the run's blocks as they are")
    write_amplifier_runs(tmp_path, [-4, 2, 5], [0, 0, 0])
    datasheet = copy_datasheet(tmp_path)
    before = datasheet.read_text()
    assert tables.main(["--datasheet", str(datasheet), "--amplifier-corners", str(tmp_path / "corners"),
                        "--amplifier-samples", str(tmp_path / "samples"), "--amplifier-commit", "5678def",
                        "--amplifier-date", "2026-12-27"]) == 0
    after = datasheet.read_text()
    assert block(after, "spec") == block(before, "spec")
    assert "sigma of 4.6 mV" in block(after, "amplifier") and "0 of the samples" in block(after, "amplifier")
