#!/usr/bin/env python3
"""Write doc/crossings.rst from one `signoff run signoff/crossings.toml`.

Usage: crossings_table.py OUT [--config signoff/crossings.toml] [--run build/signoff/crossings]
"""
import argparse
import csv
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
VERDICTS = ("PASS", "OPEN", "FAIL")
COLUMNS = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {
    "schematic": ("the schematic of the core, the coils and the VG2 divider (transistors, the kit's passive devices, "
                  "estimated wire loads and the lumped coil model) with the drawn blocks from their configured "
                  "extractions"),
    "configured": "the drawn block alone, from its capacitance-only extraction",
}


class TableError(Exception):
    pass


def read_config(path):
    try:
        config = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    corners = config.get("corner", [])
    rows = config.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path} has no [[corner]] or no [[spec]]")
    names = [corner["name"] for corner in corners]
    for row in rows:
        unknown = [where for where in row.get("corners", []) if where not in names]
        if unknown:
            raise TableError(f"{path}: row {row['name']} names {', '.join(unknown)}, which is no [[corner]] of it")
    return config.get("name", Path(path).stem), corners, rows


def row_corners(row, corners):
    """The corners a row runs at: its own list where it has one, else every corner."""
    return row.get("corners") or [corner["name"] for corner in corners]


def read_report(path, name):
    try:
        report = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise TableError(f"{path} is missing (run signoff run first)") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path} is not JSON ({error})") from None
    if not isinstance(report, dict):
        raise TableError(f"{path} holds no report")
    verdict = report.get("verdict")
    if report.get("name") != name:
        raise TableError(f"{path} is a run of {report.get('name')!r}, not of {name!r}")
    if verdict not in VERDICTS:
        raise TableError(f"{path}: the run ended {verdict!r}, which leaves no whole set of figures")
    return verdict


def read_values(path, corners, rows):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise TableError(f"{path} is missing (run signoff run first)") from None
    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: the header is not {','.join(COLUMNS)}")

    wanted = {(row["name"], where) for row in rows for where in row_corners(row, corners)}
    values = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(COLUMNS):
            raise TableError(f"{path}: line {number} has {len(fields)} fields where {len(COLUMNS)} are expected")
        row, where, value, unit, netlist = fields
        if (row, where) not in wanted:
            raise TableError(f"{path}: line {number} is for row {row!r} at {where!r}, which the configuration does not have")
        try:
            number_value = float(value)
        except ValueError:
            raise TableError(f"{path}: line {number}: {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise TableError(f"{path}: line {number}: {value!r} is not a finite number")
        if (row, where) in values:
            raise TableError(f"{path}: row {row} at {where} is given twice")
        values[row, where] = (number_value, unit, netlist)

    missing = [f"{row['name']} at {where}" for row in rows for where in row_corners(row, corners)
               if (row["name"], where) not in values]
    if missing:
        raise TableError(f"{path} has no value for {', '.join(missing)}")
    return values


def commit_line(out):
    # the table and this script, which only writes it, do not count as a change of the run
    spec = ["--", ".", f":!{Path(__file__).resolve().relative_to(ROOT)}"]
    try:
        spec.append(f":!{Path(out).resolve().relative_to(ROOT)}")
    except ValueError:
        pass
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                                text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", *spec], cwd=ROOT,
                                capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise TableError(f"git cannot name the commit ({error})") from None
    return commit + (" with uncommitted changes" if status.strip() else "")


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"from {row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    if "max" in row:
        return f"at most {row['max']:g} {unit}".strip()
    return "printed"


def judged(row, value):
    if "min" in row and value < row["min"]:
        return "missed"
    if "max" in row and value > row["max"]:
        return "missed"
    if "min" in row or "max" in row:
        return "met"
    return "printed"


def passives(corner):
    kinds = {corner.get(key, "typical") for key in ("res", "cap", "hbt")}
    return kinds.pop() if len(kinds) == 1 else ", ".join(f"{key} {corner.get(key, 'typical')}" for key in ("res", "cap", "hbt"))


def list_table(title, widths, header, body):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def render(corners, rows, values, verdict, commit, config_path):
    corner_names = [corner["name"] for corner in corners]
    misses = []
    body = []
    for row in rows:
        cells = [row.get("about", row["name"]), limit_text(row)]
        for where in corner_names:
            if where not in row_corners(row, corners):
                cells.append("not run")
                continue
            value, unit, _ = values[row["name"], where]
            state = judged(row, value)
            cells.append(f"{value:.2f} {unit}, {state}")
            if state == "missed":
                misses.append(f"{row.get('about', row['name'])} is {value:.2f} {unit} at {where}, "
                              f"against a limit of {limit_text(row)}.")
        body.append(cells)

    rows_of = {}
    for row in rows:
        for where in row_corners(row, corners):
            rows_of.setdefault(values[row["name"], where][2], [])
            if row["name"] not in rows_of[values[row["name"], where][2]]:
                rows_of[values[row["name"], where][2]].append(row["name"])
    if len(rows_of) == 1:
        sources = [f"Every figure comes from {NETLISTS.get(next(iter(rows_of)), next(iter(rows_of)))}."]
    else:
        sources = [f"The figures of {', '.join(f'``{name}``' for name in names)} come from {NETLISTS.get(kind, kind)}."
                   for kind, names in sorted(rows_of.items())]

    lines = ["Crossings", "=========", ""]
    lines += [
        "The locked corners leave some crossings of the specification's process, supply,",
        "temperature and passive ranges uncovered. Each of them is run here as a corner of",
        "its own with the short benches and held to the rows below. Settings that a",
        "crossing does not name are those of the nearest locked corner.",
        "",
    ]
    lines += list_table("Crossings", [16, 14, 14, 14, 14], ["Crossing", "Process", "vdd (V)", "Temperature (C)", "Passives"],
                        [[corner["name"], corner.get("process", "tt"), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                          passives(corner)] for corner in corners])
    lines += [""]
    lines += list_table("Figures at the crossings", [34, 18] + [16] * len(corner_names),
                        ["Row", "Limit"] + corner_names, body)
    lines += [""]
    if misses:
        lines += ["The crossings miss these rows:", ""]
        lines += [f"- {miss}" for miss in misses]
    else:
        lines += ["Every row is met at every crossing."]
    lines += [
        "",
        *sources,
        "",
        f"Made by ``make crossings`` (``signoff run {config_path}``, which ended SIGNOFF {verdict}) at commit {commit}.",
        "This file is written by tools/crossings_table.py from that run's values and is not edited by hand.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="crossings_table.py")
    parser.add_argument("out")
    parser.add_argument("--config", default="signoff/crossings.toml")
    parser.add_argument("--run", help="the run's folder (default: build/signoff/NAME)")
    args = parser.parse_args(argv)
    try:
        name, corners, rows = read_config(args.config)
        run = Path(args.run or f"build/signoff/{name}")
        verdict = read_report(run / "report.json", name)
        values = read_values(run / "spec" / "values.csv", corners, rows)
        commit = commit_line(args.out)
        text = render(corners, rows, values, verdict, commit, args.config)
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
