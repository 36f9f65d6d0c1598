#!/usr/bin/env python3
"""Seconds of each bench's runs in a signoff run folder, from the time each
run's deck was written to the last change of its log: run_cost.py RUN, such
as build/signoff/ringosc. On a machine with no more runs than cores this is
each run's processor time, near enough."""
import sys
from collections import defaultdict
from pathlib import Path

run = Path(sys.argv[1])
decks = sorted(run.rglob("run.sp"))
if not decks:
    sys.exit(f"{run}: no run.sp below it")
total = defaultdict(float)
count = defaultdict(int)
for deck in decks:
    log = deck.with_name("run.log")
    if not log.exists():
        sys.exit(f"{deck.parent}: no run.log")
    # the bench is the folder above the run's own, under spec/ or a fault's copy
    parts = deck.relative_to(run).parts
    group = "/".join(parts[:-2])
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    total[group] += seconds
    count[group] += 1
for group in sorted(total, key=total.get, reverse=True):
    print(f"{group:50} {count[group]:4} runs {total[group]:9.0f} s")
print(f"{'all':50} {sum(count.values()):4} runs {sum(total.values()):9.0f} s")
