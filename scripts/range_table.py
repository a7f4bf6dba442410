#!/usr/bin/env python3
"""A sweep's points as one table: a line for each corner and swept value, a column for each row"""

import argparse
import csv
import sys
from pathlib import Path

from wrdata import MeasureError, number


def read_values(path):
    """Rows of a sign-off run's spec/values.csv as {row: {where: (value, unit)}}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file; the run wrote no values")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if not reader.fieldnames or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: needs the columns row, where, value and unit")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {line['row']} at {line['where']}: "
                                   f"not a number: {line['value']!r}") from None
            values.setdefault(line["row"], {})[line["where"]] = (value, line["unit"])
    return values


def split_where(where, param):
    """'ss_hot amp=100u' -> ('ss_hot', '100u'); a where without the parameter gives None."""
    corner, *rest = where.split()
    swept = None
    for word in rest:
        name, _, text = word.partition("=")
        if name == param:
            swept = text
    return corner, swept


def points(values, param, columns):
    """Every (corner, swept value) that any column has, corners in order met, values rising."""
    corners, swept = [], set()
    for row in columns:
        for where in values.get(row, {}):
            corner, value = split_where(where, param)
            if value is None:
                continue
            if corner not in corners:
                corners.append(corner)
            swept.add(value)
    return [(corner, value) for corner in corners for value in sorted(swept, key=number)]


def parse_aim(text):
    """'thd_range<=5' -> ('thd_range', '<=', 5.0); 'regulated>=1' -> ('regulated', '>=', 1.0)."""
    for sign in ("<=", ">="):
        row, found, limit = text.partition(sign)
        if found and row.strip():
            try:
                return row.strip(), sign, float(limit)
            except ValueError:
                break
    row, found, limit = text.rpartition(":")
    if found and row.strip():
        try:
            return row.strip(), "<=", float(limit)  # ROW:MAX, the short form of ROW<=MAX
        except ValueError:
            pass
    raise ValueError(f"an aim is ROW<=MAX, ROW:MAX or ROW>=MIN, not {text!r}")


def misses_aim(value, sign, limit):
    return value > limit if sign == "<=" else value < limit


def table(values, param, columns, aims):
    """Markdown lines: the points' table, then the points that miss an aim or give no value."""
    wanted = list(dict.fromkeys(columns + [row for row, _, _ in aims]))
    missing = [row for row in wanted if row not in values]
    if len(missing) == len(wanted):
        raise MeasureError(f"none of the rows {', '.join(wanted)} has a value")
    units = {row: next(iter(values[row].values()))[1] for row in wanted if row in values}
    lines = [f"| Corner | {param} | " + " | ".join(f"{row} ({units.get(row, '')})" for row in columns)
             + " | Misses |",
             "|---|---|" + "---|" * len(columns) + "---|"]
    misses = []
    for corner, swept in points(values, param, wanted):
        where = f"{corner} {param}={swept}"
        cells, missed = [], []
        for row in columns:
            found = values.get(row, {}).get(where)
            cells.append("no value" if found is None else f"{found[0]:.4g}")
            if found is None:
                missed.append(f"{row}: no value")
        for row, sign, limit in aims:
            # an aim's row may hold only some points (a row of one corner); a point it lacks
            # and that a column lacks too is already counted as having no value
            found = values.get(row, {}).get(where)
            if found is not None and misses_aim(found[0], sign, limit):
                word = "over" if sign == "<=" else "under"
                missed.append(f"{row} {found[0]:.4g} {units[row]} {word} {limit:g}")
        lines.append(f"| {corner} | {swept} | " + " | ".join(cells) + " | " + "; ".join(missed) + " |")
        if missed:
            misses.append(f"- {corner} {param}={swept}: " + "; ".join(missed))
    lines.append("")
    aims_text = ", ".join(f"{row} {'at most' if sign == '<=' else 'at least'} {limit:g}"
                          for row, sign, limit in aims) or "none"
    if misses:
        lines.append(f"{len(misses)} points miss an aim ({aims_text}) or lack a value:")
        lines.append("")
        lines.extend(misses)
    else:
        lines.append(f"Every point meets its aims ({aims_text}) and has every value.")
    if missing:
        lines.append("")
        lines.append(f"Rows with no value anywhere: {', '.join(missing)}.")
    return lines


def main():
    parser = argparse.ArgumentParser(description="A sweep's values.csv as a table of its points.")
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("--param", required=True, help="the swept parameter, as in 'corner NAME=VALUE'")
    parser.add_argument("--column", action="append", default=[], help="a row to show (repeatable)")
    parser.add_argument("--aim", action="append", default=[],
                        help="ROW<=MAX or ROW>=MIN: a point beyond it misses (repeatable)")
    args = parser.parse_args()
    if not args.column:
        parser.error("give at least one --column")
    try:
        aims = [parse_aim(text) for text in args.aim]
    except ValueError as error:
        parser.error(str(error))
    try:
        lines = table(read_values(args.values), args.param, args.column, aims)
    except MeasureError as error:
        print(f"range_table: error: {error}", file=sys.stderr)
        sys.exit(1)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
