# Read-failure estimator command

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import benches, mismatch, sampling
from .ngspice import OutputError, Session

ROOT = Path(__file__).resolve().parent.parent
SIGMA_TOLERANCE = 0.25
OFFSET_MULTIPLE = 4.0


def report(message):
    print(message, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise OutputError(f"{name} is not set; the estimator runs as a signoff command bench")
    return value


def geometry_name(model, w, l):
    kind = "nfet" if model == mismatch.NFET else "pfet"
    return f"{kind}_{w:g}x{l:g}".replace(".", "p")


def check_sigmas(session, header, devices, vdd, folder):
    geometries = sorted({(device.model, device.width, device.length) for device in devices})
    if any(device.mult != 1 for device in devices):
        raise OutputError("a device sets mult, which the single-device check does not model")
    report(f"checking threshold sigma of {len(geometries)} geometries against the kit's statistical models")
    measured, thresholds = benches.sigma_check(session, header, geometries, vdd, folder)
    failures = []
    for geometry in geometries:
        formula = mismatch.threshold_sigma(*geometry)
        name = geometry_name(*geometry)
        figure(f"vth_sigma_mv_{name}", formula * 1e3)
        figure(f"vth_sigma_run_mv_{name}", measured[geometry] * 1e3)
        if abs(measured[geometry] / formula - 1) > SIGMA_TOLERANCE:
            failures.append(name)
    if failures:
        raise OutputError(f"threshold sigma of {', '.join(failures)} differs from the kit's statistical run "
                          f"by more than {SIGMA_TOLERANCE:.0%}")
    return thresholds


def run(arguments):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    report(f"read-failure estimate at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
           f"{vdd:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")

    # Find the devices by their terminals
    text = Path(netlist).read_text()
    cell = mismatch.read_devices(text)
    amplifier = mismatch.amplifier_devices(text)
    for label, device in zip(("access", "pull-down", "access (blb)", "pull-down (blb)"), cell.ordered()):
        report(f"{label}: {device.name} w={device.width:g} l={device.length:g}, sigma {device.sigma * 1e3:.1f} mV")

    session = Session(folder / "ngspice.log")
    try:
        # Take sense-enable timing from calibration
        if arguments.wl_to_sae_ns is None:
            report(f"running the calibration deck {arguments.calibration}")
            calibrated = benches.calibration(session, ROOT / arguments.calibration, header, netlist, folder, ROOT)
            wl_to_sae_ns = calibrated["wl_to_sae_ns"]
            wl_width_ns = calibrated["wl_width_ns"]
            wordline = calibrated["wordline"]
            figure("cal_code", calibrated["cal_code"])
            figure("wl_width_ns", wl_width_ns)
        else:
            report("calibration not run: the wordline-to-sense-enable delay was given on the command line")
            wl_to_sae_ns = arguments.wl_to_sae_ns
            wl_width_ns = arguments.wl_width_ns
            wordline = None
        if not 0 < wl_to_sae_ns < 10:
            raise OutputError(f"wordline to sense-enable delay of {wl_to_sae_ns} ns is outside 0 to 10 ns")
        figure("wl_to_sae_ns", wl_to_sae_ns)

        # Check device sigmas against the kit
        thresholds = check_sigmas(session, header, cell.ordered() + amplifier, vdd, folder)
        access = cell.ordered()[0]
        cutoff = (vdd - thresholds[(access.model, access.width, access.length)]) / access.sigma
        figure("search_radius_sigma", cutoff)
        report(f"searching out to {cutoff:.1f} sigma, where the access device's threshold reaches the supply")

        # Derive the amplifier offset from its sensitivities
        report(f"finding the offset sensitivity of {len(amplifier)} amplifier devices")
        sense = benches.Amplifier(session, header, netlist, amplifier, vdd, folder)
        nominal_offset, contributions = benches.offset_contributions(
            sense.decide, [device.sigma for device in amplifier], report=report)
        figure("offset_nominal_mv", nominal_offset * 1e3)
        offset = benches.offset_sigma(contributions)
        need = OFFSET_MULTIPLE * offset
        figure("offset_sigma_mv", offset * 1e3)

        # Estimate the read-failure probability
        read = benches.ReadCell(session, header, netlist, cell, vdd, wl_to_sae_ns, need, folder, wl_width_ns, wordline)
        nominal = read.differential(np.zeros(4))
        figure("bitline_nominal_mv", nominal * 1e3)
        report(f"failure below {need * 1e3:.1f} mV of differential, nominal {nominal * 1e3:.1f} mV")
        settings = sampling.Settings(max_samples=arguments.max_samples, max_radius=cutoff)
        result = sampling.estimate(read.margins, 4, settings, report)
        figure("design_point_sigma", float(np.linalg.norm(result.design_point)))
        figure("design_points", len(result.design_points))
        # Print the estimate from its logarithm, since beyond about 37 sigma it underflows a float
        print(f"pfail = {result.pfail_text()}", flush=True)
        figure("pfail_log10", result.log_pfail / math.log(10))
        figure("interval_ratio", result.interval_ratio)
        figure("simulations", session.analyses)
    finally:
        report(f"{session.analyses} ngspice analyses run")
        session.close()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m estimator")
    parser.add_argument("--calibration", default="benches/trip.sp")
    parser.add_argument("--wl-to-sae-ns", type=float, help="skip calibration and use this delay")
    parser.add_argument("--wl-width-ns", type=float, default=5.0, help="with --wl-to-sae-ns, the wordline pulse width")
    parser.add_argument("--max-samples", type=int, default=2000)
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (sampling.EstimatorError, OutputError, mismatch.NetlistError, OSError) as error:
        report(f"estimator failed: {error}")
        return 1
    return 0
