#!/usr/bin/env bash
# Drift and line at codes 0, 16 and 31 at the three corners and at the
# sizing study's crossings of passives against transistors, outside CI:
# study_sweeps.sh [JOBS] [POINT ...], into $SWEEPS_OUT (build/study_sweeps
# unless set)
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
shift || true
out=${SWEEPS_OUT:-build/study_sweeps}
rm -rf $out
mkdir -p $out
make -s schematics

# mos:res:cap:temp:vdd; drift runs at the point's supply, line at its temperature
points="tt:typ:typ:27:3.3 ss:wcs:wcs:-40:3.0 ff:bcs:bcs:125:3.6
ss:bcs:bcs:-40:3.0 ss:bcs:bcs:125:3.0 ff:wcs:wcs:-40:3.0 ff:wcs:wcs:125:3.0
sf:wcs:wcs:-40:3.0 sf:wcs:wcs:125:3.0 sf:bcs:bcs:-40:3.0 sf:bcs:bcs:125:3.0
fs:wcs:wcs:-40:3.0 fs:wcs:wcs:125:3.0 fs:bcs:bcs:-40:3.0 fs:bcs:bcs:125:3.0"
if [ $# -gt 0 ]; then points="$*"; fi
for point in $points; do
    IFS=: read -r mos res cap temp vdd <<< "$point"
    run=$out/${mos}_r${res}_c${cap}_${temp}_$vdd
    bash benches/deck.sh benches/study_sweeps.sp $mos $res $cap $temp $vdd $run
    echo $run
done > $out/runs.list

bash benches/run_decks.sh $out/runs.list "$jobs"

tclsh benches/study_sweeps.tcl $(sed 's|$|/run.log|' $out/runs.list)
