#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# datasheet.py : datasheet results tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import math
import pathlib
import re
import sys
import tomllib

ROOT    = pathlib.Path(__file__).resolve().parent.parent
CONFIGS = ["signoff/dilcpll.toml", "signoff/cml_div2.toml"]

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

STATUS_TEXT = re.compile(r"^(met|missed|not measured)(?: on the (?:schematic|layout))?( \(stretch\))?$")
LIMIT_TEXT  = re.compile(r"^(?:at least (\S+), at most (\S+)|at least (\S+)|at most (\S+))$")
SAMPLE_TEXT = re.compile(r"^(\w+)(?: sample (\d+))?$")

NETLIST_SOURCE = {"schematic": "schematic", "layout": "extracted"}
BENCH_SOURCE   = {"model": "model", "logic": "RTL against the model",
                  "flow": "routed logic, stock OpenROAD flow"}
EXTRACTED      = "extracted by Magic"

# The loop bench fits its step-response rows to the settling run, whose
# oscillator and dividers are behavioural, so the bench's cell list does not
# describe them. lock_ok needs both of its runs, and only the ten cycles
# hold the drawn cells.
FIGURE_SOURCE = {
    "loop.settle_agree_pct": ("settling run, oscillator and dividers behavioural", None),
    "loop.wp_ratio":         ("settling run, oscillator and dividers behavioural", None),
    "loop.wn_ratio":         ("settling run, oscillator and dividers behavioural", None),
    "loop.lock_ok":          ("both loop runs", "in the ten cycles"),
}

UNIT_TEXT = {"us": "µs", "uA": "µA", "mV/us": "mV/µs", "Ohm": "Ω"}

# ngspice figures carry about five significant digits
DIGITS = 5


class DatasheetError(Exception):
    pass


# ---------------------------------------------------------------------------
# Configuration
# ---------------------------------------------------------------------------

