#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# logic_bench.py : logic bench and reset test of pll_ctrl
# ---------------------------------------------------------------------------

import argparse
import os
import pathlib
import sys

TB = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(TB))

from logic_results import (ResultError, count_failures, crossing_errors, read_records,  # noqa: E402
                           reset_unknowns)
from rtl_sim import SimulationError, run_cocotb, run_crossing_test, run_reset_test  # noqa: E402

CASES = ("lock_tt", "lock_ss", "lock_ff", "no_band_reaches", "railed_20mhz",
         "straddle_phases", "half_count_phases", "trim_range", "lock_rule_terms",
         "temperature_ramp", "preset_ss", "lol_recovery", "async_reset", "registers",
         "count_crossing")

# reset_tb.sv samples 20 clk edges in reset and 1500 after release, cdc_tb.sv
# 3990 after its settling cycles
RESET_SAMPLES = 1520
CROSSING_SAMPLES = 3990


def crossing_record(text):
    errors, samples = crossing_errors(text, CROSSING_SAMPLES)
    check = {"name": "every total within one count of the edges before it", "ok": errors == 0,
             "detail": f"{errors} of {samples} samples off"}
    return {"case": "count_crossing", "checks": [check], "figures": {"samples_off": errors}}


def main():
    parser = argparse.ArgumentParser(description="logic bench and reset test of pll_ctrl")
    parser.add_argument("--cases", help="folder of the parameter sets (default tests/cases)")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    options = parser.parse_args()

    workdir = pathlib.Path(options.out).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    results = workdir / "logic_results.jsonl"
    if results.exists():
        results.unlink()

    env = {"LOGIC_RESULTS": str(results)}
    if options.cases:
        env["LOGIC_CASES_DIR"] = str(pathlib.Path(options.cases).resolve())

    try:
        unknowns = reset_unknowns(run_reset_test(workdir), RESET_SAMPLES)
        crossing = crossing_record(run_crossing_test(workdir))
        run_cocotb("logic_cases", workdir, extra_env=env)
        if not results.exists():
            raise SimulationError("the cocotb run wrote no case record")
        failures, lines = count_failures(read_records(results) + [crossing], CASES)
    except (SimulationError, ResultError, OSError) as failure:
        print(f"logic bench could not run: {failure}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    print(f"failures = {failures}")
    print(f"reset_unknowns = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
