#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# run_flow.py : pll_ctrl through the stock OpenROAD flow
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import resource
import shutil
import subprocess
import sys
import time

FLOW = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(FLOW))

from flow_figures import CORNERS, FlowError, route_violations, worst_slacks  # noqa: E402

CONFIG = FLOW / "config.mk"
TIMING = FLOW / "corner_sta.tcl"
STAGES = (("synthesis", "synth"), ("floorplan", "floorplan"), ("placement", "place"),
          ("clock tree", "cts"), ("routing", "route"), ("final report and GDS", "finish"))
LOGS_PATH = "logs/sky130hd/pll_ctrl/base"
RESULTS_PATH = "results/sky130hd/pll_ctrl/base"
REPORTS_PATH = "reports/sky130hd/pll_ctrl/base"


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def make(flow_home, work, target, log, extra=()):
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_HOME={flow_home}", *extra, target]
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"make {target} failed (exit {result.returncode}), see {log}")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    parser = argparse.ArgumentParser(description="pll_ctrl through the stock OpenROAD flow")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/flow/run"))
    options = parser.parse_args()

    flow_home = pathlib.Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = pathlib.Path(options.out).resolve() / "orfs"
    logs = work / "make"

    # The stock flow skips a stage whose results are newer than its inputs,
    # so a run always starts from an empty folder.
    shutil.rmtree(work, ignore_errors=True)
    logs.mkdir(parents=True, exist_ok=True)

    # Yosys's abc can hang where TMPDIR is long.
    os.environ["TMPDIR"] = "/tmp"
    start = time.monotonic()

    try:
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no stock flow at {flow_home}")

        # Flow stages
        for stage, target in STAGES:
            print(f"flow: {stage}", flush=True)
            make(flow_home, work, target, logs / f"{target}.log")

        # Timing, one corner loaded at a time
        reports = {}
        for corner in CORNERS:
            print(f"flow: timing at the {corner} corner", flush=True)
            stem = f"corner_sta_{corner}"
            make(flow_home, work, "run", logs / f"{stem}.log",
                 (f"RUN_SCRIPT={TIMING}", f"RUN_LOG_NAME_STEM={stem}", f"FLOW_CORNER={corner}"))
            reports[corner] = read(work / LOGS_PATH / f"{stem}.log")

        violations = route_violations(read(work / LOGS_PATH / "5_2_route.json"),
                                      read(work / REPORTS_PATH / "5_route_drc.rpt"))
        setup, hold, slacks = worst_slacks(reports)
        if not (work / RESULTS_PATH / "6_final.gds").is_file():
            raise FlowError("the flow wrote no GDS")
    except (FlowError, OSError) as failure:
        print(f"flow bench could not run: {failure}", file=sys.stderr)
        return 1

    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"flow: {corner} corner setup slack {corner_setup:.4f} ns, "
              f"hold slack {corner_hold:.4f} ns")
    print(f"flow: {cpu_seconds():.0f} CPU s (user and system) in {time.monotonic() - start:.0f} s")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
