#!/usr/bin/env bash
# Shortest primitive benches at the crossings of the ranges, outside CI
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf $out
mkdir -p $out

# supply crossings through signoff's own corners, the mirrors with mismatch
for bench in inv mirror_n mirror_p; do
    samples=$([ $bench = inv ] && echo 0 || echo 40)
    signoff sim signoff/primitives.toml $bench --corner fast_hot --at vdd=3.0 --samples $samples | grep "^$bench"
    signoff sim signoff/primitives.toml $bench --corner slow_cold --at vdd=3.6 --samples $samples | grep "^$bench"
done

# process crossings: the tt deck with sf and fs transistors against bcs and wcs passives
signoff sim signoff/primitives.toml inv --corner tt > /dev/null
for cross in "sf bcs -40 3.0" "fs wcs 125 3.0" "ss bcs 125 3.0" "ff wcs -40 3.6"; do
    set -- $cross
    run=$out/inv_$1_$2_$3_$4
    mkdir -p $run
    cp build/signoff/primitives.sim.inv/spec/inv/tt/cells.spice $run/
    # the kit has diode corners for ss and ff only
    dio=tt
    case $1 in ss|ff) dio=$1 ;; esac
    sed -e "s/mos_tt/mos_$1/g; s/res_typ/res_$2/; s/cap_typ/cap_$2/; s/dio_tt/dio_$dio/" \
        -e "s/^\.temp .*/.temp $3/; s/^\.param vdd=.*/.param vdd=$4/" \
        build/signoff/primitives.sim.inv/spec/inv/tt/run.sp > $run/run.sp
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
    (cd $run && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "crossing $cross failed"; exit 1; }
    echo "inv $cross: $(grep -E '^slew_err_(rise|fall)_pct' $run/run.log | tr -s ' ' | paste -sd ' ')"
done

# passive crossings: wcs resistors hot and bcs cold, the other way round
# from the corners, on the tt deck of each passive bench
for bench in res cap; do
    signoff sim signoff/primitives.toml $bench --corner tt --samples 0 > /dev/null
    for cross in "wcs 125" "bcs -40"; do
        set -- $cross
        run=$out/${bench}_$1_$2
        mkdir -p $run
        cp build/signoff/primitives.sim.$bench/spec/$bench/tt/cells.spice $run/
        sed -e "s/res_typ/res_$1/; s/cap_typ/cap_$1/" -e "s/^\.temp .*/.temp $2/" \
            build/signoff/primitives.sim.$bench/spec/$bench/tt/run.sp > $run/run.sp
        cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
        (cd $run && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "crossing $bench $cross failed"; exit 1; }
        echo "$bench $cross: $(grep -E '_(err|mismatch)_pct =' $run/run.log | tr -s ' ' | paste -sd ' ')"
    done
done
