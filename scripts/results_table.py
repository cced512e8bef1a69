#!/usr/bin/env python3
"""Markdown table of the figures in signoff's values.csv against the specification's limits."""

import argparse
import csv
import sys

from crossings import CrossingError, read_rows

CORNERS = ("tt", "ss_cold", "ff_hot")


class TableError(Exception):
    pass


def read_limits(path):
    try:
        rows = read_rows(path)
    except CrossingError as error:
        raise TableError(str(error)) from error
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return {row["name"]: dict(row, unit=row.get("unit", "")) for row in rows}


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from error
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise TableError(f"{path}: header is not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != 5:
            raise TableError(f"{path}:{number}: {len(line)} fields")
        row, where, value, unit, netlist = line
        try:
            number_value = float(value)
        except ValueError as error:
            raise TableError(f"{path}:{number}: value {value!r}") from error
        if (row, where) in values:
            raise TableError(f"{path}:{number}: {row} at {where} twice")
        values[(row, where)] = (number_value, unit, netlist)
    return values


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        if low == -high:
            return f"within {high:g}"
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise TableError(f"row {spec['name']} has no limit")


def table(limits, values, names):
    lines = ["| Row | Unit | Specification's limit | tt | ss_cold | ff_hot | Netlist |",
             "|---|---|---|---|---|---|---|"]
    for name in names:
        if name not in limits:
            raise TableError(f"row {name} is not in the limits file")
        spec = limits[name]
        cells, netlists = [], set()
        for corner in CORNERS:
            found = values.get((name, corner))
            if found is None:
                cells.append("")
                continue
            value, unit, netlist = found
            if unit != spec["unit"]:
                raise TableError(f"row {name} at {corner}: unit {unit}, the limit's is {spec['unit']}")
            cells.append(f"{value:.3g}")
            netlists.add(netlist)
        if not netlists:
            cells = ["no figure"] * len(CORNERS)
        lines.append(f"| {name} | {spec['unit']} | {limit_text(spec)} | " + " | ".join(cells)
                     + f" | {', '.join(sorted(netlists))} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="signoff's spec/values.csv")
    parser.add_argument("limits", help="the locked limits file")
    parser.add_argument("--rows", help="comma list of rows, in order (default: every row of the limits file)")
    args = parser.parse_args(argv)
    try:
        limits = read_limits(args.limits)
        values = read_values(args.values)
        names = args.rows.split(",") if args.rows else list(limits)
        print(table(limits, values, names))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
