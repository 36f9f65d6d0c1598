#!/usr/bin/env bash
# gm/ID of the measured mirror samples from their schematics at tt
set -euo pipefail
cd "$(dirname "$0")/.."
run=build/study_mirror_gm
mkdir -p $run
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
cp benches/study_mirror_gm.sp $run/
(cd $run && PDK=ihp-sg13g2 ngspice -b study_mirror_gm.sp > run.log 2>&1)
grep -E '^(gm_id|op1)' $run/run.log
