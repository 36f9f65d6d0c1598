#!/usr/bin/env bash
# EN-low study: the floating ring nodes and a squaring inverter on them, at three corners
set -euo pipefail
cd "$(dirname "$0")/.."
run=build/study_en_low
mkdir -p $run
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
for corner in "tt 27 3.3" "ss -40 3.0" "ff 125 3.6"; do
    set -- $corner
    sed -e "s/mos_tt/mos_$1/; s/^\.temp 27/.temp $2/; s/^\.param vdd=3.3/.param vdd=$3/" \
        benches/study_en_low.sp > $run/$1.sp
    (cd $run && PDK=ihp-sg13g2 ngspice -b $1.sp > $1.log 2>&1)
    echo "$corner: $(grep -E '^(v|i)\(' $run/$1.log | tr -s ' ' | paste -sd ' ')"
done
