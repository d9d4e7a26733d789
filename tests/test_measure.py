"""Known-answer tests of the bench measurements"""
import numpy as np
import pytest

from measure import function as fn
from measure.snm import lobe_squares, read_snm
from measure.waves import average, crossings, sample
from measure.wrdata import MeasureError, read_columns

SUPPLY = 1.8
PERIOD = 10e-9


def ramp(time, start, width, low, high):
    """Return a linear edge from low to high."""
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def test_crossings_rising_falling():
    print("crossings: one rising and one falling edge")
    time = np.linspace(0, 10e-9, 1001)
    value = ramp(time, 2e-9, 1e-9, 0, SUPPLY) - ramp(time, 6e-9, 2e-9, 0, SUPPLY)
    assert crossings(time, value, SUPPLY / 2, +1) == pytest.approx([2.5e-9])
    assert crossings(time, value, SUPPLY / 2, -1) == pytest.approx([7e-9])
    assert crossings(time, value, SUPPLY / 2, 0) == pytest.approx([2.5e-9, 7e-9])
    assert crossings(time, value, SUPPLY / 2, 0, start=3e-9) == pytest.approx([7e-9])


def test_average_and_sample():
    print("average: a 25% duty square wave of 4 uA averages 1 uA")
    time = np.array([0, 1, 1, 4, 4, 5, 5, 8]) * 1e-9
    value = np.array([4, 4, 0, 0, 4, 4, 0, 0]) * 1e-6
    assert average(time, value, 0, 8e-9) == pytest.approx(1e-6)
    assert sample(time, value, 0.5e-9) == pytest.approx(4e-6)
    with pytest.raises(MeasureError):
        average(time, value, 0, 9e-9)


def inverter(x, low, high):
    """Return a piecewise-linear inverter: high output below low, zero above high."""
    return np.clip(SUPPLY * (high - x) / (high - low), 0, SUPPLY)


def test_snm_symmetric_known_answer():
    print("snm: piecewise-linear inverters switching from 0.6 to 1.2 V give 0.6 V")
    x = np.linspace(0, SUPPLY, 1801)
    curve = inverter(x, 0.6, 1.2)
    assert read_snm(x, curve, x, curve) == pytest.approx(0.6, abs=0.005)


def test_snm_picks_smaller_lobe_both_orders():
    print("snm: unequal lobes, both orders")
    x = np.linspace(0, SUPPLY, 1801)
    strong = inverter(x, 0.6, 1.2)
    weak = inverter(x, 0.3, 0.9)
    upper, lower = lobe_squares(x, strong, x, weak)
    assert upper != pytest.approx(lower, abs=0.05)
    swapped = lobe_squares(x, weak, x, strong)
    assert swapped[0] == pytest.approx(lower, abs=0.005)
    assert swapped[1] == pytest.approx(upper, abs=0.005)
    assert read_snm(x, strong, x, weak) == pytest.approx(min(upper, lower))
    assert read_snm(x, weak, x, strong) == pytest.approx(min(upper, lower))


def test_snm_rejects_rising_curve():
    print("snm: a rising transfer curve is refused")
    x = np.linspace(0, SUPPLY, 181)
    with pytest.raises(MeasureError):
        read_snm(x, x, x, SUPPLY - x)


def test_wrdata_garbled(tmp_path):
    print("wrdata: missing, short, nan and non-numeric files fail")
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 1)
    cases = {"short": "0 1 2\n1 2 3\n2 3 4\n", "nan": "0 nan\n1 1\n2 2\n", "text": "0 x\n1 1\n2 2\n", "empty": ""}
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(MeasureError):
            read_columns(path, 1)
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    assert read_columns(good, 2)[1][1] == [5.0, 6.0, 7.0]


