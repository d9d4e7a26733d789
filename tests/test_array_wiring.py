"""Bench arrays against the drawn array's wiring"""
import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
import array_coupling  # noqa: E402
import gen_array  # noqa: E402

ARRAYS = {"array_wired": None, "array_replica": "replica", "array_critical": "critical"}
UNITS = {"f": 1.0, "a": 1e-3}


def capacitors(text):
    """Return the capacitors of a generated array as (first net, second net, fF)."""
    found = []
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0][0] == "c":
            value = re.fullmatch(r"(-?[0-9.]+)([fa])", fields[3])
            assert value, f"unparsed capacitor: {line}"
            found.append((fields[1], fields[2], float(value[1]) * UNITS[value[2]]))
    return found


def line_totals(text, wiring):
    """Return each port line's wiring in a generated array: its cells' own and its capacitors, less junctions."""
    cells = wiring["cells"]
    totals = {net: 0.0 for net in wiring["drawn"]}
    kept_rows = {}
    for line in text.splitlines():
        match = re.match(r"xc(\d+)_(\d+) ", line)
        if match:
            row, column = int(match[1]), int(match[2])
            totals[f"bl{column}"] += cells["bitcell"]["bl"]
            totals[f"blb{column}"] += cells["bitcell"]["blb"]
            totals[f"wl{row}"] += cells["bitcell"]["wl"]
            kept_rows.setdefault(column, 0)
            kept_rows[column] += 1
        elif re.match(r"xr\d+ ", line):
            totals[f"wl{line.split()[3][2:]}"] += cells["replica_cell"]["wl"]
        if re.match(r"x(r|l[ab])\d+ ", line):
            totals["rbl"] += cells["replica_cell"]["bl"]
            totals["rblb"] += cells["replica_cell"]["blb"]
    for first, second, value in capacitors(text):
        for net in (first, second):
            if net in totals:
                totals[net] += value
    for column in range(gen_array.COLUMNS):
        left_out = gen_array.ROWS - kept_rows.get(column, 0)
        totals[f"bl{column}"] -= left_out * gen_array.JUNCTION_FF
        totals[f"blb{column}"] -= left_out * gen_array.JUNCTION_FF
    return totals


def test_committed_arrays_are_the_writers_output():
    print("arrays: each committed bench array is what cells/gen_array.py writes from cells/array_wiring.json")
    assert (ROOT / "cells" / "array.spice").read_text() == gen_array.netlist()
    for name, reduction in ARRAYS.items():
        assert (ROOT / "cells" / f"{name}.spice").read_text() == gen_array.netlist(reduction, True), name


@pytest.mark.parametrize("name", ARRAYS)
def test_line_totals_are_drawn(name):
    print(f"arrays: every port line of {name} carries the drawn array's wiring within rounding")
    wiring = json.loads(Path(gen_array.WIRING).read_text())
    totals = line_totals(gen_array.netlist(ARRAYS[name], True), wiring)
    for net, drawn in wiring["drawn"].items():
        assert totals[net] == pytest.approx(drawn, abs=0.04), net


def test_replica_couplings_carried():
    print("arrays: the replica deck's array couples rbl to rblb and to blb15 as drawn, less the cells' own")
    wiring = json.loads(Path(gen_array.WIRING).read_text())
    drawn = {frozenset(pair[:2]): pair[2] for pair in wiring["coupling"]}
    found = {frozenset((first, second)): value for first, second, value in capacitors(gen_array.netlist("replica", True))
             if first != "vss" and second != "vss"}
    inside = gen_array.REPLICA_CELLS * wiring["cells"]["replica_cell"]["bl_blb"]
    assert found[frozenset(("rbl", "rblb"))] == pytest.approx(drawn[frozenset(("rbl", "rblb"))] - inside, abs=0.01)
    assert found[frozenset(("rbl", "blb15"))] == pytest.approx(drawn[frozenset(("rbl", "blb15"))], abs=0.01)
    assert found[frozenset(("bl1", "blb0"))] == pytest.approx(drawn[frozenset(("bl1", "blb0"))], abs=0.01)


def test_reduced_array_needs_wiring():
    print("arrays: a reduced array without the drawn wiring is refused")
    with pytest.raises(ValueError):
        gen_array.netlist("replica", False)


def fake_extraction(folder, rbl_blb15=0.3):
    """Write three small extractions: every port line with 1 fF to vss, and a few couplings."""
    nets = [f"wl{row}" for row in range(16)] + [f"{side}{column}" for column in range(16) for side in ("bl", "blb")]
    nets += ["rbl", "rblb"]
    lines = ["* fake array"] + [f"C{index} {net} vss 1e-15" for index, net in enumerate(nets)]
    lines += ["Cw1 blb15 rbl " + f"{rbl_blb15 * 1e-15:g}", "Cw2 rbl rblb 5e-15", "Cw3 rbl net_1_2 0.5e-15"]
    (folder / "array.spice").write_text("\n".join(lines) + "\n")
    cell = "* fake cell\nC0 bl vss 0.5e-15\nC1 blb vss 0.5e-15\nC2 wl vss 1e-15\nC3 bl blb 0.04e-15\n"
    (folder / "bitcell.spice").write_text(cell)
    (folder / "replica_cell.spice").write_text(cell)


def test_coupling_from_extractions(tmp_path, monkeypatch):
    print("coupling: line totals and bitline couplings read from the extractions, inner nets left out of the couplings")
    fake_extraction(tmp_path)
    output = tmp_path / "wiring.json"
    monkeypatch.setattr(sys, "argv", ["array_coupling", str(output), "--extracted", str(tmp_path)])
    assert array_coupling.main() == 0
    data = json.loads(output.read_text())
    assert data["drawn"]["rbl"] == pytest.approx(1 + 0.3 + 5 + 0.5)
    assert ["blb15", "rbl", 0.3] in data["coupling"] and ["rbl", "rblb", 5.0] in data["coupling"]
    assert not any("net_1_2" in pair for pair in data["coupling"])
    assert data["cells"]["bitcell"]["bl"] == pytest.approx(0.54)


def test_coupling_refuses_an_empty_extraction(tmp_path, monkeypatch):
    print("coupling: an extraction with no capacitors fails")
    fake_extraction(tmp_path)
    (tmp_path / "array.spice").write_text("* nothing\n")
    monkeypatch.setattr(sys, "argv", ["array_coupling", str(tmp_path / "wiring.json"), "--extracted", str(tmp_path)])
    with pytest.raises(SystemExit):
        array_coupling.main()
    assert not (tmp_path / "wiring.json").exists()


def test_coupling_refuses_a_line_without_wiring(tmp_path, monkeypatch):
    print("coupling: a port line with no wiring in the array's extraction fails")
    fake_extraction(tmp_path)
    text = (tmp_path / "array.spice").read_text().replace(" wl7 vss", " net_9 vss")
    (tmp_path / "array.spice").write_text(text)
    monkeypatch.setattr(sys, "argv", ["array_coupling", str(tmp_path / "wiring.json"), "--extracted", str(tmp_path)])
    with pytest.raises(SystemExit):
        array_coupling.main()
