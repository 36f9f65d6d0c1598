#!/usr/bin/env bash
# The startup bench, with its starts at codes 0 and 31, at the crossings of
# passives against transistors and at the start-up aid's own pairings,
# outside CI: crossings_startup.sh [JOBS] [POINT ...], into $CROSSINGS_OUT
# (build/crossings_startup unless set)
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
shift || true
out=${CROSSINGS_OUT:-build/crossings_startup}
rm -rf $out
mkdir -p $out
make -s schematics

# mos:res:cap:temp:vdd. The pairings of finding 26 come first, then the
# aid's own extremes: the window's equilibrium is highest against the final
# gate voltage at ss, 125 C and 3.6 V, and lowest at ss, bcs, -40 C and 3.0 V
# (also a crossing below). The bench starts codes 0 and 31 and the code
# nearest 10.0 MHz at every point.
points="ff:wcs:wcs:125:3.6 ss:wcs:bcs:-40:3.0 ss:wcs:wcs:125:3.6
ss:bcs:bcs:-40:3.0 ss:bcs:bcs:125:3.0 ff:wcs:wcs:-40:3.0 ff:wcs:wcs:125:3.0
sf:wcs:wcs:-40:3.0 sf:wcs:wcs:125:3.0 sf:bcs:bcs:-40:3.0 sf:bcs:bcs:125:3.0
fs:wcs:wcs:-40:3.0 fs:wcs:wcs:125:3.0 fs:bcs:bcs:-40:3.0 fs:bcs:bcs:125:3.0"
# points given on the command line replace the list
if [ $# -gt 0 ]; then points="$*"; fi
for point in $points; do
    IFS=: read -r mos res cap temp vdd <<< "$point"
    run=$out/${mos}_r${res}_c${cap}_${temp}_$vdd
    bash benches/deck.sh benches/startup.sp $mos $res $cap $temp $vdd $run
    echo "$run tclsh benches/startup_post.tcl pick"
done > $out/runs.list

bash benches/run_decks.sh $out/runs.list "$jobs"