def synthetic_run(delays, wrong_bit=None, missing_bit=None, off_rail=False, current=100e-6):
    """Return waves of a small function run with known figures."""
    operations = [("write", 0, 0xAAAA, False, False), ("write", 1, 0x5555, False, False),
                  ("read", 0, 0xAAAA, True, False), ("write", 1, 0xAAAA, False, True),
                  ("read", 1, 0x5555, True, True)]
    first = 3
    cycles = first + len(operations) + 1
    time = np.linspace(0, (cycles + 1) * PERIOD, (cycles + 1) * 2000 + 1)
    starts = [5e-9 + PERIOD * cycle for cycle in range(cycles)]

    clock = np.zeros_like(time)
    for start in starts:
        clock += ramp(time, start - 50e-12, 100e-12, 0, SUPPLY) - ramp(time, start + 5e-9 - 50e-12, 100e-12, 0, SUPPLY)
    waves = {"clk": (time, clock)}
    waves["rst_n"] = (time, ramp(time, starts[0] + 4e-9, 100e-12, 0, SUPPLY))
    waves["cal_done"] = (time, ramp(time, starts[2] + 0.3e-9, 100e-12, 0, SUPPLY))
    waves["cal_fail"] = (time, np.zeros_like(time))
    for bit in range(4):
        waves[f"cal_code{bit}"] = (time, np.full_like(time, SUPPLY if bit == 2 else 0.0))

    # outputs: each read drives its data with a per-bit delay
    for bit in range(16):
        value = np.full_like(time, SUPPLY * ((0x5555 >> bit) & 1))
        for index, (kind, _, data, _, _) in enumerate(operations):
            if kind != "read":
                continue
            start = starts[first + index]
            target = SUPPLY * ((data >> bit) & 1)
            if bit == wrong_bit and index == 4:
                target = SUPPLY - target
            if bit == missing_bit and index == 4:
                continue
            before = np.interp(start, time, value)
            step = ramp(time, start + delays[bit] - 50e-12, 100e-12, 0, 1)
            value = np.where(time >= start, before + (target - before) * step, value)
        waves[f"dout{bit}"] = (time, value)
    waves["i_periph"] = (time, np.full_like(time, -current * 0.75))
    waves["i_cells"] = (time, np.full_like(time, -current * 0.25))
    for column in fn.PROBED_COLUMNS:
        for word in range(16):
            level = SUPPLY / 2 if (off_rail and word == 1 and column == 15) else SUPPLY
            waves[f"q{word}_{column}"] = (time, np.full_like(time, level))
    return waves, operations, first


