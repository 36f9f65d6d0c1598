#!/usr/bin/env bash
# deck.sh DECK MOS RES CAP TEMP VDD RUN: a bench's deck (benches/NAME.sp) under
# the header that signoff writes, with the models, temperature and supply of one point,
# into RUN/run.sp with a one-thread .spiceinit beside it. Run from the top
# of the checkout after make schematics.
set -euo pipefail
deck=$1 mos=$2 res=$3 cap=$4 temp=$5 vdd=$6 run=$7
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
mkdir -p "$run"

# the kit has diode corners for ss and ff only
dio=tt
case $mos in ss|ff) dio=$mos ;; esac
{
    echo "* $(basename "$deck" .sp) at $mos, $res resistors, $cap capacitors, $temp C, $vdd V"
    echo ".lib $models/cornerMOSlv.lib mos_$mos"
    echo ".lib $models/cornerMOShv.lib mos_$mos"
    echo ".lib $models/cornerRES.lib res_$res"
    echo ".lib $models/cornerCAP.lib cap_$cap"
    echo ".lib $models/cornerHBT.lib hbt_typ"
    echo ".lib $models/cornerDIO.lib dio_$dio"
    echo ".temp $temp"
    echo ".param vdd=$vdd"
    echo ".include $PWD/potarc/sizing/params.spice"
    echo ".include $PWD/build/xschem/ringosc.spice"
    sed -e '1d' "$deck"
} > "$run/run.sp"
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
echo "set num_threads=1" >> "$run/.spiceinit"
