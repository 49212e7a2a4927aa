#!/usr/bin/env python3
"""Worst figure of every row of a sign-off run, as a markdown table for the datasheet.

Usage: rows.py CONFIG RUN. CONFIG is the configuration (its included files are read too) and
RUN its run folder (build/signoff/NAME) with spec/values.csv.
"""

import csv
import math
import re
import sys
import tomllib
from pathlib import Path


class RowsError(Exception):
    pass


def specs(config):
    text = tomllib.loads(Path(config).read_text())
    rows = []
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += specs(name)
    return rows + text.get("spec", [])


def margin(value, spec):
    """Distance to the nearer bound, negative outside; the smallest is the worst."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if not sides:
        raise RowsError(f"row {spec['name']} has no bound")
    return min(sides)


def limit(spec):
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g} {spec['unit']}"
    if "min" in spec:
        return f"at least {spec['min']:g} {spec['unit']}"
    return f"at most {spec['max']:g} {spec['unit']}"


def worst(config, run):
    values = Path(run) / "spec" / "values.csv"
    if not values.is_file():
        raise RowsError(f"no {values}")
    measured = {}
    with open(values, newline="") as handle:
        for entry in csv.DictReader(handle):
            try:
                number = float(entry["value"])
            except ValueError:
                raise RowsError(f"{values}: not a number in {entry}") from None
            if not math.isfinite(number):
                raise RowsError(f"{values}: not finite in {entry}")
            measured.setdefault(entry["row"], []).append((number, entry["where"]))
    table = []
    for spec in specs(config):
        found = measured.get(spec["name"])
        if not found:
            table.append((spec, None, "not measured", 0))
            continue
        value, where = min(found, key=lambda item: margin(item[0], spec))
        table.append((spec, value, where, len(found)))
    return table


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    print("| Row | Limit | Worst | Where | Points |")
    print("|---|---|---|---|---|")
    for spec, value, where, count in worst(*sys.argv[1:]):
        shown = "none" if value is None else f"{value:.4g} {spec['unit']}"
        where = re.sub(r"\s+", " ", where)
        print(f"| {spec['name']} | {limit(spec)} | {shown} | {where} | {count} |")


if __name__ == "__main__":
    try:
        main()
    except (RowsError, OSError, KeyError) as problem:
        sys.exit(f"rows: {problem}")
