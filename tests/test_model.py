# Model bench tests

import shutil
from pathlib import Path

import numpy as np
import pytest

from measure.wrdata import MeasureError
from model import analysis, blocks, collect, command, montecarlo, parameters, simulate, transistors

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TYPICAL = CASES / "model_params" / "tt.txt"
SUPPLY = 1.8


def require_tool(name):
    if shutil.which(name) is None:
        pytest.fail(f"{name} not found on PATH")


def edge(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    print("parameters: every figure written and read back")
    figures = parameters.read(TYPICAL)
    path = tmp_path / "copy.txt"
    parameters.write(path, figures, ["a comment line"])
    assert parameters.read(path) == pytest.approx(figures, rel=1e-5)
    assert path.read_text().startswith("# a comment line\n")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("decision_tau_ns", "# decision_tau_ns"), "no value"),
    (lambda text: text + "pulse_ns_3 0.25\n", "twice"),
    (lambda text: text.replace("output_ns ", "output_ns x"), "no number"),
    (lambda text: text + "pulse_ns_16 0.3\n", "unknown"),
    (lambda text: text.replace("offset_sigma_mv ", "offset_sigma_mv nan #"), "not a 'name value' line"),
    (lambda text: text + "offset_multiple inf\n", "twice"),
])
def test_parameter_file_rejects_bad_lines(tmp_path, change, message):
    print(f"parameters: a bad file is refused ({message})")
    path = tmp_path / "bad.txt"
    path.write_text(change(TYPICAL.read_text()))
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.read(path)


def test_parameter_write_refuses_a_gap(tmp_path):
    print("parameters: a figure left out is not written")
    figures = parameters.read(TYPICAL)
    del figures["replica_offset_mv"]
    with pytest.raises(parameters.ParameterError):
        parameters.write(tmp_path / "gap.txt", figures)


# Model with Icarus

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    require_tool("iverilog")
    require_tool("vvp")
    folder = tmp_path_factory.mktemp("model")
    simulate.build(folder)
    return folder


def test_model_calibrates_on_typical_figures(built):
    print("model: calibration and reads on the typical corner's figures")
    shutil.copy(TYPICAL, built / command.PARAMETER_FILE)
    found = simulate.run(built)
    figures = parameters.read(TYPICAL)
    code = int(found["cal_code"])
    assert found["cal_fail"] == 0 and 1 <= code <= 13
    assert found["cal_cycles"] <= 12
    # the replica resolves at the code found and not at the one below
    assert found["replica_calibrated_mv"] > figures["replica_offset_mv"]
    assert found[f"replica_code{code - 1}_mv"] <= figures["replica_offset_mv"]
    # access is the sum of its terms at the calibrated code
    pulse = figures[f"pulse_ns_{code}"]
    differential = figures["bitline_slew_mv_per_ns"] * pulse
    expected = (figures["clk_to_wordline_ns"] + pulse + figures["wordline_off_to_sae_ns"] + figures["decision_ns"]
                + figures["decision_tau_ns"] * np.log(figures["decision_reference_mv"] / differential)
                + figures["output_ns"])
    assert found["access_calibrated_ns"] == pytest.approx(expected, abs=2e-3)
    assert found["bitline_calibrated_mv"] == pytest.approx(differential, rel=1e-4)
    assert found["access_code0_ns"] < found["access_code15_ns"]


def test_model_replica_shift_forces_the_ends(built):
    print("model: a replica that never resolves fails calibration with code 15")
    shutil.copy(TYPICAL, built / command.PARAMETER_FILE)
    text = (built / command.PARAMETER_FILE).read_text()
    figures = parameters.read(TYPICAL)
    never = text.replace(f"replica_offset_mv {figures['replica_offset_mv']:.6g}", "replica_offset_mv 1000")
    (built / command.PARAMETER_FILE).write_text(never)
    found = simulate.run(built)
    assert found["cal_fail"] == 1 and found["cal_code"] == 15


