#!/usr/bin/env python3
"""Spread of S21 over the corners of one or more sign-off runs, from their spec/values.csv."""
import argparse
import csv
import math
import sys
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SPREAD_ROWS = ("s21_2g44", "s21_5g2")
REFLECTION_ROWS = ("s22_2g44", "s22_5g2")
UNIT = "dB"


class SpreadError(Exception):
    pass


def read_values(paths):
    values = {}
    for path in paths:
        try:
            text = Path(path).read_text()
        except FileNotFoundError:
            raise SpreadError(f"{path} is missing (run signoff run first)") from None
        except OSError as error:
            raise SpreadError(f"{path} cannot be read ({error})") from None
        lines = list(csv.reader(text.splitlines()))
        if not lines or lines[0] != COLUMNS:
            raise SpreadError(f"{path}: the header is not {','.join(COLUMNS)}")

        for number, fields in enumerate(lines[1:], 2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise SpreadError(f"{path}: line {number} has {len(fields)} fields where {len(COLUMNS)} are expected")
            row, where, value, unit, _ = fields
            if not row or not where:
                raise SpreadError(f"{path}: line {number} names no row or no corner")
            try:
                number_value = float(value)
            except ValueError:
                raise SpreadError(f"{path}: line {number}: {value!r} is not a number") from None
            if not math.isfinite(number_value):
                raise SpreadError(f"{path}: line {number}: {value!r} is not a finite number")
            corners = values.setdefault(row, {})
            if where in corners:
                raise SpreadError(f"{path}: row {row} at {where} is given twice")
            corners[where] = (number_value, unit)
    return values


def corners_of(values, row, paths):
    corners = values.get(row)
    if not corners:
        raise SpreadError(f"no value of row {row} in {', '.join(str(path) for path in paths)}")
    if len(corners) < 2:
        raise SpreadError(f"row {row} has {len(corners)} corner, and a spread needs at least two")
    units = {unit for _, unit in corners.values()}
    if units != {UNIT}:
        raise SpreadError(f"row {row} is in {', '.join(sorted(units))}, not {UNIT}")
    return corners


def least(corners):
    return min(corners.items(), key=lambda item: item[1][0])


def greatest(corners):
    return max(corners.items(), key=lambda item: item[1][0])


def spread_line(row, corners):
    low_where, (low, _) = least(corners)
    high_where, (high, _) = greatest(corners)
    return (f"spread {row}: {high - low:.2f} {UNIT} ({low:.2f} {UNIT} at {low_where} "
            f"to {high:.2f} {UNIT} at {high_where}) over {len(corners)} corners")


def worst_reflection_line(found):
    parts = []
    for row, corners in found:
        where, (value, _) = greatest(corners)
        parts.append(f"{value:.2f} {UNIT} at {where} ({row})")
    return "worst s22: " + ", ".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="spread.py")
    parser.add_argument("values", nargs="+", help="a run's spec/values.csv")
    args = parser.parse_args(argv)
    try:
        values = read_values(args.values)
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1

    # report every row before the errors, so that one bad row hides no other
    errors = []
    for row in SPREAD_ROWS:
        try:
            print(spread_line(row, corners_of(values, row, args.values)))
        except SpreadError as error:
            errors.append(str(error))

    found = []
    for row in REFLECTION_ROWS:
        if row not in values:
            continue
        try:
            found.append((row, corners_of(values, row, args.values)))
        except SpreadError as error:
            errors.append(str(error))
    if found:
        print(worst_reflection_line(found))

    for error in errors:
        print(f"spread: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
