# Model bench command

import argparse
import os
import resource
import sys
import time
from pathlib import Path

import numpy as np

from estimator.ngspice import OutputError, Session
from estimator.mismatch import NetlistError
from measure.wrdata import MeasureError

from . import analysis, blocks, montecarlo, parameters, simulate, transistors

PARAMETER_FILE = "model_parameters.txt"


def report(message):
    print(f"model: {message}", file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def environment(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise OutputError(f"{name} is not set; the model bench runs as a signoff command bench")
    return value


def derive(reads, line, timings, offset_sigma, replica_offset, replica_decision):
    """Model figures from the block results, and the fit figures that go with them."""
    codes = sorted(reads)
    pulses = [reads[code]["pulse_ns"] for code in codes]
    table, _, pulse_per_line = analysis.pulse_table(line, codes, pulses)
    edge = analysis.worst_edge(timings)
    decisions = [decision for decision, _ in timings[edge]]
    decision, tau = analysis.decision_fit(blocks.DECISION_MV, decisions, parameters.DECISION_REFERENCE_MV)

    figures = {"clk_to_wordline_ns": float(np.mean([reads[code]["clk_to_wordline_ns"] for code in codes]))}
    figures.update({f"pulse_ns_{code}": value for code, value in enumerate(table)})
    figures.update({
        "wordline_off_to_sae_ns": float(np.mean([reads[code]["wordline_off_to_sae_ns"] for code in codes])),
        "bitline_slew_mv_per_ns": analysis.slope_through_origin(pulses, [reads[code]["bitline_mv"] for code in codes]),
        "replica_slew_mv_per_ns": analysis.slope_through_origin(pulses, [reads[code]["rbl_drop_mv"] for code in codes]),
        "reference_gap_mv": float(np.mean([reads[code]["reference_gap_mv"] for code in codes])),
        "offset_sigma_mv": offset_sigma * 1e3,
        "offset_multiple": parameters.OFFSET_MULTIPLE,
        "replica_offset_mv": replica_offset * 1e3,
        "decision_ns": decision,
        "decision_tau_ns": tau,
        "decision_reference_mv": parameters.DECISION_REFERENCE_MV,
        "replica_decision_ns": replica_decision,
        "output_ns": float(np.mean([output for _, output in timings[edge]])),
    })
    fits = {"pulse_per_line": pulse_per_line, "decision_edge_rise": 1.0 if edge == "rise" else 0.0}
    return figures, fits


def simulate_blocks(header, netlist, folder, supply, sigmas):
    session = Session(folder / "ngspice.log")
    clock = time.monotonic()

    def lap(what):
        nonlocal clock
        report(f"{what} took {time.monotonic() - clock:.0f} s")
        clock = time.monotonic()

    try:
        session.run("set ng_nomodcheck")
        bench = blocks.Blocks(session, header, netlist, folder, supply, report)
        reads = bench.path()
        for code, read in reads.items():
            report(f"code {code} in place: pulse {read['pulse_ns']:.4f} ns, bitline {read['bitline_mv']:.1f} mV, "
                   f"rbl drop {read['rbl_drop_mv']:.1f} mV, replica {read['replica_mv']:.1f} mV")
        lap("path deck")
        line = bench.line()
        lap("line deck")
        sae_ramp = float(np.mean([read["sae_rise_ns"] for read in reads.values()])) / 0.8
        report(f"amplifier decks with a {sae_ramp * 1e3:.0f} ps sae ramp")
        timings = bench.decisions(sae_ramp)
        lap("amplifier decision deck")
        nominal, offset_shares = bench.amplifier_offset(sae_ramp)
        offset_sigma = float(np.linalg.norm(offset_shares))
        report(f"data amplifier offset sigma {offset_sigma * 1e3:.2f} mV")
        lap("amplifier offset deck")
        replica_offset, replica_decision, replica_shares = bench.replica(sae_ramp, sigma=sigmas)
        lap("replica deck")
        figures, fits = derive(reads, line, timings, offset_sigma, replica_offset, replica_decision)
        results = {"reads": reads, "line": line, "sae_ramp_ns": sae_ramp, "offset_nominal": nominal, "fits": fits}
        if sigmas:
            currents = bench.cell_currents()
            lap("cell current deck")
            line_shares = bench.line_shares()
            lap("line mismatch runs")
            results["sensitivities"] = montecarlo.Sensitivities(
                cell=np.array(currents["data"]), replica_cell=np.array(currents["replica"]),
                data_offset=np.array(offset_shares) * 1e3, replica_offset=np.array(replica_shares) * 1e3,
                line=line_shares, pulse_per_line=fits["pulse_per_line"])
        return figures, results
    finally:
        report(f"{session.analyses} ngspice analyses run for the blocks")
        session.close()


def run(arguments):
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    supply = float(environment("SIGNOFF_VDD"))
    corner = os.environ.get("SIGNOFF_CORNER", "an unnamed corner")
    report(f"{corner}, {supply:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C")

    # Simulate the blocks and write the model's figures
    figures, results = simulate_blocks(header, netlist, folder, supply, arguments.montecarlo > 0)
    parameters.write(folder / PARAMETER_FILE, figures, [
        "Generated by the model bench (python3 -m model) from its block simulations; do not edit.",
        f"Corner {corner}, {supply:g} V, {os.environ.get('SIGNOFF_TEMP', '?')} C."])
    for name in parameters.NAMES:
        figure(name, figures[name])
    for name, value in results["fits"].items():
        figure(name, value)
    figure("sae_ramp_ns", results["sae_ramp_ns"])
    figure("offset_nominal_mv", results["offset_nominal"] * 1e3)
    for code, read in results["reads"].items():
        for name in ("pulse_ns", "bitline_mv", "rbl_drop_mv", "replica_mv", "line_ns"):
            figure(f"inplace_code{code}_{name}", read[name])
    for code, value in enumerate(results["line"]):
        figure(f"line_ns_{code}", value)

    # Build the model from source and run it
    report("building and running the model with Icarus")
    simulate.build(folder)
    model = simulate.run(folder)
    code = int(model["cal_code"])
    figure("model_cal_code", code)
    figure("model_cal_fail", model["cal_fail"])
    figure("model_access_ns", model["access_calibrated_ns"])
    figure("model_bitline_mv", model["bitline_calibrated_mv"])
    figure("access_code0_ns", model["access_code0_ns"])
    figure("access_code15_ns", model["access_code15_ns"])
    figure("code0_resolves", model["resolves_code0"])
    for index in range(simulate.CODES):
        figure(f"model_access_code{index}_ns", model[f"access_code{index}_ns"])
        figure(f"model_bitline_code{index}_mv", model[f"bitline_code{index}_mv"])

    # Sample the mismatch through the model
    if arguments.montecarlo:
        for name, value in results["sensitivities"].sigmas().items():
            figure(name, value)
        report(f"Monte Carlo of {arguments.montecarlo} samples, seed {arguments.seed}")
        _, summary = montecarlo.run(folder / "montecarlo", figures, results["sensitivities"], arguments.montecarlo,
                                    arguments.seed, report)
        for name, value in summary.items():
            figure(name, value)

    if arguments.no_transistors:
        report("transistor read not run (--no-transistors)")
        return

    # Read the same word at the same code on transistors
    measured = transistors.read(header, netlist, folder / "transistors", supply, code, report)
    error = 100 * abs(model["access_calibrated_ns"] - measured["access_ns"]) / measured["access_ns"]
    figure("transistor_cal_code", measured["cal_code"])
    figure("transistor_access_ns", measured["access_ns"])
    for name in ("clk_to_wordline_ns", "pulse_ns", "wordline_off_to_sae_ns", "bitline_mv", "replica_mv"):
        figure(f"transistor_{name}", measured[name])
    sense = measured["access_ns"] - measured["clk_to_wordline_ns"] - measured["pulse_ns"] - measured["wordline_off_to_sae_ns"]
    figure("transistor_sae_to_dout_ns", sense)
    figure("access_error_pct", error)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model")
    parser.add_argument("--no-transistors", action="store_true", help="simulate the blocks and run the model only")
    parser.add_argument("--montecarlo", type=int, default=0, metavar="SAMPLES",
                        help="find the mismatch sensitivities and calibrate the model over this many samples")
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)
    try:
        run(arguments)
    except (OutputError, MeasureError, NetlistError, parameters.ParameterError, OSError) as error:
        report(f"failed: {error}")
        return 1
    finally:
        used = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                   for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
        report(f"{used:.0f} s of CPU, ngspice and Icarus included")
    return 0
