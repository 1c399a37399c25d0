# ---------------------------------------------------------------------------
# crossings.py : block benches at the corner crossings
# ---------------------------------------------------------------------------

import argparse
import datetime
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = "signoff/dilcpll.toml"
WORK = ROOT / "build" / "crossings"

# Each crossing lies inside the specification's ranges of process, supply
# (1.71 to 1.89 V) and temperature (-40 to 125 C), but off the three sign-off
# corners.
CROSSINGS = [
    ("slow_cold",     "ss", 1.71, -40, "high", "high", "slow devices and passives, cold, low supply"),
    ("fast_hot",      "ff", 1.71, 125, "low",  "low",  "fast devices and passives, hot, low supply"),
    ("fast_hot_high", "ff", 1.89, 125, "low",  "low",  "fast devices and passives, hot, high supply"),
    ("ss_low_rc",     "ss", 1.71, 125, "low",  "low",  "slow devices against low resistance and capacitance"),
    ("ff_high_rc",    "ff", 1.89, -40, "high", "high", "fast devices against high resistance and capacitance"),
]

# the shortest bench of each block
BENCHES = [
    ("bias", "bias, vreg_clk"),
    ("div",  "tspc_div12, tspc_div2, ref_buf"),
    ("cml",  "cml_div2, cml2cmos"),
    ("pfd",  "pfd"),
    ("cp",   "cp_prop, cp_int"),
]


# blocks whose shortest bench this pass leaves out, with the reason
LEFT_OUT = [
    ("vco", "vco, coil", "the tuning bench takes about 15 minutes a run"),
]


class CrossingError(Exception):
    """A crossing run that left no readable result."""


# ---------------------------------------------------------------------------
# Configuration with the crossing corners
# ---------------------------------------------------------------------------

