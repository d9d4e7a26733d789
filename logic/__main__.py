# Logic bench and reset test

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from .results import OutputError, bench_failures, reset_unknowns

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot")
PARAMETER_FILE = "model_parameters.txt"


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    return 1


def compile_bench(iverilog, work, bench, rtl):
    image = work / f"{bench}.vvp"
    sources = [ROOT / "logic" / f"{bench}.sv", ROOT / "model" / "sram16x16_model.sv", rtl]
    run = subprocess.run([iverilog, "-g2012", "-o", str(image)] + [str(source) for source in sources],
                         capture_output=True, text=True)
    if run.returncode != 0:
        raise OutputError(f"iverilog {bench}: {run.stdout}{run.stderr}")
    return image


def simulate(vvp, image, folder, parameters, arguments):
    # Give the run its own folder with the corner's figures under the model's name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(parameters, folder / PARAMETER_FILE)
    run = subprocess.run([vvp, "-n", str(image)] + arguments, cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise OutputError(f"vvp {image.name} in {folder.name} exited with {run.returncode}:\n{run.stdout}{run.stderr}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m logic")
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / "cal_fsm.sv", help="FSM source")
    parser.add_argument("--parameters", type=Path, default=ROOT / "tests" / "cases" / "model_params",
                        help="folder of per-corner model figures, CORNER.txt")
    options = parser.parse_args(argv)

    # Check the tools and inputs
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        return fail("iverilog and vvp must be on PATH")
    rtl = options.rtl.resolve()
    if not rtl.is_file():
        return fail(f"{rtl} missing")
    figures = {corner: (options.parameters / f"{corner}.txt").resolve() for corner in CORNERS}
    missing = [str(path) for path in figures.values() if not path.is_file()]
    if missing:
        return fail(f"model figures missing: {', '.join(missing)}")

    work = Path(os.environ.get("SIGNOFF_DIR", "build/logic")).resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Compile both benches afresh
        print(f"logic: compiling with {rtl.relative_to(ROOT) if rtl.is_relative_to(ROOT) else rtl}", flush=True)
        bench = compile_bench(iverilog, work, "logic_tb", rtl)
        reset = compile_bench(iverilog, work, "reset_tb", rtl)

        # Run the bench at each corner's figures
        failing = []
        for corner in CORNERS:
            output = simulate(vvp, bench, work / corner, figures[corner], [f"+corner={corner}"])
            for line in output.splitlines():
                if line.startswith(f"corner {corner}:"):
                    print(f"logic: {line}")
                elif line.startswith("  "):
                    print(f"logic: {corner}: {line.strip()}")
            cases = bench_failures(output)
            print(f"logic: {corner}: {len(cases)} failing cases", flush=True)
            failing += [f"{corner}/{name}" for name in cases]

        # Run the reset test at typical figures
        output = simulate(vvp, reset, work / "reset", figures["tt"], [])
        unknown = reset_unknowns(output)
    except OutputError as error:
        return fail(str(error))

    for name in failing:
        print(f"logic: failing case {name}")
    for name in unknown:
        print(f"logic: unknown output after reset: {name}")
    print(f"failures = {len(failing)}")
    print(f"unknown_outputs = {len(unknown)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