@pytest.mark.parametrize("change", [
    lambda text: text.replace("decision_tau_ns", "decision_time_ns"),
    lambda text: text.replace("replica_offset_mv ", "replica_offset_mv x"),
    lambda text: text.replace("pulse_ns_7 ", "pulse_ns_7 0.3 0.4 #"),
    lambda text: text + "clk_to_wordline_ns 1.0\n",
])
def test_model_stops_on_a_bad_file(built, change):
    print("model: a missing, garbled or repeated figure stops the run")
    (built / command.PARAMETER_FILE).write_text(change(TYPICAL.read_text()))
    with pytest.raises(Exception) as caught:
        simulate.run(built)
    assert "model" in str(caught.value)


# Measurements

def path_waves(pulse_start=2.2e-9, pulse_stop=2.5e-9, sense=2.7e-9, bitlines=(0.40, 0.30), data=(0, 1)):
    """A synthetic read: clk at 1 ns, wordline pulse, sae, two bitline pairs and the replica pair."""
    time = np.linspace(0, 10e-9, 10001)
    waves = {
        "clk": edge(time, 0.95e-9, 0.1e-9, 0, SUPPLY),
        "wl": edge(time, pulse_start - 0.05e-9, 0.1e-9, 0, SUPPLY) - edge(time, pulse_stop - 0.05e-9, 0.1e-9, 0, SUPPLY),
        "sae": edge(time, sense - 0.2e-9, 0.4e-9, 0, SUPPLY),
        "start_rd": edge(time, 1.9e-9, 0.1e-9, 0, SUPPLY),
        "fire_r": edge(time, 2.15e-9, 0.1e-9, 0, SUPPLY),
        "rbl": SUPPLY - edge(time, pulse_start, pulse_stop - pulse_start, 0, 0.2),
        "rblb": np.full_like(time, SUPPLY - 0.15),
    }
    for column, drop, bit in zip((0, 15), bitlines, data):
        fall = SUPPLY - edge(time, pulse_start, pulse_stop - pulse_start, 0, drop)
        high = np.full_like(time, SUPPLY)
        waves[f"bl{column}"], waves[f"blb{column}"] = (high, fall) if bit else (fall, high)
    return {name: (time, value) for name, value in waves.items()}


def test_path_read_known_answer():
    print("path: clk 1 ns, wordline 2.2 to 2.5 ns, sae 2.7 ns, bitlines read when frozen")
    found = analysis.path_read(path_waves(), 1e-9, 10e-9, SUPPLY, {0: 0, 15: 1})
    assert found["clk_to_wordline_ns"] == pytest.approx(1.2, abs=1e-3)
    assert found["pulse_ns"] == pytest.approx(0.3, abs=1e-3)
    assert found["wordline_off_to_sae_ns"] == pytest.approx(0.2, abs=1e-3)
    assert found["line_ns"] == pytest.approx(0.25, abs=1e-3)
    assert found["sae_rise_ns"] == pytest.approx(0.32, abs=2e-3)
    assert found["bitline_mv"] == pytest.approx(300, abs=0.5)
    assert found["rbl_drop_mv"] == pytest.approx(200, abs=0.5)
    assert found["reference_gap_mv"] == pytest.approx(150, abs=0.5)
    assert found["replica_mv"] == pytest.approx(50, abs=0.5)


def test_path_read_takes_the_frozen_bitlines():
    print("path: the bitlines are read before the kickback, at the later of wordline off and sae 10%")
    # the wordline is below a tenth at 2.54 ns; sae reaches a tenth 0.16 ns before its 50%
    for sense, frozen in ((2.7e-9, 2.54e-9), (2.8e-9, 2.64e-9), (2.55e-9, 2.54e-9)):
        waves = path_waves(sense=sense)
        time = waves["bl0"][0]
        kick = edge(time, frozen + 0.01e-9, 0.3e-9, 0, 0.2)
        waves["bl0"] = (time, waves["bl0"][1] - 0.5 * kick)
        waves["blb0"] = (time, waves["blb0"][1] - kick)
        waves["bl15"] = (time, waves["bl15"][1] - kick)
        waves["blb15"] = (time, waves["blb15"][1] - 0.5 * kick)
        found = analysis.path_read(waves, 1e-9, 10e-9, SUPPLY, {0: 0, 15: 1})
        assert found["bitline_mv"] == pytest.approx(300, abs=1)


