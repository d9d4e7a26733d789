# Read-failure estimator tests

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import special

from estimator import benches, mismatch, sampling
from estimator.ngspice import OutputError, Session, parse_figures

CASES = Path(__file__).parent / "cases"
TAIL_1E5 = 4.264890793922825
DIRECTION = np.array([0.3, -0.5, 0.7, 0.2]) / np.linalg.norm([0.3, -0.5, 0.7, 0.2])


def linear(beta, direction=DIRECTION):
    return lambda points: beta - points @ direction


def run(limit, **settings):
    return sampling.estimate(limit, 4, sampling.Settings(**settings), report=lambda line: print("  " + line))


# Known answers

def test_linear_tail_near_1e5():
    print("linear boundary with a 1e-5 tail")
    exact = sampling.tail(TAIL_1E5)
    result = run(linear(TAIL_1E5), relative_error=0.1)
    print(f"estimate {result.pfail:.4e}, exact {exact:.4e}, {result.evaluations} evaluations")
    assert abs(result.pfail / exact - 1) < 0.2


def test_linear_tail_default_stop():
    print("linear boundary with a 1e-5 tail, default stopping rule")
    exact = sampling.tail(TAIL_1E5)
    result = run(linear(TAIL_1E5))
    lower, upper = result.interval
    print(f"estimate {result.pfail:.4e} in [{lower:.3e}, {upper:.3e}], ratio {result.interval_ratio:.3f}")
    assert result.relative_error <= 0.25
    assert result.interval_ratio < 2
    assert lower < exact < upper


def test_linear_near_12_sigma():
    print("linear boundary at 12 sigma")
    exact = sampling.tail(12.0)
    result = run(linear(12.0), relative_error=0.1)
    print(f"estimate {result.pfail:.4e}, exact {exact:.4e}, design point at {np.linalg.norm(result.design_point):.3f}")
    assert 1e-34 < exact < 1e-32
    assert abs(result.pfail / exact - 1) < 0.2


def test_linear_at_30_sigma():
    print("linear boundary at 30 sigma, searched out to 40 sigma")
    exact = sampling.tail(30.0)
    result = run(linear(30.0), relative_error=0.15, max_radius=40.0)
    print(f"estimate {result.pfail:.4e}, exact {exact:.4e}, design point at {np.linalg.norm(result.design_point):.3f}")
    assert 1e-198 < exact < 1e-196
    assert abs(np.linalg.norm(result.design_point) - 30.0) < 0.05
    assert abs(result.pfail / exact - 1) < 0.2


def test_linear_beyond_float_range():
    print("linear boundary at 40 sigma, whose tail underflows a float")
    exact_log = float(special.log_ndtr(-40.0))
    result = run(linear(40.0), relative_error=0.15, max_radius=50.0)
    print(f"estimate {result.pfail_text()}, exact log {exact_log:.3f}, estimate log {result.log_pfail:.3f}")
    assert result.pfail == 0.0
    assert abs(result.log_pfail - exact_log) < math.log(1.2)
    mantissa, exponent = result.pfail_text().split("e")
    assert 1 <= float(mantissa) < 10
    assert int(exponent) == math.floor(result.log_pfail / math.log(10))


def test_far_boundary_needs_few_samples():
    print("linear boundary at 40 sigma, default stopping rule")
    exact_log = float(special.log_ndtr(-40.0))
    result = run(linear(40.0), max_radius=50.0)
    print(f"{result.samples} samples, relative error {result.relative_error:.3f}, "
          f"estimate log {result.log_pfail:.3f}, exact log {exact_log:.3f}")
    assert result.samples <= 300
    assert result.relative_error <= 0.25
    assert abs(result.log_pfail - exact_log) < math.log(1.5)


