# cal_fsm through the OpenROAD flow

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from .reports import CHECKS, CORNERS, ReportError, corner_power, corner_slack, route_violations

SOURCE = Path(__file__).resolve().parent
CONFIG = SOURCE / "config.mk"
KIT_LIBRARIES = ("sky130_fd_sc_hd__ss_n40C_1v60.lib", "sky130_fd_sc_hd__ff_n40C_1v95.lib")
STAGE_PATH = "sky130hd/cal_fsm/base"


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    return 1


def read(path):
    if not path.is_file():
        raise ReportError(f"{path} missing")
    return path.read_text()


def main():
    # Check the tools and the kit
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            return fail(f"{tool} not found on PATH")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not Path(flow_home, "Makefile").is_file():
        return fail(f"no flow Makefile under FLOW_HOME ({flow_home!r})")
    # The flow's Makefile reads its defaults through a Python script that needs PyYAML
    python = os.environ.get("PYTHON_EXE") or sys.executable
    if subprocess.run([python, "-c", "import yaml"], capture_output=True).returncode != 0:
        return fail(f"{python} cannot import yaml, which the flow's Makefile needs")
    if shutil.which("time") is None:
        return fail("GNU time not found, which the flow's Makefile needs")
    libraries = Path(os.environ.get("PDK_ROOT", ""), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
    for library in KIT_LIBRARIES:
        if not (libraries / library).is_file():
            return fail(f"{libraries / library} missing")

    # Work in the run's own folder
    work = Path(os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    if work.is_relative_to(Path(flow_home).resolve()):
        return fail(f"refusing to work under FLOW_HOME ({work})")
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    logs = work / "logs" / STAGE_PATH
    reports = work / "reports" / STAGE_PATH

    # Run the stages up to detailed route, then the extraction and reports
    # The last target is the finish stage's report alone, so no GDS is streamed
    # and no DRC or LVS runs.
    make = ["make", "-f", str(Path(flow_home, "Makefile")), f"DESIGN_CONFIG={CONFIG}",
            f"WORK_HOME={work}", f"PYTHON_EXE={python}", "NUM_CORES=1"]
    stages = ["synth", "floorplan", "place", "cts", "route", str(logs / "6_report.log")]
    started = time.monotonic()
    with open(work / "flow.log", "w") as log:
        for stage in stages:
            name = Path(stage).stem
            print(f"flow: {name}", flush=True)
            run = subprocess.run(make + [stage], cwd=work, stdout=log, stderr=subprocess.STDOUT)
            if run.returncode != 0:
                return fail(f"make {name} failed with status {run.returncode}, see {work / 'flow.log'}")
    elapsed = time.monotonic() - started
    print(f"flow: run time {int(elapsed // 60)} min {int(elapsed % 60):02d} s", flush=True)

    # Read the figures from the reports
    try:
        drc, antenna = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))
        slack = corner_slack(read(reports / "6_corner_slack.rpt"))
        power = corner_power(read(reports / "6_finish.rpt"))
    except ReportError as error:
        return fail(str(error))

    print(f"route_drc_violations = {drc}")
    print(f"antenna_violations = {antenna}")
    print(f"route_violations = {drc + antenna}")
    for corner in CORNERS:
        for check in CHECKS:
            print(f"{check}_slack_{corner}_ns = {slack[(check, corner)]:.4f}")
    for corner in CORNERS:
        print(f"power_{corner}_uw = {power[corner] * 1e6:.4g}")
    return 0


sys.exit(main())
