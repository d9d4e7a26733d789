# Calibration FSM tests

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "cal_fsm.sv"
COSIM_LIBRARY = ROOT / "build" / "cosim" / "cal_fsm_cosim.so"
COSIM_DECK = CASES / "cal_fsm_cosim.cir"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S.*?)\s*$")
ERROR_LINE = re.compile(r"\berror\b|\bfailed\b|cannot open", re.IGNORECASE)

# Expected smoke figures, in code units, logic levels and cycles
RESOLVED_HIGH = {
    "code_trial1": 15, "code_trial2": 7, "code_trial3": 3, "code_trial4": 1, "code_trial5": 0,
    "req_trial1": 1, "req_trial2": 1, "req_trial3": 1, "req_trial4": 1, "req_trial5": 1,
    "req_gap": 0, "busy_cal": 1, "cal_cycles": 11,
    "busy_end": 0, "done_end": 1, "fail_end": 1, "cal_code": 15,
    "code_pins": 3, "code_final": 15,
}
RESOLVED_LOW = {
    "code_trial1": 15, "code_trial2": 3, "code_trial3": 3, "code_trial4": 3, "code_trial5": 3,
    "req_trial1": 1, "req_trial2": 0, "req_trial3": 0, "req_trial4": 0, "req_trial5": 0,
    "req_gap": 0, "busy_cal": 1, "cal_cycles": 3,
    "busy_end": 0, "done_end": 1, "fail_end": 1, "cal_code": 15,
    "code_pins": 3, "code_final": 15,
}


def require_tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def parse_figures(text, names):
    """Return {name: value} for every name printed as 'name = number'.

    A missing, repeated, non-numeric or non-finite value raises ValueError.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text_value = match.groups()
        if name in figures:
            raise ValueError(f"{name} printed twice")
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"{name} has an unreadable value {text_value!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite ({text_value})")
        figures[name] = value
    missing = sorted(set(names) - set(figures))
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return figures


def check_simulator_log(text):
    problems = [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]
    assert not problems, "simulator reported:\n" + "\n".join(problems)


def test_parse_figures_rejects_bad_output():
    names = ["cal_code", "cal_cycles"]
    good = "Doing analysis\ncal_code = 1.500000e+01\ncal_cycles = 1.100000e+01\n"
    assert parse_figures(good, names) == {"cal_code": 15.0, "cal_cycles": 11.0}
    print("parse: good output read")

    bad_outputs = {
        "missing": "cal_code = 1.500000e+01\n",
        "garbled": "cal_code = 1.5000#0e+01\ncal_cycles = 1.100000e+01\n",
        "empty value": "cal_code =\ncal_cycles = 1.100000e+01\n",
        "not finite": "cal_code = nan\ncal_cycles = 1.100000e+01\n",
        "repeated": "cal_code = 1.5e+01\ncal_code = 1.5e+01\ncal_cycles = 1.1e+01\n",
        "no output": "",
    }
    for label, text in bad_outputs.items():
        with pytest.raises(ValueError):
            parse_figures(text, names)
        print(f"parse: {label} output rejected")

    with pytest.raises(AssertionError):
        check_simulator_log("Error: measure  m_done_at  when(WHEN) : out of interval\n")
    print("parse: simulator error line rejected")


def test_fsm_iverilog(tmp_path):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = tmp_path / "cal_fsm_tb.vvp"
    print("iverilog: compiling testbench")
    compiled = subprocess.run(
        [iverilog, "-g2012", "-o", str(image), str(CASES / "cal_fsm_tb.sv"), str(RTL)],
        capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    print("iverilog: running testbench")
    run = subprocess.run([vvp, "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    for line in run.stdout.splitlines():
        if line.startswith(("threshold", "case", "ERROR")):
            print("  " + line)
    assert run.returncode == 0, run.stdout + run.stderr

    figures = parse_figures(run.stdout, ["checks", "errors"])
    print(f"iverilog: {figures['checks']:.0f} checks, {figures['errors']:.0f} errors")
    assert figures["errors"] == 0
    # Every threshold 0..16 runs twice, so far fewer checks means a case was lost
    assert figures["checks"] >= 2000
    thresholds = {int(match) for match in re.findall(r"^threshold\s+(\d+):", run.stdout, re.M)}
    assert thresholds == set(range(17))


@pytest.mark.parametrize("label, expected", [("resolved_high", RESOLVED_HIGH),
                                              ("resolved_low", RESOLVED_LOW)])
def test_fsm_cosim(label, expected):
    ngspice = require_tool("ngspice")
    assert COSIM_LIBRARY.is_file(), f"{COSIM_LIBRARY} missing, run make cosim"

    command = [ngspice, "-b", str(COSIM_DECK)]
    if label == "resolved_low":
        command[1:1] = ["-D", "resolved_low"]
    print(f"ngspice: {label}")
    run = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log
    check_simulator_log(log)

    figures = parse_figures(run.stdout, list(expected))
    for name, value in expected.items():
        print(f"  {name} = {figures[name]:g} (expected {value})")
    for name, value in expected.items():
        assert abs(figures[name] - value) < 0.05, f"{label}: {name} = {figures[name]}, expected {value}"