def write_config(path):
    lines = [f'include = "{CONFIG}"', ""]
    for name, process, vdd, temp, res, cap, _ in CROSSINGS:
        lines += ["[[corner]]",
                  f'name    = "{name}"',
                  f'process = "{process}"',
                  f"vdd     = {vdd}",
                  f"temp    = {temp}",
                  f'res     = "{res}"',
                  f'cap     = "{cap}"',
                  ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


# ---------------------------------------------------------------------------
# One bench at one crossing
# ---------------------------------------------------------------------------

ROW = re.compile(r"^row (?P<row>\S+), (?P<status>met|missed) on the (?P<netlist>\w+): "
                 r"(?P<worst>\S+)(?P<unit> \S+)? \((?P<limit>[^)]*)\) at (?P<where>\S+)$")
UNMEASURED = re.compile(r"^row (?P<row>\S+), not measured: (?P<reason>.*)$")


def read_rows(text):
    """Judged rows from the output of signoff sim, one dictionary a row."""
    rows = []
    for line in text.splitlines():
        if not line.startswith("row "):
            continue
        line = line.strip()
        match = ROW.match(line)
        if match:
            rows.append(match.groupdict())
            continue
        match = UNMEASURED.match(line)
        if not match:
            raise CrossingError(f"unreadable row line: {line}")
        rows.append({"row": match["row"], "status": "not measured", "netlist": "",
                     "worst": "", "unit": None, "limit": "", "where": "",
                     "reason": match["reason"]})
    return rows


def judge_output(text, bench, crossing, returncode=0):
    """Rows and the reason a run failed, from the output of signoff sim."""
    # a run that signoff voids names the reason on the bench's first line
    voided = re.search(rf"^{bench} {crossing}: ((ngspice:|the measure|timed out|"
                       rf"time-out|crash).*)$", text, re.MULTILINE)
    try:
        rows = read_rows(text)
    except CrossingError as error:
        return [], str(error)
    if voided:
        return rows, voided.group(1)[:200]
    if returncode != 0 and not rows:
        return rows, f"signoff exit {returncode}"
    return rows, ""


def run_bench(config, bench, crossing):
    out = WORK / f"{bench}_{crossing}"
    command = ["signoff", "sim", str(config), bench, "--corner", crossing,
               "-j", "1", "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (WORK / f"{bench}_{crossing}.txt").write_text(text)
    return judge_output(text, bench, crossing, result.returncode)


def saved_bench(bench, crossing):
    path = WORK / f"{bench}_{crossing}.txt"
    if not path.is_file():
        return [], f"no saved run ({path.name})"
    return judge_output(path.read_text(), bench, crossing)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def rst_table(header, body):
    widths = [max(len(str(row[i])) for row in [header] + body) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in body:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return lines


def write_report(path, results, benches):
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = [
        "..",
        "   Generated by benches/crossings.py (make crossings). Do not edit by hand.",
        "",
        "Corner crossings",
        "================",
        "",
        "1 Crossings",
        "-----------",
        "",
        "Each block's shortest bench is run once, outside CI, at the crossings below,",
        "which the specification's ranges allow but the three sign-off corners miss.",
        "The divider cml_div2 is simulated from its extracted layout, every other",
        "block from its schematic. The table was written on",
        f"{stamp} from the runs in build/crossings.",
        "",
    ]
    lines += rst_table(
        ["Crossing", "Process", "vdd (V)", "Temp (C)", "Res", "Cap", "Case"],
        [[name, process, f"{vdd:.2f}", temp, res, cap, about]
         for name, process, vdd, temp, res, cap, about in CROSSINGS])
    lines += ["", "The following benches were run.", ""]
    lines += rst_table(["Bench", "Blocks"], [[bench, blocks] for bench, blocks in BENCHES
                                             if bench in benches])
    skipped = [bench for bench, _ in BENCHES if bench not in benches]
    if skipped:
        lines += ["", f"Not run in this pass: {', '.join(skipped)}."]
    for bench, blocks, reason in LEFT_OUT:
        lines += ["", f"The {bench} bench ({blocks}) is not run at the crossings, because {reason}."]

    lines += ["", "2 Results", "---------", "",
              "The rows of the sign-off configuration are judged at each crossing in the",
              "following table. A run that stopped or measured nothing is listed with",
              "its reason in place of a row.", ""]
    body = []
    for (bench, crossing), (rows, failure) in results.items():
        if failure:
            body.append([crossing, bench, "(run)", "", "", "failed: " + failure.split("; see ")[0]])
        for row in rows:
            body.append([crossing, bench, row["row"], row["limit"],
                         row["worst"] + (row["unit"] or ""), row["status"]])
        if not rows and not failure:
            body.append([crossing, bench, "(no row)", "", "", "ran, no row to judge"])
    lines += rst_table(["Crossing", "Bench", "Row", "Limit", "Worst", "Status"], body)
    lines += ["", "Each run's deck and log are in build/crossings/BENCH_CROSSING/spec, and",
              "its printed output in build/crossings/BENCH_CROSSING.txt."]
    path.write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="block benches at the corner crossings")
    parser.add_argument("--bench", action="append", choices=[bench for bench, _ in BENCHES],
                        help="run only these benches (default: all)")
    parser.add_argument("--report", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--keep", action="store_true",
                        help="report the other benches from their saved runs in build/crossings")
    parser.add_argument("--saved", action="store_true",
                        help="run nothing, report every bench from its saved runs")
    args = parser.parse_args()
    benches = args.bench or [bench for bench, _ in BENCHES]
    if args.saved:
        benches, args.keep = [], True

    config = WORK / "crossings.toml"
    write_config(config)
    results = {}
    for bench, _ in BENCHES:
        if bench not in benches and not args.keep:
            continue
        for crossing, *_ in CROSSINGS:
            if bench in benches:
                rows, failure = run_bench(config, bench, crossing)
            else:
                rows, failure = saved_bench(bench, crossing)
            results[(bench, crossing)] = (rows, failure)
            missed = [row["row"] for row in rows if row["status"] != "met"]
            print(f"{bench:5s} {crossing:13s} {failure or ('missed ' + ', '.join(missed) if missed else 'ok')}",
                  flush=True)
    write_report(pathlib.Path(args.report), results,
                 [bench for bench, _ in BENCHES if (bench, CROSSINGS[0][0]) in results])

    bad = [key for key, (rows, failure) in results.items()
           if failure or any(row["status"] != "met" for row in rows)]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
