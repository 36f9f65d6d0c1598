#!/usr/bin/env bash
# Trim and current benches at the crossings of passives against transistors,
# outside CI: crossings_trim.sh [JOBS]
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=build/crossings_trim
rm -rf $out
mkdir -p $out
make -s schematics

# Each point's deck is the bench under the header that signoff writes, with
# the models, temperature and supply of the crossing. The trim points run at
# 3.0 V, the current at 3.3 V.
points="trim:ss:bcs:-40:3.0 trim:ss:bcs:125:3.0 trim:ff:wcs:-40:3.0 trim:ff:wcs:125:3.0
trim:sf:wcs:-40:3.0 trim:sf:wcs:125:3.0 trim:sf:bcs:-40:3.0 trim:sf:bcs:125:3.0
trim:fs:wcs:-40:3.0 trim:fs:wcs:125:3.0 trim:fs:bcs:-40:3.0 trim:fs:bcs:125:3.0
current:ff:wcs:125:3.3"
for point in $points; do
    IFS=: read -r bench mos pass temp vdd <<< "$point"
    run=$out/${bench}_${mos}_${pass}_${temp}_$vdd
    bash benches/deck.sh benches/$bench.sp $mos $pass $pass $temp $vdd $run
    # the step pairs at every crossing, not only at 3.0 V and -40 C
    sed -i 's/^let own = .*/let own = 1/' $run/run.sp
    echo "$run tclsh benches/ring_post.tcl $bench"
done > $out/runs.list

bash benches/run_decks.sh $out/runs.list "$jobs"
