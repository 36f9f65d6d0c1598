#!/usr/bin/env python3
"""Worst figure of every row at each corner in two signoff runs of the
oscillator, side by side: compare_runs.py BEFORE AFTER, each a folder such
as build/signoff/ringosc. Rows of the trim bench that signoff left without a
value are taken from the post script's output in each run folder."""
import csv
import re
import sys
import tomllib
from pathlib import Path

CORNERS = ["tt", "slow_cold", "fast_hot"]
TRIM = {"trim_range_low": ("fmin_mhz", "max"), "trim_range_high": ("fmax_mhz", "min"),
        "trim_step": ("step_max_pct", "max")}


def directions():
    rows = {}
    for name in ("signoff/ringosc.limits.toml", "signoff/ringosc.toml"):
        with open(name, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "max" in spec and "min" in spec:
                    rows[spec["name"]] = "abs"
                elif "max" in spec:
                    rows[spec["name"]] = "max"
                elif "min" in spec:
                    rows[spec["name"]] = "min"
    return rows


def worst(values, direction):
    if direction == "max":
        return max(values)
    if direction == "min":
        return min(values)
    return max(values, key=abs)


def figures(run, rows):
    found = {}
    with open(Path(run) / "spec" / "values.csv") as handle:
        for line in csv.DictReader(handle):
            if line["row"] not in rows or line["netlist"] != "schematic":
                continue
            corner = line["where"].split()[0].rstrip(",")
            found.setdefault((line["row"], corner), []).append(float(line["value"]))
    for row, (figure, direction) in TRIM.items():
        if any(key[0] == row for key in found):
            continue
        for folder in sorted((Path(run) / "spec" / "trim").iterdir()):
            corner = folder.name.split("_temp_")[0]
            at_temp = "_temp_" in folder.name
            if at_temp == (row == "trim_step"):
                continue
            post = folder / "post.log"
            match = re.search(rf"^{figure} = (\S+)$", post.read_text(), re.M) if post.exists() else None
            if match is None:
                sys.exit(f"{folder}: no {figure}")
            found.setdefault((row, corner), []).append(float(match.group(1)))
    return {key: worst(values, rows[key[0]]) for key, values in found.items()}


def main():
    before_run, after_run = sys.argv[1:3]
    rows = directions()
    before = figures(before_run, rows)
    after = figures(after_run, rows)
    names = [name for name in rows if any(key[0] == name for key in list(before) + list(after))]
    print(f"{'row':24} {'corner':10} {'before':>12} {'after':>12} {'change %':>9}")
    for name in names:
        for corner in CORNERS:
            one = before.get((name, corner))
            two = after.get((name, corner))
            change = ""
            if one is not None and two is not None and one != 0:
                change = f"{100 * (two / one - 1):+.3f}"
            show = lambda value: "-" if value is None else f"{value:.6g}"
            print(f"{name:24} {corner:10} {show(one):>12} {show(two):>12} {change:>9}")


main()