def test_path_read_picks_the_worse_column_in_both_orders():
    print("path: the smaller differential is kept whichever column has it")
    for bitlines in ((0.40, 0.30), (0.30, 0.40)):
        found = analysis.path_read(path_waves(bitlines=bitlines), 1e-9, 10e-9, SUPPLY, {0: 0, 15: 1})
        assert found["bitline_mv"] == pytest.approx(300, abs=0.5)


def test_path_read_signs_a_wrong_way_differential():
    print("path: a column that reads the wrong way gives a negative differential")
    found = analysis.path_read(path_waves(), 1e-9, 10e-9, SUPPLY, {0: 1, 15: 1})
    assert found["bitline_mv"] == pytest.approx(-400, abs=0.5)


def test_path_read_refuses_sae_before_the_wordline_falls():
    print("path: sae before the wordline's fall is refused")
    with pytest.raises(MeasureError, match="before the wordline fell"):
        analysis.path_read(path_waves(sense=2.4e-9), 1e-9, 10e-9, SUPPLY, {0: 0, 15: 1})


def test_path_read_refuses_a_missing_pulse():
    print("path: no wordline pulse is refused")
    waves = path_waves()
    waves["wl"] = (waves["wl"][0], np.zeros_like(waves["wl"][0]))
    with pytest.raises(MeasureError, match="wordline"):
        analysis.path_read(waves, 1e-9, 10e-9, SUPPLY, {0: 0, 15: 1})


def line_waves(delays):
    time = np.linspace(0, 3e-9 * len(delays), 3000 * len(delays) + 1)
    start, fire = np.zeros_like(time), np.zeros_like(time)
    for index, delay in enumerate(delays):
        begin = 3e-9 * index + 0.5e-9
        start += edge(time, begin, 0.05e-9, 0, SUPPLY) - edge(time, begin + 1.5e-9, 0.05e-9, 0, SUPPLY)
        fire += edge(time, begin + delay, 0.05e-9, 0, SUPPLY) - edge(time, begin + 1.6e-9, 0.05e-9, 0, SUPPLY)
    return {"start": (time, start), "fire": (time, fire)}


def test_line_delays_known_answer():
    print("line: delays of 0.2 to 0.5 ns read back")
    delays = [0.2e-9, 0.3e-9, 0.5e-9]
    assert analysis.line_delays(line_waves(delays), 3, SUPPLY) == pytest.approx([0.2, 0.3, 0.5], abs=2e-3)
    with pytest.raises(MeasureError, match="3 line starts, 4 expected"):
        analysis.line_delays(line_waves(delays), 4, SUPPLY)


def test_slope_and_pulse_table():
    print("fits: slope through the origin and the pulse map")
    assert analysis.slope_through_origin([0.2, 0.4], [300, 600]) == pytest.approx(1500)
    line = [0.1 + 0.01 * code for code in range(16)]
    table, error, slope = analysis.pulse_table(line, (2, 7), [0.02 + 1.1 * line[2], 0.02 + 1.1 * line[7]])
    assert table == pytest.approx([0.02 + 1.1 * value for value in line])
    assert error == pytest.approx(0, abs=1e-12)
    assert slope == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        analysis.pulse_table(line, (2,), [0.2])
    with pytest.raises(MeasureError, match="falls"):
        analysis.pulse_table(line, (2, 7), [0.3, 0.2])