def test_two_regions_at_equal_distance():
    print("two failure regions, both at 3.5 sigma")
    first = np.array([0.8, 0.6, 0.0, 0.0])
    second = np.array([0.0, 0.0, 0.6, -0.8])

    def limit(points):
        return np.minimum(3.5 - points @ first, 3.5 - points @ second)

    result = run(limit, relative_error=0.1)
    exact = 1 - (1 - sampling.tail(3.5)) ** 2
    lower, upper = result.interval
    print(f"{len(result.design_points)} design points, estimate {result.pfail:.4e} in [{lower:.4e}, {upper:.4e}], "
          f"exact {exact:.4e}")
    assert len(result.design_points) == 2
    assert lower < exact < upper
    assert abs(result.pfail / exact - 1) < 0.2


def test_two_sigma_boundary_agrees_with_plain_monte_carlo():
    print("curved boundary at 2 sigma against plain Monte Carlo")

    def limit(points):
        return 2.0 + 0.1 * points[:, 1] ** 2 - points[:, 0]

    result = run(limit)
    draws = np.random.default_rng(7).standard_normal((400_000, 4))
    plain = np.mean(limit(draws) < 0)
    lower, upper = result.interval
    print(f"importance sampling {result.pfail:.4e} in [{lower:.4e}, {upper:.4e}], plain {plain:.4e}")
    assert lower < plain < upper


def test_flipped_failure_sign_is_far_off():
    print("pass and fail exchanged on the 1e-5 boundary")
    exact = sampling.tail(TAIL_1E5)
    flipped = linear(TAIL_1E5)
    result = run(lambda points: -flipped(points))
    print(f"estimate {result.pfail:.4e} against {exact:.4e}")
    assert result.pfail / exact > 1e3


@pytest.mark.parametrize("near, far", [(3.0, 4.0), (4.0, 3.0)])
def test_nearest_of_two_regions(near, far):
    print(f"two failure regions at {near} and {far} sigma")
    first = np.array([0.8, 0.6, 0.0, 0.0])
    second = np.array([0.0, 0.0, 0.6, -0.8])

    def limit(points):
        return np.minimum(near - points @ first, far - points @ second)

    result = run(limit, relative_error=0.1)
    expected = near * first if near < far else far * second
    exact = 1 - (1 - sampling.tail(near)) * (1 - sampling.tail(far))
    print(f"design point {np.round(result.design_point, 3)}, estimate {result.pfail:.4e}, exact {exact:.4e}")
    assert np.linalg.norm(result.design_point - expected) < 0.05
    assert abs(result.pfail / exact - 1) < 0.2


def test_no_failure_within_reach_fails():
    print("boundary at 25 sigma, searched out to 20 sigma")
    with pytest.raises(sampling.NoFailure):
        run(linear(25.0), max_radius=20.0)


def test_sample_limit_fails():
    print("sample limit reached before the relative error")
    with pytest.raises(sampling.EstimatorError):
        run(linear(TAIL_1E5), relative_error=0.01, max_samples=200)


# ngspice replies

@pytest.mark.parametrize("case, names", [
    ("reply_empty.txt", ["bl_sense", "blb_sense"]),
    ("reply_pfail_nan.txt", ["pfail"]),
    ("reply_truncated.txt", ["bl_sense", "blb_sense"]),
    ("reply_failed_meas.txt", ["bl_sense", "blb_sense"]),
    ("reply_missing.txt", ["bl_sense", "blb_sense"]),
])
def test_garbled_reply_fails(case, names):
    print(f"parsing {case}")
    with pytest.raises(OutputError) as error:
        parse_figures((CASES / case).read_text(), names)
    print(f"  rejected: {error.value}")


def test_good_reply_parses():
    print("parsing reply_good.txt")
    figures = parse_figures((CASES / "reply_good.txt").read_text(), ["bl_sense", "blb_sense"])
    assert figures == {"bl_sense": 1.612345, "blb_sense": 1.79912}


def test_session_stopping_mid_reply_fails(tmp_path):
    print("simulator that exits halfway through a reply")
    with pytest.raises(OutputError) as error:
        Session(tmp_path / "session.log", program=str(CASES / "ngspice_stops.sh"))
    print(f"  rejected: {error.value}")


# Device mismatch

