# Transistor read of the model bench

import re
import subprocess
import sys
from pathlib import Path

from estimator import mismatch
from estimator.ngspice import OutputError
from measure.read import calibration
from measure.report import clock_edges
from measure.tracking import SPICEINIT, expand
from measure.wrdata import MeasureError, read_columns

from . import analysis
from .blocks import GRID_NS, READ_WINDOW_NS, grid

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "model_read.sp"
RUN_MINUTES = 25

sys.path.insert(0, str(ROOT / "benches"))
import sequences as seq  # noqa: E402

BITS = seq.BITS
NODES = (["clk", "rst_n", "cal_done", "cal_fail"] + [f"cal_code{bit}" for bit in range(4)]
         + [f"dout{bit}" for bit in range(BITS)])
INNER = {"wl": "wl0", "sae": "sae", "start_rd": "start_rd", "fire_r": "fire_r", "rbl": "rbl", "rblb": "rblb",
         "bl0": "bl0", "blb0": "blb0", "bl15": "bl15", "blb15": "blb15"}


def deck_text(header, netlist, code, storage, storage_bar, supply):
    """The read deck with the code pins forced, word 0 at its inverse and a grid through the measured read."""
    body = [line for line in DECK.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    text = expand("\n".join(body))
    text, count = re.subn(r"(?im)^\.param\s+pin_code=0\s+pin_sel=0\s*$", f".param pin_code={code} pin_sel=1", text)
    if count != 1:
        raise OutputError("the macro fixture's code pin parameters were not found")

    operations = seq.model_operations()
    data = operations[-1][2]
    levels = []
    for bit in range(BITS):
        value = 1 - ((data >> bit) & 1)
        levels += [f"v(xmacro.xarray.xc0_{bit}.{storage})={supply * value:g}",
                   f"v(xmacro.xarray.xc0_{bit}.{storage_bar})={supply * (1 - value):g}"]
    initial = ".ic " + "\n+ ".join(" ".join(levels[index:index + 4]) for index in range(0, len(levels), 4))

    edge = seq.cycle_start_ns(seq.first_access_cycle() + len(operations) - 1)
    names = list(NODES) + [f"xmacro.{node}" for node in INNER.values()]
    saved = " ".join(names)
    stop = edge + READ_WINDOW_NS[1] + 0.9
    control = f".control\nsave {saved}\ntran 0.5n {stop:g}n\nwrdata model_read_waves.txt {saved}\n.endc\n"
    return (f"* model read at code {code}\n.include {header}\n.include {netlist}\n{text}\n{initial}\n"
            f"{grid([(edge + READ_WINDOW_NS[0], edge + READ_WINDOW_NS[1])], GRID_NS)}{control}.end\n")


def read(header, netlist, folder, supply, code, report):
    """Calibrate the macro, then write and read word 0 at code; its figures in ns, mV and codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = mismatch.read_devices(Path(netlist).read_text())
    path = folder / "run.sp"
    path.write_text(deck_text(header, netlist, code, cell.storage, cell.storage_bar, supply))
    (folder / ".spiceinit").write_text(SPICEINIT)
    report(f"transistor read: calibration, then word 0 at code {code} on the whole macro")
    with open(folder / "run.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=RUN_MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise OutputError(f"the transistor read ran past {RUN_MINUTES} minutes") from None
    if status != 0:
        raise OutputError(f"ngspice exited with {status} in {folder}")
    names = list(NODES) + list(INNER)
    waves = dict(zip(names, read_columns(str(folder / "model_read_waves.txt"), len(names))))
    return measure(waves, supply)


def measure(waves, supply):
    operations = seq.model_operations()
    first = seq.first_access_cycle()
    period = seq.PERIOD_NS * 1e-9
    _, half, edges = clock_edges(waves, first + len(operations))
    found = calibration(waves, edges, edges[first], half)
    if found is None:
        raise MeasureError("calibration did not finish before the first access, or failed")
    edge = edges[first + len(operations) - 1]
    data = operations[-1][2]
    figures = analysis.path_read(waves, edge, period, supply, {0: data & 1, 15: (data >> 15) & 1})
    figures["access_ns"] = analysis.access(waves, BITS, edge, period, supply, data)
    figures["cal_cycles"], figures["cal_code"] = found
    return figures

