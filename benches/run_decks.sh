#!/usr/bin/env bash
# Runs the deck of every run folder a list names, outside CI:
# run_decks.sh LIST JOBS, from the top of the checkout. A line of LIST is a
# folder and, if it has one, the post command for its log, which then prints
# its figures on one line; the script fails when any post command fails.
set -euo pipefail
list=$1
jobs=$2

# ngspice expands $ROOT in an include path from the environment
cut -d' ' -f1 "$list" | ROOT=$PWD PDK=ihp-sg13g2 OMP_NUM_THREADS=1 xargs -P "$jobs" -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1'

status=0
while read -r run post; do
    if [ -z "$post" ]; then continue; fi
    if figures=$($post "$run/run.log"); then
        echo "$(basename "$run"): $(echo "$figures" | paste -sd ' ')"
    else
        echo "$(basename "$run"): $figures"
        status=1
    fi
done < "$list"
exit $status
