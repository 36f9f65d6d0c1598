#!/usr/bin/env bash
# Bias cell and trim mirror benches at the crossings of the ranges, outside CI
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings_ringosc
rm -rf $out
mkdir -p $out
make -s schematics

# each bench's tt deck, with the models, temperature and supply changed
for bench in trim_dc bias_ir bias_off; do
    sim=build/signoff/ringosc.cross.$bench
    # signoff exits 1 when a row misses, which the unmet chain ratio does
    signoff sim signoff/ringosc.toml $bench --corner tt --schematic --samples 0 --out $sim > /dev/null || true
    [ -f $sim/spec/$bench/tt/run.sp ] || { echo "no tt deck for $bench"; exit 1; }
    for cross in "ss wcs -40 3.0" "ff bcs 125 3.0" \
                 "sf wcs -40 3.0" "sf wcs 125 3.0" "sf bcs -40 3.0" "sf bcs 125 3.0" \
                 "fs wcs -40 3.0" "fs wcs 125 3.0" "fs bcs -40 3.0" "fs bcs 125 3.0"; do
        set -- $cross
        run=$out/${bench}_$1_$2_$3_$4
        mkdir -p $run
        cp $sim/spec/$bench/tt/cells.spice $run/
        # the kit has diode corners for ss and ff only
        dio=tt
        case $1 in ss|ff) dio=$1 ;; esac
        sed -e "s/mos_tt/mos_$1/g; s/res_typ/res_$2/; s/cap_typ/cap_$2/; s/dio_tt/dio_$dio/" \
            -e "s/^\.temp .*/.temp $3/; s/^\.param vdd=.*/.param vdd=$4/" \
            $sim/spec/$bench/tt/run.sp > $run/run.sp
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
        echo "set num_threads=1" >> $run/.spiceinit
        (cd $run && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "crossing $bench $cross failed"; exit 1; }
        echo "$bench $cross: $(grep -E '^[a-z0-9_]+ = ' $run/run.log | tr -s ' ' | paste -sd ' ')"
    done
done
