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
    echo $run
done > $out/runs.list

# ngspice expands $ROOT in an include path from the environment
ROOT=$PWD PDK=ihp-sg13g2 OMP_NUM_THREADS=1 xargs -P "$jobs" -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1' < $out/runs.list

status=0
while read -r run; do
    bench=$(basename "$run" | cut -d_ -f1)
    if figures=$(tclsh benches/ring_post.tcl "$bench" "$run/run.log"); then
        echo "$(basename "$run"): $(echo "$figures" | paste -sd ' ')"
    else
        echo "$(basename "$run"): $figures"
        status=1
    fi
done < $out/runs.list
exit $status
