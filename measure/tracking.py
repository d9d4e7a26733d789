"""Carried calibration: calibrate at one supply and temperature, read at another"""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from measure import read, trip
from measure.wrdata import MeasureError, read_columns

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import sequences as seq  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
READ_DECK = ROOT / "benches" / "read.sp"
TRIP_DECK = ROOT / "benches" / "trip.sp"
RUN_MINUTES = 25
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def condition(text):
    """Parse 'VDD/TEMP' (volts, Celsius) into a pair of floats."""
    try:
        vdd, temp = (float(field) for field in text.split("/"))
    except ValueError as error:
        raise argparse.ArgumentTypeError(f"{text!r} is not VDD/TEMP") from error

    # refuse nan and inf, which float() reads but ngspice cannot simulate
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise argparse.ArgumentTypeError(f"{text!r} is not VDD/TEMP with finite numbers")
    return vdd, temp


def carry(text):
    """Parse 'VDD/TEMP:VDD/TEMP' into the calibration and the read condition."""
    if text.count(":") != 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not VDD/TEMP:VDD/TEMP")
    found, used = text.split(":")
    return condition(found), condition(used)


def expand(text):
    """Deck text with $ROOT replaced, and each bench include, and each include that names $ROOT, inlined."""
    lines = []
    for line in text.replace("$ROOT", str(ROOT)).splitlines():
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match and (Path(match[1]).parent == ROOT / "benches" or "$ROOT" in Path(match[1]).read_text()):
            lines.append(expand(Path(match[1]).read_text()))
        else:
            lines.append(line)
    return "\n".join(lines)


def header_at(header, vdd, temp):
    """The corner's header moved to another supply and temperature."""
    text, temps = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temp:g}", header)
    text, supplies = re.subn(r"(?im)^\.param\s+vdd\s*=\s*\S+", f".param vdd={vdd:g}", text)
    if temps != 1 or supplies != 1:
        raise MeasureError("the header does not set .temp and .param vdd exactly once")
    return text


def run_deck(deck, folder, header, netlist, vdd, temp, code=None):
    """Run a macro bench deck at a supply and temperature, with the code pins forced if code is given."""
    folder.mkdir(parents=True, exist_ok=True)
    body = [line for line in deck.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    text = expand("\n".join(body))
    if code is not None:
        text, count = re.subn(r"(?im)^\.param\s+pin_code=0\s+pin_sel=0\s*$", f".param pin_code={code} pin_sel=1", text)
        if count != 1:
            raise MeasureError("the bench's code pin parameters were not found")
    path = folder / "run.sp"
    path.write_text(f"* {deck.stem} at {vdd:g} V, {temp:g} C\n{header_at(header, vdd, temp)}\n.include {netlist}\n{text}\n.end\n")
    (folder / ".spiceinit").write_text(SPICEINIT)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                timeout=RUN_MINUTES * 60).returncode
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} in {folder}")


def calibrate(folder, header, netlist, vdd, temp):
    """Code that calibration finds at a supply and temperature, from the trip bench."""
    print(f"tracking: calibrating at {vdd:g} V {temp:g} C", flush=True)
    run_deck(TRIP_DECK, folder, header, netlist, vdd, temp)
    columns = read_columns(str(folder / "trip_waves.txt"), len(trip.NAMES))
    figures = trip.analyse(dict(zip(trip.NAMES, columns)), seq.trip_operations(),
                           seq.first_access_cycle(), seq.PERIOD_NS * 1e-9)
    if figures["cal_fail"]:
        raise MeasureError(f"calibration failed at {vdd:g} V {temp:g} C")
    return figures["cal_code"]


def read_at(folder, header, netlist, vdd, temp, code):
    """Read bench figures at a supply and temperature with the code pins forced."""
    print(f"tracking: reading at {vdd:g} V {temp:g} C with code {code}", flush=True)
    run_deck(READ_DECK, folder, header, netlist, vdd, temp, code)
    columns = read_columns(str(folder / "read_waves.txt"), len(read.NAMES))
    figures, faults = read.analyse(dict(zip(read.NAMES, columns)), seq.read_operations(),
                                   seq.first_access_cycle(), seq.PERIOD_NS * 1e-9)
    if faults:
        raise MeasureError(f"off-rail at the start of a measured cycle in {folder}: {faults[0]}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.tracking", description=__doc__)
    parser.add_argument("carries", nargs="+", type=carry, help="VDD/TEMP:VDD/TEMP, calibrate at the first and read at the second")
    arguments = parser.parse_args(argv)
    try:
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        print(f"tracking: {error.args[0]} is not set; this runs as a signoff command bench", file=sys.stderr)
        return 1

    try:
        codes, reads, worst = {}, {}, None
        for number, (found, used) in enumerate(arguments.carries):
            # calibrate once at each condition
            if found not in codes:
                codes[found] = calibrate(folder / f"calibrate_{len(codes)}", header, netlist, *found)
                print(f"calibrated_code_{len(codes) - 1} = {codes[found]}")

            # read once at each condition and code
            if (used, codes[found]) not in reads:
                reads[used, codes[found]] = read_at(folder / f"carry_{number}", header, netlist, *used, codes[found])
            figures = reads[used, codes[found]]
            print(f"carry_{number}_mv = {figures['bitline_mv']:.4g}")
            print(f"tracking: {found[0]:g} V {found[1]:g} C code {codes[found]} read at {used[0]:g} V {used[1]:g} C: "
                  f"{figures['bitline_mv']:.1f} mV", flush=True)
            worst = figures["bitline_mv"] if worst is None else min(worst, figures["bitline_mv"])
    except (MeasureError, OSError, subprocess.TimeoutExpired) as error:
        print(f"tracking: {error}", file=sys.stderr)
        return 1
    print(f"bitline_mv = {worst:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
