# Icarus build and run of the model bench

import subprocess
from pathlib import Path

from estimator.ngspice import OutputError

from . import analysis

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model" / "sram16x16_model_tb.sv", ROOT / "model" / "sram16x16_model.sv", ROOT / "rtl" / "cal_fsm.sv"]
PROGRAM = "model.vvp"
RUN_SECONDS = 120

CODES = 16
READS = ["calibrated"] + [f"code{code}" for code in range(CODES)]
NAMES = (["cal_cycles", "cal_fail", "cal_code", "reads"]
         + [f"{kind}_{read}{unit}" for read in READS
            for kind, unit in (("access", "_ns"), ("bitline", "_mv"), ("replica", "_mv"), ("resolves", ""))])


def build(folder):
    """Compile the model and its bench from source into folder."""
    command = ["iverilog", "-g2012", "-o", str(Path(folder) / PROGRAM)] + [str(source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, timeout=RUN_SECONDS)
    if result.returncode != 0 or result.stderr.strip():
        raise OutputError(f"iverilog failed: {(result.stderr or result.stdout).strip()[:400]}")


def run(folder, arguments=(), names=NAMES):
    """Run the bench in folder, which holds model_parameters.txt, and return the named figures."""
    result = subprocess.run(["vvp", "-n", PROGRAM, *arguments], cwd=folder, capture_output=True, text=True,
                            timeout=RUN_SECONDS)
    text = result.stdout + result.stderr
    if result.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise OutputError(f"the model bench failed: {text.strip()[-400:]}")
    return analysis.figures(result.stdout, names)