def test_decision_fit_known_answer():
    print("fits: decision 0.15 ns at 100 mV with a 30 ps time constant")
    differentials = [50, 100, 200, 400]
    decisions = [0.15 + 0.03 * np.log(100 / value) for value in differentials]
    assert analysis.decision_fit(differentials, decisions, 100) == pytest.approx((0.15, 0.03))
    with pytest.raises(MeasureError, match="does not grow"):
        analysis.decision_fit(differentials, decisions[::-1], 100)


def test_worst_edge_both_orders():
    print("fits: the slower output edge is kept whichever it is")
    slow, fast = [(0.2, 0.2), (0.15, 0.2)], [(0.2, 0.1), (0.15, 0.1)]
    assert analysis.worst_edge({"rise": slow, "fall": fast}) == "rise"
    assert analysis.worst_edge({"rise": fast, "fall": slow}) == "fall"


def dout_waves(delays, data, previous):
    time = np.linspace(0, 20e-9, 20001)
    waves = {"clk": (time, edge(time, 4.95e-9, 0.1e-9, 0, SUPPLY) - edge(time, 9.95e-9, 0.1e-9, 0, SUPPLY))}
    for bit, delay in enumerate(delays):
        old, new = (previous >> bit) & 1, (data >> bit) & 1
        waves[f"dout{bit}"] = (time, old * SUPPLY + (new - old) * edge(time, 5e-9 + delay - 0.05e-9, 0.1e-9, 0, SUPPLY))
    return waves


def test_access_worst_bit_both_orders():
    print("access: the slowest of four bits, wherever it is")
    for delays in ([2.0e-9, 2.3e-9, 1.9e-9, 2.1e-9], [2.3e-9, 2.0e-9, 2.1e-9, 1.9e-9]):
        waves = dout_waves(delays, 0b1010, 0b0101)
        assert analysis.access(waves, 4, 5e-9, 10e-9, SUPPLY, 0b1010) == pytest.approx(2.3, abs=2e-3)


def test_access_refuses_a_bit_that_stays():
    print("access: a bit that does not change, or ends wrong, is refused")
    waves = dout_waves([2.0e-9] * 4, 0b1010, 0b0111)
    with pytest.raises(MeasureError, match="dout1 crosses half the supply 0 times"):
        analysis.access(waves, 4, 5e-9, 10e-9, SUPPLY, 0b1010)
    waves = dout_waves([2.0e-9] * 4, 0b1011, 0b0100)
    with pytest.raises(MeasureError, match="ends at"):
        analysis.access(waves, 4, 5e-9, 10e-9, SUPPLY, 0b1010)


def test_figure_parser():
    print("figures: missing, repeated and garbled values are refused")
    assert analysis.figures("a = 1.5\nnoise\nb = -2e-3\n", ["a", "b"]) == {"a": 1.5, "b": -2e-3}
    with pytest.raises(MeasureError, match="no value for b"):
        analysis.figures("a = 1\n", ["a", "b"])
    with pytest.raises(MeasureError, match="twice"):
        analysis.figures("a = 1\na = 2\n", ["a"])
    with pytest.raises(MeasureError, match="not a number"):
        analysis.figures("a = 1x\n", ["a"])
    with pytest.raises(MeasureError, match="not finite"):
        analysis.figures("a = nan\n", ["a"])


def test_grid_points_and_order():
    print("grid: a corner every step through each window")
    text = blocks.grid([(1.0, 1.1), (2.0, 2.05)], 0.025)
    assert text.count("n ") == 5 + 3
    assert "1.0500n" in text and "2.0500n" in text
    with pytest.raises(ValueError):
        blocks.grid([(2.0, 2.1), (1.0, 1.1)], 0.025)


