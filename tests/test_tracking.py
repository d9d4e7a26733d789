# Carried calibration tests

import re
import subprocess
from pathlib import Path

import pytest

from measure import tracking
from measure.wrdata import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "tracking"
LOW_CARRY = "1.98/-40:1.62/105"
HIGH_CARRY = "1.62/105:1.98/-40"
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)


def case_lines(name):
    """Lines of a case file, without comments and blank lines."""
    lines = [line.strip() for line in (CASES / name).read_text().splitlines()]
    return [line for line in lines if line and not line.startswith("#")]


def fake_benches():
    """Calibration codes and read figures from carries.txt, and a log of the runs asked for."""
    codes, figures = {}, {}
    for line in case_lines("carries.txt"):
        fields = line.split()
        if fields[0] == "calibrate" and len(fields) == 3:
            codes[tracking.condition(fields[1])] = int(fields[2])
        elif fields[0] == "read" and len(fields) == 4:
            figures[tracking.condition(fields[1]), int(fields[2])] = float(fields[3])
        else:
            raise ValueError(f"carries.txt: cannot read {line!r}")
    runs = []

    def calibrate(folder, header, netlist, vdd, temp):
        runs.append(("calibrate", vdd, temp))
        return codes[vdd, temp]

    def read_at(folder, header, netlist, vdd, temp, code):
        runs.append(("read", vdd, temp, code))
        return {"bitline_mv": figures[(vdd, temp), code]}

    return calibrate, read_at, runs


def set_bench(monkeypatch, tmp_path, header):
    monkeypatch.setenv("SIGNOFF_HEADER", str(CASES / header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def figures_printed(text):
    """Every 'name = value' line, in order."""
    return FIGURE_LINE.findall(text)


@pytest.mark.parametrize("carries", [[LOW_CARRY, HIGH_CARRY], [HIGH_CARRY, LOW_CARRY]],
                         ids=["low_first", "low_last"])
def test_lowest_carry_chosen(carries, monkeypatch, tmp_path, capsys):
    calibrate, read_at, runs = fake_benches()
    monkeypatch.setattr(tracking, "calibrate", calibrate)
    monkeypatch.setattr(tracking, "read_at", read_at)
    set_bench(monkeypatch, tmp_path, "header.spice")

    print(f"tracking: carries {' '.join(carries)}")
    status = tracking.main(carries)
    output = capsys.readouterr().out
    assert status == 0, output

    # check each carry's figure and the worst
    figures = dict(figures_printed(output))
    expected = {LOW_CARRY: 306.4, HIGH_CARRY: 522.7}
    for number, carry in enumerate(carries):
        assert float(figures[f"carry_{number}_mv"]) == pytest.approx(expected[carry])
    assert [name for name, _ in figures_printed(output)].count("bitline_mv") == 1
    assert float(figures["bitline_mv"]) == pytest.approx(306.4)
    assert sorted(run for run in runs if run[0] == "calibrate") == [("calibrate", 1.62, 105.0), ("calibrate", 1.98, -40.0)]
    print(f"tracking: bitline_mv = {figures['bitline_mv']} from {len(runs)} fake runs")


def test_header_moved():
    header = (CASES / "header.spice").read_text()
    moved = tracking.header_at(header, 1.62, 105)
    assert re.findall(r"(?m)^\.temp .*$", moved) == [".temp 105"]
    assert re.findall(r"(?m)^\.param vdd=.*$", moved) == [".param vdd=1.62"]
    assert moved.replace(".temp 105", ".temp 25").replace(".param vdd=1.62", ".param vdd=1.8") == header
    print("header: moved to 1.62 V 105 C")


@pytest.mark.parametrize("header", ["header_no_temp.spice", "header_two_temps.spice"])
def test_header_refused(header, monkeypatch, tmp_path, capsys):
    with pytest.raises(MeasureError, match=r"\.temp"):
        tracking.header_at((CASES / header).read_text(), 1.62, 105)

    # check that the command stops before any simulation
    simulations = []
    monkeypatch.setattr(tracking.subprocess, "run", lambda *arguments, **options: simulations.append(arguments))
    set_bench(monkeypatch, tmp_path, header)
    status = tracking.main([LOW_CARRY])
    captured = capsys.readouterr()
    assert status != 0
    assert simulations == []
    assert ".temp" in captured.err
    assert "bitline_mv" not in captured.out
    print(f"header: {header} refused")


@pytest.mark.parametrize("carry", case_lines("garbled_carries.txt"))
def test_garbled_carry_refused(carry, monkeypatch, tmp_path, capsys):
    calibrate, read_at, runs = fake_benches()
    monkeypatch.setattr(tracking, "calibrate", calibrate)
    monkeypatch.setattr(tracking, "read_at", read_at)
    set_bench(monkeypatch, tmp_path, "header.spice")

    with pytest.raises(SystemExit) as stop:
        tracking.main(carry.split())
    captured = capsys.readouterr()
    assert stop.value.code not in (0, None)
    assert "VDD/TEMP" in captured.err
    assert runs == []
    print(f"carry: {carry!r} refused")


def test_ngspice_failure_stops(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(tracking.subprocess, "run", lambda *arguments, **options: subprocess.CompletedProcess(arguments, 1))
    set_bench(monkeypatch, tmp_path, "header.spice")
    status = tracking.main([LOW_CARRY])
    captured = capsys.readouterr()
    assert status != 0
    assert "ngspice exited with 1" in captured.err
    assert "bitline_mv" not in captured.out
    print("ngspice: failed run stops the command")
