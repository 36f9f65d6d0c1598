#!/usr/bin/env bash
# Cost of the drawn trim mirror in a transient: 1 us of the sizing study's
# ring at tt, 27 C, 3.3 V and code 16 at 50 ps steps, once with the study's
# own trim and once with trim_mirror in its place, each on one thread
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/cost
rm -rf $out
mkdir -p $out
make -s schematics
tclsh benches/study_sizing.tcl decks main potarc/sizing/params.tcl $out/study > /dev/null
point=$out/study/tt_27_3.3

# the study's netlist up to its control block, at code 16
body=$(sed -n '/^\.control/q;p' $point/run.sp | sed -e 's/^Vb4 b4 0 0/Vb4 b4 0 {vdd}/' -e 's/^Vnb4 nb4 0 {vdd}/Vnb4 nb4 0 0/')
control='.control
set num_threads=1
tran 50p 1u 0 50p
meas tran f_t1 when v(n1)=1.65 rise=2
meas tran f_t2 when v(n1)=1.65 rise=6
let f_mhz = 4/(f_t2 - f_t1)/1e6
echo "f_mhz = $&f_mhz"
.endc
.end'

mkdir -p $out/study_trim $out/drawn_trim
printf '%s\n%s\n' "$body" "$control" > $out/study_trim/run.sp

# the drawn trim mirror in place of the study's bases, units and switches
printf '%s\n%s\n%s\n%s\n' \
    "$(printf '%s\n' "$body" | grep -Ev '^(XT[IO]B|XS[IO][0-4]|XT[IO][0-4]|Vn?b[0-4]) ')" \
    "XTRIM vdd 0 vdd vdd 0 0 0 0 xi to trim_mirror" \
    ".include $PWD/build/xschem/trim_mirror.spice" "$control" > $out/drawn_trim/run.sp

for run in study_trim drawn_trim; do
    cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $out/$run/
    start=$(date +%s.%N)
    (cd $out/$run && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1)
    end=$(date +%s.%N)
    echo "$run: $(grep '^f_mhz' $out/$run/run.log), $(echo "$end - $start" | bc) s"
done