def test_transistor_deck_forces_the_code():
    print("transistor deck: code pins forced, word 0 at its inverse, grid through the read")
    text = transistors.deck_text("header.spice", "cells.spice", 6, "q", "qb", SUPPLY)
    assert ".param pin_code=6 pin_sel=1" in text
    assert "pin_sel=0" not in text
    assert "v(xmacro.xarray.xc0_0.q)=1.8" in text and "v(xmacro.xarray.xc0_15.q)=0" in text
    assert "vgrid grid 0 pwl(" in text and "144.9000n" in text


def test_derive_model_figures():
    print("derive: block results become the model's figures")
    reads = {2: {"clk_to_wordline_ns": 1.2, "pulse_ns": 0.2, "wordline_off_to_sae_ns": 0.18, "bitline_mv": 320,
                 "rbl_drop_mv": 150, "reference_gap_mv": 180},
             7: {"clk_to_wordline_ns": 1.3, "pulse_ns": 0.3, "wordline_off_to_sae_ns": 0.2, "bitline_mv": 480,
                 "rbl_drop_mv": 225, "reference_gap_mv": 190}}
    line = [0.1 + 0.02 * code for code in range(16)]
    timings = {"rise": [(0.15 + 0.03 * np.log(100 / value), 0.2) for value in blocks.DECISION_MV],
               "fall": [(0.1, 0.1)] * len(blocks.DECISION_MV)}
    figures, fits = command.derive(reads, line, timings, 0.010, 0.004, 0.6)
    assert figures["clk_to_wordline_ns"] == pytest.approx(1.25)
    assert figures["pulse_ns_2"] == pytest.approx(0.2) and figures["pulse_ns_7"] == pytest.approx(0.3)
    assert figures["pulse_ns_12"] == pytest.approx(0.4)
    assert figures["bitline_slew_mv_per_ns"] == pytest.approx(1600)
    assert figures["replica_slew_mv_per_ns"] == pytest.approx(750)
    assert figures["reference_gap_mv"] == pytest.approx(185)
    assert figures["decision_ns"] == pytest.approx(0.15) and figures["decision_tau_ns"] == pytest.approx(0.03)
    assert figures["output_ns"] == pytest.approx(0.2)
    assert figures["offset_sigma_mv"] == pytest.approx(10) and figures["replica_offset_mv"] == pytest.approx(4)
    assert fits["decision_edge_rise"] == 1


# Monte Carlo

class Fixed:
    """A generator that draws the same value every time."""

    def __init__(self, value):
        self.value = value

    def standard_normal(self, count):
        return np.full(count, self.value)


def sensitivities(scale=1.0):
    return montecarlo.Sensitivities(
        cell=np.array([0.02, 0.01]) * scale, replica_cell=np.array([0.03, 0.0]) * scale,
        data_offset=np.array([5.0, -3.0]) * scale, replica_offset=np.array([2.0, 1.0]) * scale,
        line=np.full((3, 16), 0.001) * scale, pulse_per_line=1.1)


def test_montecarlo_sample_moves_each_figure():
    print("Monte Carlo: a one-sigma draw on every device moves each figure by its sensitivities")
    base = parameters.read(TYPICAL)
    figures, offset = montecarlo.sample(base, sensitivities(), Fixed(1.0))
    assert figures["bitline_slew_mv_per_ns"] == pytest.approx(base["bitline_slew_mv_per_ns"] * 1.03)
    assert figures["replica_slew_mv_per_ns"] == pytest.approx(base["replica_slew_mv_per_ns"] * 1.03)
    assert figures["replica_offset_mv"] == pytest.approx(base["replica_offset_mv"] + 3.0)
    assert figures["pulse_ns_9"] == pytest.approx(base["pulse_ns_9"] + 1.1 * 0.003)
    assert offset == pytest.approx(2.0)
    figures, offset = montecarlo.sample(base, sensitivities(), Fixed(-1.0))
    assert figures["bitline_slew_mv_per_ns"] == pytest.approx(base["bitline_slew_mv_per_ns"] * 0.97)
    assert offset == pytest.approx(-2.0)
    figures, _ = montecarlo.sample(base, sensitivities(0.0), np.random.default_rng(1))
    assert figures == pytest.approx(base)


