#!/usr/bin/env python3
"""Markdown record of benches run at the crossing corners, every figure judged by its rows."""

import argparse
import math
import os
import re
import sys
import tomllib

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")
TROUBLE = re.compile(r"(Error|Timestep too small|not settled|measure:)", re.IGNORECASE)


class CrossingError(Exception):
    pass


# CONFIGURATION

def read_rows(path, root=".", seen=None):
    """Every [[spec]] row of a configuration and of the files that it includes, from the project's root."""
    path = os.path.join(root, path)
    seen = set() if seen is None else seen
    if path in seen:
        raise CrossingError(f"{path} includes itself")
    seen.add(path)
    try:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from error
    includes = config.get("include", [])
    if isinstance(includes, str):
        includes = [includes]
    rows = []
    for included in includes:
        rows += read_rows(included, root, seen)
    for row in config.get("spec", []):
        if "." not in row.get("figure", ""):
            raise CrossingError(f"{path}: row {row.get('name')} has no BENCH.NAME figure")
        rows.append(row)
    return rows


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def meets(row, value):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


# RUNS

def read_figures(path):
    """Every 'name = number' line of one log, in order; a garbled or infinite value fails."""
    figures = {}
    trouble = None
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                try:
                    value = float(match.group(2))
                except ValueError as error:
                    raise CrossingError(f"{path}: {line.strip()}: {error}") from error
                if not math.isfinite(value):
                    raise CrossingError(f"{path}: {line.strip()}: not finite")
                figures[match.group(1)] = value
            elif trouble is None and TROUBLE.search(line):
                trouble = line.strip()
    return figures, trouble


def read_case(folder, bench, case):
    path = os.path.join(folder, "spec", bench, case)
    if not os.path.exists(os.path.join(path, "run.log")):
        raise CrossingError(f"{path}: no run.log")
    figures, trouble = read_figures(os.path.join(path, "run.log"))
    if os.path.exists(os.path.join(path, "post.log")):
        found, seen = read_figures(os.path.join(path, "post.log"))
        figures.update(found)
        trouble = trouble or seen
    return figures, trouble


# TABLES

def verdict(rows, value):
    """Worst verdict of the rows that judge one figure."""
    if value is None:
        return "no figure"
    words = []
    for row in rows:
        word = "meets" if meets(row, value) else "misses"
        if row.get("stretch"):
            word += ", stretch"
        words.append(word)
    if "misses" in words:
        return "misses"
    if "misses, stretch" in words:
        return "misses, stretch"
    return words[0]


def bench_table(bench, cases, rows):
    judged = {}
    for row in rows:
        name, figure = row["figure"].split(".", 1)
        if name == bench:
            judged.setdefault(figure, []).append(row)

    names = list(judged)
    for figures, _ in cases.values():
        for figure in figures:
            if figure not in names:
                names.append(figure)

    corners = list(cases)
    lines = ["| Figure | Row | Limit | " + " | ".join(corners) + " |",
             "|---" * (len(corners) + 3) + "|"]
    misses = []
    for figure in names:
        found = judged.get(figure, [])
        row_names = ", ".join(row["name"] + (" (no mismatch)" if "samples" in row else "") for row in found)
        limits = "; ".join(limit_text(row) for row in found)
        cells = []
        for corner in corners:
            value = cases[corner][0].get(figure)
            text = f"{value:.4g}" if value is not None else ""
            if found:
                word = verdict(found, value)
                text = f"{text} ({word})" if value is not None else word
                if word in ("misses", "no figure"):
                    misses.append((corner, figure, row_names, word))
            cells.append(text)
        lines.append(f"| {figure} | {row_names} | {limits} | " + " | ".join(cells) + " |")

    notes = [(corner, trouble) for corner, (_, trouble) in cases.items() if trouble]
    if notes:
        lines.append("")
        for corner, trouble in notes:
            lines.append(f"- {corner}: {trouble[:160]}")
    return "\n".join(lines), misses


def record(folder, config, benches, corners, root="."):
    rows = read_rows(config, root)
    sections = []
    misses = []
    for bench in benches:
        if not os.path.isdir(os.path.join(folder, "spec", bench)):
            raise CrossingError(f"no runs of {bench} in {folder}")
        cases = {corner: read_case(folder, bench, corner) for corner in corners}
        text, missed = bench_table(bench, cases, rows)
        sections.append((bench, text))
        misses += [(bench,) + miss for miss in missed]
    return sections, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of the signoff sim run")
    parser.add_argument("config", help="the configuration whose rows judge the figures")
    parser.add_argument("--benches", required=True, help="bench names, with commas between them")
    parser.add_argument("--corners", required=True, help="corner names, with commas between them")
    parser.add_argument("--root", default=".", help="the project's root, where includes are found")
    parser.add_argument("--title", required=True)
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)
    benches = [name for name in args.benches.split(",") if name]
    corners = [name for name in args.corners.split(",") if name]
    try:
        sections, misses = record(args.folder, args.config, benches, corners, args.root)
    except (CrossingError, OSError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1

    print(f"# {args.title}\n")
    print(f"Written by scripts/crossings.py (`make crossings`) from the run of `{args.command}`. Each figure that a row judges shows whether it meets that row's "
          "limit. A case without a figure gave none in that run, for the reason listed below its table.\n")
    if misses:
        print("| Bench | Case | Figure | Row | Verdict |\n|---|---|---|---|---|")
        for bench, corner, figure, row_names, word in misses:
            print(f"| {bench} | {corner} | {figure} | {row_names} | {word} |")
    else:
        print("Every judged figure meets its row at every case.")
    for bench, text in sections:
        print(f"\n## {bench}\n\n{text}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
