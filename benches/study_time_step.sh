#!/usr/bin/env bash
# Time step against accuracy, outside CI: study_time_step.sh [JOBS]
# Codes 0 and 31 of the trim_ends bench at each corner's own temperature and
# supply, and the startup bench at slow_cold, with the largest step at
# several fractions of the period; each variant is a copy of benches/ with
# one divider of time_step.inc changed. Prints each run's figures and CPU time.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=build/study_time_step
rm -rf $out
mkdir -p $out
make -s schematics

# corner name, MOS, passives, temperature, supply
corners="tt:tt:typ:27:3.3 slow_cold:ss:wcs:-40:3.0 fast_hot:ff:bcs:125:3.6"

variant() {
    local name=$1 key=$2 div=$3
    mkdir -p $out/root_$name
    cp -r benches $out/root_$name/
    sed -i "s/^let $key = .*/let $key = $div/" $out/root_$name/benches/time_step.inc
    grep -q "^let $key = $div\$" $out/root_$name/benches/time_step.inc
}

# the long start-up runs first
for div in 2000 1000 500 250 125; do
    variant start_$div step_div_start $div
    run=$out/startup_slow_cold_$div
    bash benches/deck.sh benches/startup.sp ss wcs wcs -40 3.0 $run
    echo "$run $PWD/$out/root_start_$div"
done > $out/runs.list
for corner in $corners; do
    IFS=: read -r name mos pass temp vdd <<< "$corner"
    for div in 2000 1000 500 250; do
        variant ends_$div step_div $div
        run=$out/ends_${name}_$div
        bash benches/deck.sh benches/trim_ends.sp $mos $pass $pass $temp $vdd $run
        echo "$run $PWD/$out/root_ends_$div"
    done
done >> $out/runs.list

# ngspice expands $ROOT in an include path from the environment
PDK=ihp-sg13g2 OMP_NUM_THREADS=1 xargs -P "$jobs" -L 1 sh -c \
    'cd $0 && ROOT=$1 /usr/bin/time -o cpu.txt -f "%U" ngspice -b run.sp > run.log 2>&1' < $out/runs.list

tclsh benches/study_time_step.tcl $out/runs.list