def test_montecarlo_summary_counts_the_low_samples():
    print("Monte Carlo: the lowest sample and the count under 120 mV")
    samples = [{"cal_code": 3, "cal_fail": 0, "bitline_mv": 400.0, "data_offset_mv": -10.0},
               {"cal_code": 4, "cal_fail": 0, "bitline_mv": 110.0, "data_offset_mv": 5.0},
               {"cal_code": 4, "cal_fail": 1, "bitline_mv": 300.0, "data_offset_mv": 0.0}]
    found = montecarlo.summary(samples)
    assert found["mc_bitline_min_mv"] == 110.0 and found["mc_below_limit"] == 1
    assert found["mc_margin_min_mv"] == 105.0 and found["mc_cal_fail"] == 1
    assert found["mc_code_min"] == 3 and found["mc_code_max"] == 4
    assert found["mc_code4_bitline_min_mv"] == 110.0
    reordered = montecarlo.summary(samples[::-1])
    assert reordered["mc_bitline_min_mv"] == 110.0 and reordered["mc_margin_min_mv"] == 105.0


# Make target tables

def test_collect_reads_a_run_log(tmp_path):
    print("collect: figures, condition and failure of a run log")
    figures, condition, failure = collect.read_run(CASES / "model_command.log")
    assert condition == ("ss_cold", 1.62, -40.0)
    assert figures["model_cal_code"] == 3 and figures["model_access_ns"] == pytest.approx(2.97309)
    assert failure is None
    failed = tmp_path / "failed.log"
    failed.write_text("model: fs_cold, 1.62 V, -40 C\nmodel: failed: xsa undecided at 0.000 mV\n")
    assert collect.read_run(failed)[2] == "xsa undecided at 0.000 mV"


def test_collect_refuses_a_garbled_log(tmp_path):
    print("collect: a garbled figure or a log without its condition line is refused")
    garbled = tmp_path / "garbled.log"
    garbled.write_text((CASES / "model_command.log").read_text().replace("= 3\n", "= three\n"))
    with pytest.raises(collect.CollectError, match="not a number"):
        collect.read_run(garbled)
    bare = tmp_path / "bare.log"
    bare.write_text("model_cal_code = 3\n")
    with pytest.raises(collect.CollectError, match="no corner"):
        collect.read_run(bare)


def test_bench_fails_outside_signoff(monkeypatch, capsys):
    print("command: without signoff's environment the bench fails")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert command.main([]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


def test_line_bench_figures():
    print("line bench: 200 to 350 ps in 10 ps steps, smallest and largest step against code 5")
    from measure import line
    delays = [(200 + 10 * code) * 1e-12 for code in range(16)]
    delays[9] += 5e-12
    figures = line.analyse(line_waves(delays))
    assert figures["delay_code0_ps"] == pytest.approx(200, abs=2)
    assert figures["delay_code15_ps"] == pytest.approx(350, abs=2)
    assert figures["step_max_pct"] == pytest.approx(15 / 250 * 100, abs=0.8)
    assert figures["step_min_pct"] == pytest.approx(5 / 250 * 100, abs=0.8)

    print("line bench: a code that shortens the line gives a negative step, at either end")
    for code in (1, 15):
        shortened = list(delays)
        shortened[code] = shortened[code - 1] - 20e-12
        assert line.analyse(line_waves(shortened))["step_min_pct"] < 0

    print("line bench: a missing start fails")
    with pytest.raises(MeasureError):
        line.analyse(line_waves(delays[:15]))


def test_line_bench_garbled_waves(tmp_path, monkeypatch):
    print("line bench: a garbled wave file fails")
    from measure import line
    (tmp_path / "line_waves.txt").write_text("0 0 0\n1e-9 1.8\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert line.main() == 1