def test_function_known_answer():
    print("function: worst bit 3.0 ns, supply 100 uA, calibration in 2 cycles")
    delays = [2.0e-9] * 16
    delays[7] = 3.0e-9
    waves, operations, first = synthetic_run(delays)
    figures, faults = fn.analyse(waves, operations, first, PERIOD)
    assert faults == []
    assert figures["errors"] == 0
    assert figures["access_ns"] == pytest.approx(3.0, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(100, rel=1e-3)
    assert figures["cal_cycles"] == 2
    assert figures["cal_code"] == 4


def test_function_worst_bit_both_orders():
    print("function: the worst bit is found first or last")
    for slow in (0, 15):
        delays = [1.0e-9] * 16
        delays[slow] = 2.5e-9
        figures, _ = fn.analyse(*synthetic_run(delays), PERIOD)
        assert figures["access_ns"] == pytest.approx(2.5, abs=0.01)


def test_function_wrong_and_missing_bits():
    print("function: a wrong bit counts, a missing crossing reports the cycle")
    figures, _ = fn.analyse(*synthetic_run([1e-9] * 16, wrong_bit=3), PERIOD)
    assert figures["errors"] == 1
    figures, _ = fn.analyse(*synthetic_run([1e-9] * 16, missing_bit=5), PERIOD)
    assert figures["errors"] == 1
    assert figures["missing_crossings"] == 1
    assert figures["access_ns"] == pytest.approx(10.0)


def test_function_off_rail_storage_node():
    print("function: a storage node at mid-supply at a read's start is a fault")
    _, faults = fn.analyse(*synthetic_run([1e-9] * 16, off_rail=True), PERIOD)
    assert faults and "q1_15" in faults[0]


def test_function_missing_calibration():
    print("function: no cal_done adds one error")
    waves, operations, first = synthetic_run([1e-9] * 16)
    time = waves["cal_done"][0]
    waves["cal_done"] = (time, np.zeros_like(time))
    figures, _ = fn.analyse(waves, operations, first, PERIOD)
    assert figures["errors"] == 1
    assert "cal_cycles" not in figures


def clocked(cycles, time):
    """Return a clock with rising edges at 5 ns + 10 ns * k."""
    clock = np.zeros_like(time)
    for cycle in range(cycles):
        start = 5e-9 + PERIOD * cycle
        clock += ramp(time, start - 50e-12, 100e-12, 0, SUPPLY) - ramp(time, start + 5e-9 - 50e-12, 100e-12, 0, SUPPLY)
    return clock


def calibrated(time):
    """Return reset, cal_done, cal_fail and code 5 waves: release in cycle 0, done in cycle 2."""
    waves = {"rst_n": (time, ramp(time, 9e-9, 100e-12, 0, SUPPLY)),
             "cal_done": (time, ramp(time, 25.3e-9, 100e-12, 0, SUPPLY)),
             "cal_fail": (time, np.zeros_like(time))}
    for bit in range(4):
        waves[f"cal_code{bit}"] = (time, np.full_like(time, SUPPLY if bit in (0, 2) else 0.0))
    return waves


def test_read_known_answer_and_sign():
    print("read: 150 mV right way at column 0, 90 mV at column 15, replica 140 mV, kick 200 mV")
    from measure import read
    operations = [("write", 1, 0xAAAA, False, False), ("read", 1, 0xAAAA, True, False)]
    first = 3
    time = np.linspace(0, 70e-9, 70001)
    waves = {"clk": (time, clocked(6, time))}
    waves.update(calibrated(time))
    start = 5e-9 + PERIOD * (first + 1)
    sae = start + 1.5e-9
    waves["sae"] = (time, ramp(time, sae - 50e-12, 100e-12, 0, SUPPLY))
    fall = ramp(time, start + 1e-9, 0.5e-9, 0, 1)
    kick = ramp(time, sae, 0.2e-9, 0, 0.2) - ramp(time, sae + 0.2e-9, 1e-9, 0, 0.2)
    # bit 0 of 0xAAAA is 0, so blb0 stays high; bit 15 is 1, so blb15 falls
    waves["bl0"] = (time, SUPPLY - 0.15 * fall)
    waves["blb0"] = (time, np.full_like(time, SUPPLY))
    waves["bl15"] = (time, np.full_like(time, SUPPLY))
    waves["blb15"] = (time, SUPPLY - 0.09 * fall)
    waves["rbl"] = (time, SUPPLY - 0.29 * fall - kick)
    waves["rblb"] = (time, np.full_like(time, SUPPLY - 0.15) - kick)
    # wordline below a tenth of the supply 0.21 ns before sae; resolved after sae
    waves["wl15"] = (time, ramp(time, start + 0.9e-9, 100e-12, 0, SUPPLY) - ramp(time, sae - 0.3e-9, 100e-12, 0, SUPPLY))
    waves["resolved"] = (time, ramp(time, sae + 0.3e-9, 100e-12, 0, SUPPLY))
    for name in ("q_0", "q_15", "dout0", "dout15"):
        waves[name] = (time, np.full_like(time, SUPPLY))
    figures, faults = read.analyse(waves, operations, first, PERIOD)
    assert faults == []
    assert figures["bitline_mv"] == pytest.approx(90, abs=1)
    assert figures["replica_mv"] == pytest.approx(140, abs=1)
    assert figures["kick_mv"] == pytest.approx(200, abs=1)
    assert figures["wl_off_to_sae_ns"] == pytest.approx(0.21, abs=0.01)
    assert figures["resolved_reads"] == 1
    assert figures["cal_cycles"] == 2 and figures["cal_code"] == 5

    print("read: a differential the wrong way is negative, an unresolved replica counts none")
    waves["bl0"], waves["blb0"] = waves["blb0"], waves["bl0"]
    waves["resolved"] = (time, np.zeros_like(time))
    figures, _ = read.analyse(waves, operations, first, PERIOD)
    assert figures["bitline_mv"] == pytest.approx(-150, abs=1)
    assert figures["resolved_reads"] == 0

    print("read: a wordline still high at sae gives a negative hold-off")
    waves["wl15"] = (time, ramp(time, start + 0.9e-9, 100e-12, 0, SUPPLY) - ramp(time, sae + 0.1e-9, 100e-12, 0, SUPPLY))
    figures, _ = read.analyse(waves, operations, first, PERIOD)
    assert figures["wl_off_to_sae_ns"] < 0


def test_write_known_answer():
    print("write: wordline 1.0 to 2.2 ns, storage nodes cross at 1.4 ns")
    from measure import write
    operations = [("write", 15, 0x5555, True, False), ("read", 15, 0x5555, False, False)]
    first = 2
    time = np.linspace(0, 60e-9, 60001)
    start = 5e-9 + PERIOD * first
    waves = {"clk": (time, clocked(5, time)), "rst_n": (time, np.full_like(time, SUPPLY))}
    waves["wl"] = (time, ramp(time, start + 0.95e-9, 100e-12, 0, SUPPLY) - ramp(time, start + 2.15e-9, 100e-12, 0, SUPPLY))
    waves["q"] = (time, SUPPLY - ramp(time, start + 1.1e-9, 0.6e-9, 0, SUPPLY))
    waves["qb"] = (time, ramp(time, start + 1.1e-9, 0.6e-9, 0, SUPPLY))
    waves["dout15"] = (time, np.zeros_like(time))
    figures, faults = write.analyse(waves, operations, first, PERIOD)
    assert faults == []
    assert figures["window_ns"] == pytest.approx(1.2, abs=0.01)
    assert figures["flip_ns"] == pytest.approx(0.4, abs=0.01)
    assert figures["readback_errors"] == 0

    print("write: no crossing reports the cycle, a mid-supply node is a fault")
    waves["q"] = (time, np.full_like(time, SUPPLY))
    waves["qb"] = (time, np.zeros_like(time))
    figures, _ = write.analyse(waves, operations, first, PERIOD)
    assert figures["flip_missing"] == 1 and figures["flip_ns"] == pytest.approx(10.0)
    waves["qb"] = (time, np.full_like(time, SUPPLY / 2))
    _, faults = write.analyse(waves, operations, first, PERIOD)
    assert faults


def test_leakage_known_answer():
    print("leakage: 1.5 uA in the last 20 ns, after a 9 uA settling tail")
    from measure import leakage
    time = np.linspace(0, 100e-9, 10001)
    waves = {"clk": (time, np.zeros_like(time))}
    waves["i_cells"] = (time, np.where(time < 70e-9, -9e-6, -1.5e-6))
    for name in leakage.PROBES:
        waves[name] = (time, np.full_like(time, SUPPLY if name.endswith("0") else 0.0))
    figures, faults = leakage.analyse(waves)
    assert faults == []
    assert figures["array_ua"] == pytest.approx(1.5, rel=1e-3)


def test_trip_known_answer():
    print("trip: wordline 50% from 1.2 to 1.7 ns, sae at 1.5 ns, rbl down 150 mV at sae")
    from measure import trip
    operations = [("write", 0, 0xAAAA, False, False), ("read", 0, 0xAAAA, True, False)]
    first = 3
    time = np.linspace(0, 70e-9, 70001)
    waves = {"clk": (time, clocked(6, time))}
    waves.update(calibrated(time))
    start = 5e-9 + PERIOD * (first + 1)
    waves["sae"] = (time, ramp(time, start + 1.45e-9, 100e-12, 0, SUPPLY))
    waves["wl"] = (time, ramp(time, start + 1.1e-9, 200e-12, 0, SUPPLY) - ramp(time, start + 1.6e-9, 200e-12, 0, SUPPLY))
    waves["rbl"] = (time, SUPPLY - 0.3 * ramp(time, start + 1.2e-9, 0.6e-9, 0, 1))
    waves["rblb"] = (time, np.full_like(time, SUPPLY - 0.15))
    waves["resolved"] = (time, ramp(time, start + 1.6e-9, 100e-12, 0, SUPPLY))
    figures = trip.analyse(waves, operations, first, PERIOD)
    assert figures["wl_to_sae_ns"] == pytest.approx(0.3, abs=0.01)
    assert figures["trip_mv"] == pytest.approx(150, abs=1)
    assert figures["replica_mv"] == pytest.approx(0, abs=1)
    assert figures["kick_mv"] == pytest.approx(75, abs=1)
    assert figures["wl_width_ns"] == pytest.approx(0.5, abs=0.01)
    # the wordline falls below a tenth of the supply at 1.78 ns, after sae at 1.5 ns
    assert figures["wl_off_to_sae_ns"] == pytest.approx(-0.28, abs=0.01)
    assert figures["wl_peak_v"] == pytest.approx(SUPPLY, abs=0.01)
    assert figures["cal_code"] == 5
    assert figures["cal_fail"] == 0
    assert figures["resolved_reads"] == 1


def test_trip_failed_calibration():
    print("trip: after a failed calibration the reads are still counted, and no code is given")
    from measure import trip
    operations = [("write", 0, 0xAAAA, False, False), ("read", 0, 0xAAAA, False, False),
                  ("read", 0, 0xAAAA, True, False)]
    first = 3
    time = np.linspace(0, 80e-9, 80001)
    waves = {"clk": (time, clocked(7, time))}
    waves.update(calibrated(time))
    waves["cal_fail"] = (time, ramp(time, 25.3e-9, 100e-12, 0, SUPPLY))
    for bit in range(4):
        waves[f"cal_code{bit}"] = (time, np.full_like(time, SUPPLY))
    sae = np.zeros_like(time)
    wordline = np.zeros_like(time)
    for cycle in (first + 1, first + 2):
        start = 5e-9 + PERIOD * cycle
        sae += ramp(time, start + 1.45e-9, 100e-12, 0, SUPPLY) - ramp(time, start + 2.5e-9, 100e-12, 0, SUPPLY)
        wordline += ramp(time, start + 1.1e-9, 200e-12, 0, SUPPLY) - ramp(time, start + 1.3e-9, 200e-12, 0, SUPPLY)
    waves["sae"] = (time, sae)
    waves["wl"] = (time, wordline)
    waves["rbl"] = (time, np.full_like(time, SUPPLY - 0.02))
    waves["rblb"] = (time, np.full_like(time, SUPPLY))
    waves["resolved"] = (time, ramp(time, 5e-9 + PERIOD * (first + 1) + 1.6e-9, 100e-12, 0, SUPPLY))
    figures = trip.analyse(waves, operations, first, PERIOD)
    assert figures["cal_fail"] == 1
    assert "cal_code" not in figures and "cal_cycles" not in figures
    assert figures["resolved_reads"] == 2
    assert figures["replica_mv"] == pytest.approx(20, abs=1)

    print("trip: a calibration that never finishes stops the bench")
    waves["cal_done"] = (time, np.zeros_like(time))
    with pytest.raises(MeasureError):
        trip.analyse(waves, operations, first, PERIOD)


def test_trip_wordline_replay_span():
    print("trip: the replayed wordline spans 0.4 ns either side of its pulse")
    from measure import trip
    operations = [("write", 0, 0xAAAA, False, False), ("read", 0, 0xAAAA, True, False)]
    time = np.linspace(0, 70e-9, 70001)
    start = 5e-9 + PERIOD * 4
    waves = {"clk": (time, clocked(6, time))}
    waves["wl"] = (time, ramp(time, start + 1.1e-9, 200e-12, 0, SUPPLY) - ramp(time, start + 1.6e-9, 200e-12, 0, SUPPLY))
    times, levels = trip.wordline(waves, operations, 3, PERIOD)
    assert times[0] == pytest.approx(-0.4, abs=1e-6)
    assert times[-1] == pytest.approx(0.9, abs=1e-3)
    assert max(levels) == pytest.approx(SUPPLY, abs=0.01)
    assert levels[0] == pytest.approx(0, abs=1e-6)