def test_threshold_sigma_of_minimum_nfet():
    print("threshold sigma of a 0.42/0.15 nfet")
    # 3.356e-3 / sqrt(0.063) = 13.371 mV, times 1.4187 * 1.5483 * 1.8879 = 4.1469
    sigma = mismatch.threshold_sigma(mismatch.NFET, 0.42, 0.15)
    print(f"  {sigma * 1e3:.2f} mV")
    assert sigma == pytest.approx(55.45e-3, rel=0.01)


def test_threshold_sigma_of_pfet_has_no_geometry_factor():
    print("threshold sigma of a 0.42/0.15 pfet")
    sigma = mismatch.threshold_sigma(mismatch.PFET, 0.42, 0.15)
    print(f"  {sigma * 1e3:.2f} mV")
    assert sigma == pytest.approx(5.856e-3 / math.sqrt(0.063), rel=0.01)


def test_read_devices_found_by_terminals():
    print("finding the read devices of a renumbered bitcell")
    cell = mismatch.read_devices((CASES / "bitcell_renumbered.spice").read_text())
    names = [device.name for device in cell.ordered()]
    print(f"  access {names[0]}, pull-down {names[1]}, access (blb) {names[2]}, pull-down (blb) {names[3]}")
    assert names == ["xm4", "xm6", "xm1", "xm3"]
    assert (cell.storage, cell.storage_bar) == ("q", "qb")
    assert cell.access.path("xcell") == "m.xcell.xm4.msky130_fd_pr__nfet_01v8"
    assert cell.access.width == 0.45


def test_device_with_m_is_refused():
    print("a kit device with m=2")
    text = ".subckt sense_amp inp inn sae out vdd vss\n" \
           "xm1 out inp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 m=2\n.ends\n"
    with pytest.raises(mismatch.NetlistError):
        mismatch.amplifier_devices(text)


# Amplifier offset against an analytic stand-in

def test_offset_sigma_from_sensitivities():
    print("offset sigma of a linear amplifier stand-in")
    sensitivities = np.array([1.0, -1.0, 0.6, -0.6, 0.05, 0.0])
    sigmas = np.array([4e-3, 4e-3, 10e-3, 10e-3, 20e-3, 15e-3])
    systematic = 3e-3

    def decide(differential, shifts):
        return differential > systematic + sensitivities @ shifts

    nominal, contributions = benches.offset_contributions(decide, sigmas, report=lambda line: print("  " + line))
    exact = math.sqrt(np.sum((sensitivities * sigmas) ** 2))
    found = benches.offset_sigma(contributions)
    print(f"  offset sigma {found * 1e3:.3f} mV, exact {exact * 1e3:.3f} mV")
    assert nominal == pytest.approx(systematic, abs=1e-4)
    assert found == pytest.approx(exact, rel=0.02)


def test_offset_search_without_a_decision_fails():
    print("amplifier stand-in that always decides high")
    with pytest.raises(OutputError):
        benches.offset_contributions(lambda differential, shifts: True, [5e-3], report=print)


def test_wordline_simplified_to_its_corners():
    print("replayed wordline: collinear points dropped, a curve kept within tolerance")
    times = np.linspace(0.0, 3.0, 31)
    levels = np.interp(times, [0.0, 1.0, 2.0, 3.0], [0.0, 0.0, 1.8, 1.8])
    assert benches.simplified(times, levels, 1e-3) == [0, 10, 20, 30]

    curve = 1.8 / (1 + np.exp(-(times - 1.5) * 8))
    kept = benches.simplified(times, curve, 1e-3)
    replayed = np.interp(times, times[kept], curve[kept])
    print(f"  {len(kept)} of {len(times)} points kept, worst error {np.max(np.abs(replayed - curve)) * 1e3:.3f} mV")
    assert kept[0] == 0 and kept[-1] == 30 and len(kept) < len(times)
    assert np.max(np.abs(replayed - curve)) <= 1e-3


def test_wordline_simplification_refuses_garbled_times():
    print("replayed wordline with times out of order")
    with pytest.raises(ValueError):
        benches.simplified([0.0, 2.0, 1.0], [0.0, 1.0, 0.5], 1e-3)
    with pytest.raises(ValueError):
        benches.simplified([0.0], [0.0], 1e-3)
