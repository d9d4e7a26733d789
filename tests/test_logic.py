# Logic bench and reset test

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from logic.results import CASES, OutputError, bench_failures, reset_unknowns

ROOT = Path(__file__).resolve().parents[1]
CASE_DIR = ROOT / "tests" / "cases"
LOGS = CASE_DIR / "logic"
FIGURES = LOGS / "figures"

# Smallest resolving code that each made-up figure file is written for
KNOWN_CODES = {"tt": 4, "ss_cold": 9, "ff_hot": 1, "fs_cold": 13, "sf_hot": 15}


def log(name):
    return (LOGS / name).read_text()


def test_bench_output_read():
    print("bench: passing run has no failing case")
    assert bench_failures(log("bench_pass.log")) == []

    print("bench: every failing case of the planted FSM is counted")
    assert bench_failures(log("bench_fail.log")) == [
        "calibration", "code_sel_during_calibration", "reset_mid_calibration", "reset_mid_access",
        "access_during_calibration", "search_every_threshold"]


def test_bench_output_rejected():
    text = log("bench_pass.log")
    bad = {
        "empty": "",
        "no finish": text.replace("$finish called", "stopped"),
        "missing case": text.replace("case write_read: pass\n", ""),
        "repeated case": text.replace("case write_read: pass\n", "case write_read: pass\ncase write_read: pass\n"),
        "unknown case": text.replace("case write_read: pass", "case write_reads: pass"),
        "garbled verdict": text.replace("case write_read: pass", "case write_read: passed"),
        "count too low": log("bench_fail.log").replace("failures = 6", "failures = 5"),
        "count missing": text.replace("failures = 0\n", ""),
        "count garbled": text.replace("failures = 0", "failures = O"),
        "count repeated": text.replace("failures = 0\n", "failures = 0\nfailures = 0\n"),
    }
    for label, output in bad.items():
        print(f"bench: {label} output rejected")
        assert output != text or label == "empty"
        with pytest.raises(OutputError):
            bench_failures(output)


def test_reset_output_read():
    print("reset: clean run has no unknown output")
    assert reset_unknowns(log("reset_pass.log")) == []
    print("reset: the unreset code is counted")
    assert reset_unknowns(log("reset_unknown.log")) == ["cal_code"]


def test_reset_output_rejected():
    text = log("reset_unknown.log")
    bad = {
        "empty": "",
        "no finish": text.replace("$finish called", "stopped"),
        "no checks": re.sub(r"reset test: \d+ checks\n", "", text),
        "too few checks": re.sub(r"reset test: \d+ checks", "reset test: 3 checks", text),
        "count unlike the list": text.replace("unknown_outputs = 1", "unknown_outputs = 0"),
        "count missing": text.replace("unknown_outputs = 1\n", ""),
        "count garbled": text.replace("unknown_outputs = 1", "unknown_outputs = 1.0"),
    }
    for label, output in bad.items():
        print(f"reset: {label} output rejected")
        with pytest.raises(OutputError):
            reset_unknowns(output)


def planted(tmp_path, patch):
    """Return a copy of the FSM with a deliberate bug applied."""
    copy = tmp_path / "planted"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(ROOT / "rtl" / "cal_fsm.sv", copy / "rtl")
    with open(CASE_DIR / patch) as stream:
        subprocess.run(["patch", "-s", "-p1", "-d", str(copy)], stdin=stream, check=True)
    return copy / "rtl" / "cal_fsm.sv"


def run_logic(tmp_path, rtl=None):
    command = [sys.executable, "-m", "logic", "--parameters", str(FIGURES)]
    if rtl is not None:
        command += ["--rtl", str(rtl)]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    figures = dict(re.findall(r"^(failures|unknown_outputs) = (\d+)$", run.stdout, re.M))
    assert set(figures) == {"failures", "unknown_outputs"}
    return run.stdout, int(figures["failures"]), int(figures["unknown_outputs"])


def test_logic_command_known_codes(tmp_path):
    print("command: made-up figures give their known codes, every case passes")
    output, failures, unknown = run_logic(tmp_path)
    for corner, code in KNOWN_CODES.items():
        assert f"corner {corner}: smallest resolving code {code}\n" in output
        assert f"corner {corner}: cal_code {code} cal_fail 0 after 11 cycles" in output
    assert (failures, unknown) == (0, 0)


def test_logic_command_catches_last_failing_code(tmp_path):
    print("command: an FSM that keeps the last failing code fails at every corner")
    output, failures, unknown = run_logic(tmp_path, planted(tmp_path, "cal_fsm_last_failing_code.patch"))
    failing = re.findall(r"^logic: failing case (\w+)/(\w+)$", output, re.M)
    assert failures == len(failing) > 0
    for corner in KNOWN_CODES:
        assert (corner, "calibration") in failing
        assert (corner, "search_every_threshold") in failing
    assert unknown == 0


def test_logic_command_catches_unreset_code(tmp_path):
    print("command: an FSM that leaves cal_code out of reset shows an unknown output")
    output, failures, unknown = run_logic(tmp_path, planted(tmp_path, "cal_fsm_code_without_reset.patch"))
    assert unknown == 1
    assert "logic: unknown output after reset: cal_code" in output


def test_logic_command_missing_figures_fail(tmp_path):
    print("command: a folder without figures fails")
    command = [sys.executable, "-m", "logic", "--parameters", str(tmp_path / "none")]
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
    assert run.returncode != 0
    assert "model figures missing" in run.stderr