def read_toml(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from error


def read_config(path, root):
    """Name, corners, rows, benches and drawn cells of a sign-off
    configuration and the limits file it includes. Each row is marked as the
    specification's when it comes from the included file."""
    config = read_toml(path)
    included = read_toml(root / config["include"]) if "include" in config else {}

    rows = []
    for source, locked in ((included, True), (config, False)):
        for spec in source.get("spec", []):
            rows.append(dict(spec, locked=locked))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")

    corners = [corner["name"] for corner in included.get("corner", []) + config.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] entries")

    benches = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        benches[bench["name"]] = [cells] if isinstance(cells, str) else list(cells)

    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    library = config.get("library", {})
    if "layout" in library:
        drawn += library.get("cells", [])

    return {"name": config.get("name", path.stem), "corners": corners, "rows": rows,
            "benches": benches, "drawn": drawn}


# ---------------------------------------------------------------------------
# Run output
# ---------------------------------------------------------------------------

def read_values(path, rows, corners):
    """values.csv as {row: {corner: [(sample, value)]}}, with the netlist
    kinds of each row."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    values, kinds = {}, {}
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: header is not {','.join(VALUES_HEADER)}")
    for number, cells in enumerate(lines[1:], 2):
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = cells
        if row not in rows:
            raise DatasheetError(f"{path}:{number}: row {row} is not in the configuration")
        if unit != rows[row]:
            raise DatasheetError(f"{path}:{number}: unit '{unit}', not '{rows[row]}'")
        match = SAMPLE_TEXT.match(where)
        if not match or match.group(1) not in corners:
            raise DatasheetError(f"{path}:{number}: unreadable corner '{where}'")
        try:
            value = float(text)
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value '{text}' is not a finite number")
        sample = int(match.group(2)) if match.group(2) else None
        values.setdefault(row, {}).setdefault(match.group(1), []).append((sample, value))
        kinds.setdefault(row, set()).add(netlist)
    return values, kinds


def split_row(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    """table.md as {about: (limit text, status text)}."""
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    table = {}
    header_seen = rule_seen = False
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        cells = split_row(line.strip())
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: unreadable line")
        if not header_seen:
            if cells != TABLE_HEADER:
                raise DatasheetError(f"{path}:{number}: header is not {' | '.join(TABLE_HEADER)}")
            header_seen = True
            continue
        if not rule_seen:
            if any(set(cell) != {"-"} for cell in cells):
                raise DatasheetError(f"{path}:{number}: no rule under the header")
            rule_seen = True
            continue
        about, limit, status = cells[0], cells[1], cells[7]
        if about in table:
            raise DatasheetError(f"{path}:{number}: row '{about}' appears twice")
        if not STATUS_TEXT.match(status):
            raise DatasheetError(f"{path}:{number}: unreadable status '{status}'")
        table[about] = (limit, status)
    if not rule_seen:
        raise DatasheetError(f"{path}: no table")
    return table


def drawn_netlists(folder, drawn):
    """The drawn cells that the run simulated from their extraction."""
    extracted = set()
    for cell in drawn:
        path = folder / "netlists" / f"{cell}.spice"
        if not path.is_file():
            raise DatasheetError(f"{path}: no such file")
        with open(path) as handle:
            if EXTRACTED in handle.readline():
                extracted.add(cell)
    return extracted


# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

def number_text(value):
    text = f"{value:.{DIGITS}g}"
    return "0" if text == "-0" else text


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return number_text(low) if low == high else f"{number_text(low)} to {number_text(high)}"
    if high is not None:
        return f"≤ {number_text(high)}"
    if low is not None:
        return f"≥ {number_text(low)}"
    raise DatasheetError(f"row {row['name']} has no limit")


def check_limit(row, text):
    """The table's limit must be the configuration's."""
    match = LIMIT_TEXT.match(text)
    try:
        low, high, low_only, high_only = [None if group is None else float(group)
                                          for group in match.groups()]
    except (AttributeError, ValueError):
        raise DatasheetError(f"row {row['name']}: unreadable limit '{text}'") from None
    low = low if low is not None else low_only
    high = high if high is not None else high_only
    if low != row.get("min") or high != row.get("max"):
        raise DatasheetError(f"row {row['name']}: the run's limit '{text}' is not the configuration's")


def margin(row, value):
    """Distance inside the nearer limit, negative outside."""
    margins = []
    if row.get("min") is not None:
        margins.append(value - row["min"])
    if row.get("max") is not None:
        margins.append(row["max"] - value)
    return min(margins)


def worst(row, samples):
    """The sample with the least margin to the row's limits."""
    return min(samples, key=lambda sample: margin(row, sample[1]))


def corner_text(row, samples):
    if not samples:
        return "not measured"
    if len(samples) == 1 and samples[0][0] is None:
        return number_text(samples[0][1])
    if any(sample is None for sample, _ in samples):
        raise DatasheetError(f"row {row['name']}: a corner holds samples and a plain value")
    sample, value = worst(row, samples)
    expected = row.get("samples", len(samples))
    if len(samples) != expected:
        return f"{number_text(value)} (sample {sample}, {len(samples)} of {expected} measured)"
    return f"{number_text(value)} (sample {sample} of {expected})"


def source_text(row, bench, kinds, benches, extracted):
    if not kinds:
        return "not measured"
    held = [cell for cell in benches.get(bench, []) if cell in extracted]
    if row["figure"] in FIGURE_SOURCE:
        base, where = FIGURE_SOURCE[row["figure"]]
        if held and where:
            base += f", extracted {', '.join(held)} {where}"
        return base
    if bench in BENCH_SOURCE:
        base = BENCH_SOURCE[bench]
    else:
        if len(kinds) != 1 or next(iter(kinds)) not in NETLIST_SOURCE:
            raise DatasheetError(f"row {row['name']}: netlist kinds {sorted(kinds)}")
        base = NETLIST_SOURCE[next(iter(kinds))]
    if held and base != "extracted":
        base += ", extracted " + ", ".join(held)
    return base


def build_rows(config, folder):
    """Table rows of one configuration's run folder, the specification's
    rows first."""
    units = {row["name"]: row.get("unit", "") for row in config["rows"]}
    values, kinds = read_values(folder / "spec" / "values.csv", units, config["corners"])
    table = read_table(folder / "spec" / "table.md")
    needs_netlist = any(cell in config["drawn"]
                        for row in config["rows"]
                        for cell in config["benches"].get(row["figure"].split(".")[0], []))
    extracted = drawn_netlists(folder, config["drawn"]) if needs_netlist else set()

    abouts = {row.get("about", row["name"]) for row in config["rows"]}
    unknown = sorted(set(table) - abouts)
    if unknown:
        raise DatasheetError(f"{folder}: table row '{unknown[0]}' is not in the configuration")

    result = []
    for row in config["rows"]:
        about = row.get("about", row["name"])
        if about not in table:
            raise DatasheetError(f"{folder}: row {row['name']} is missing from table.md")
        limit, status = table[about]
        check_limit(row, limit)
        state, stretch = STATUS_TEXT.match(status).groups()
        measured = values.get(row["name"], {})
        if state == "not measured" and measured:
            raise DatasheetError(f"row {row['name']}: values given but table.md says not measured")
        if state != "not measured" and not measured:
            raise DatasheetError(f"row {row['name']}: {state} in table.md but no values")

        judged = row.get("corners", config["corners"])
        cells = []
        for corner in config["corners"]:
            if corner in judged:
                cells.append(corner_text(row, measured.get(corner, [])))
            else:
                cells.append(f"{', '.join(judged)} only")
        bench = row["figure"].split(".")[0]
        result.append({
            "name": row["name"], "about": about, "locked": row["locked"],
            "limit": limit_text(row), "corners": cells,
            "unit": UNIT_TEXT.get(row.get("unit", ""), row.get("unit", "")),
            "source": source_text(row, bench, kinds.get(row["name"], set()),
                                  config["benches"], extracted),
            "status": state + (", stretch" if stretch else ""),
        })
    return result


# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

def list_table(title, corners, rows):
    widths = [14, 30, 8, 6] + [9] * len(corners) + [12, 8]
    header = ["Row", "Parameter", "Limit", "Unit"] + corners + ["Source", "Status"]
    lines = [f".. list-table:: {title}", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + [[row["name"], row["about"], row["limit"], row["unit"]]
                             + row["corners"] + [row["source"], row["status"]] for row in rows]:
        for index, cell in enumerate(cells):
            text = str(cell).replace("*", "\\*")
            lines.append(f"   {'*' if index == 0 else ' '} -{' ' + text if text else ''}")
    return "\n".join(lines) + "\n"


def write_results(out, run, tables):
    parts = [".. Generated by benches/datasheet.py (make datasheet) from the sign-off "
             "output of the run named in each caption. Do not edit by hand.", ""]
    for title, corners, rows in tables:
        parts.append(list_table(f"{title}, {run}", corners, rows))
    out.write_text("\n".join(parts))


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet results tables from a sign-off run")
    parser.add_argument("--run-folder", required=True, help="folder holding one folder a configuration")
    parser.add_argument("--run", required=True, help="the command and commit of the run, for the captions")
    parser.add_argument("--out", required=True)
    parser.add_argument("--config", action="append", help=f"configurations (default {' '.join(CONFIGS)})")
    parser.add_argument("--root", default=str(ROOT), help="project root for the configurations")
    args = parser.parse_args(argv)

    root = pathlib.Path(args.root)
    tables = []
    for path in args.config or CONFIGS:
        config = read_config(root / path, root)
        folder = pathlib.Path(args.run_folder) / config["name"]
        print(f"datasheet: reading {config['name']}", flush=True)
        rows = build_rows(config, folder)
        own = [row for row in rows if not row["locked"]]
        locked = [row for row in rows if row["locked"]]
        tables.append((f"{config['name']}, rows of the specification", config["corners"], locked))
        if own:
            tables.append((f"{config['name']}, rows of the project", config["corners"], own))
    write_results(pathlib.Path(args.out), args.run, tables)
    print(f"datasheet: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DatasheetError as error:
        print(f"datasheet failed: {error}", file=sys.stderr)
        sys.exit(1)
