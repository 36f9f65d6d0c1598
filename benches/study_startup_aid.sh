#!/usr/bin/env bash
# Trials of the bias cell's start-up aid on the whole oscillator, outside CI:
# study_startup_aid.sh [JOBS]. Each trial runs 8 us of start-up from EN
# rising at 50 ns, with a bias cell of its own (bias_b) in place of
# bias_res, and prints its settle time and the trim gate where the aid's
# window closes.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=build/study_startup_aid
rm -rf $out
mkdir -p $out
make -s schematics

# name scheme code mos res cap temp vdd settings
trials="
none_tt none 16 tt typ typ 27 3.3 -
none_slow none 16 ss wcs wcs -40 3.0 -
none_fast none 16 ff bcs bcs 125 3.6 -
pulse_a pulse 16 tt typ typ 27 3.3 KBW=4.0,RDL=1400
pulse_b pulse 16 tt typ typ 27 3.3 KBW=4.0,RDL=1900
pulse_c pulse 16 tt typ typ 27 3.3 KBW=4.0,RDL=2400
pulse_d pulse 16 tt typ typ 27 3.3 KBW=6.0,RDL=1200
pulse_e pulse 16 tt typ typ 27 3.3 KBW=6.0,RDL=1600
pulse_f pulse 16 tt typ typ 27 3.3 KBW=8.0,RDL=1200
pulse_a_most pulse 0 ff wcs wcs 125 3.6 KBW=4.0,RDL=1400
pulse_g_most pulse 0 ff wcs wcs 125 3.6 KBW=4.0,RDL=1650
pulse_b_most pulse 0 ff wcs wcs 125 3.6 KBW=4.0,RDL=1900
pulse_a_least pulse 31 ss wcs bcs -40 3.0 KBW=4.0,RDL=1400
pulse_g_least pulse 31 ss wcs bcs -40 3.0 KBW=4.0,RDL=1650
pulse_b_least pulse 31 ss wcs bcs -40 3.0 KBW=4.0,RDL=1900
sense_8 sense 16 tt typ typ 27 3.3 KBW=4.0
sense_8_most sense 0 ff wcs wcs 125 3.6 KBW=4.0
sense_8_least sense 31 ss wcs bcs -40 3.0 KBW=4.0
sense_16 sense 16 tt typ typ 27 3.3 KBW=8.0
sense_16_most sense 0 ff wcs wcs 125 3.6 KBW=8.0
sense_16_least sense 31 ss wcs bcs -40 3.0 KBW=8.0
diode_4 diode 16 tt typ typ 27 3.3 SXW=31.9,SXL=4,SXNG=8
diode_4_most diode 0 ff wcs wcs 125 3.6 SXW=31.9,SXL=4,SXNG=8
diode_4_least diode 31 ss wcs bcs -40 3.0 SXW=31.9,SXL=4,SXNG=8
diode_8 diode 16 tt typ typ 27 3.3 SXW=63.8,SXL=8,SXNG=16
diode_8_most diode 0 ff wcs wcs 125 3.6 SXW=63.8,SXL=8,SXNG=16
diode_8_least diode 31 ss wcs bcs -40 3.0 SXW=63.8,SXL=8,SXNG=16
diode_26 diode 16 tt typ typ 27 3.3 SXW=26,SXL=4,SXNG=8
diode_26_code0 diode 0 tt typ typ 27 3.3 SXW=26,SXL=4,SXNG=8
diode_26_code31 diode 31 tt typ typ 27 3.3 SXW=26,SXL=4,SXNG=8
diode_26_most diode 0 ff wcs wcs 125 3.6 SXW=26,SXL=4,SXNG=8
diode_26_least diode 31 ss wcs bcs -40 3.0 SXW=26,SXL=4,SXNG=8
"
echo "$trials" | while read -r name scheme code mos res cap temp vdd settings; do
    [ -n "$name" ] || continue
    run=$out/$name
    mkdir -p $run
    edits="-e s/CODE/$code/"
    if [ "$settings" != - ]; then
        for pair in ${settings//,/ }; do edits="$edits -e s/${pair%%=*}/${pair#*=}/g"; done
    fi
    # the trial's deck, its title naming the scheme and the code
    { echo "$name: $scheme at code $code"; sed $edits -e '1d' benches/study_startup_aid/$scheme.sp.in; } > $run/trial.sp
    bash benches/deck.sh $run/trial.sp $mos $res $cap $temp $vdd $run
    echo "$run $vdd"
done > $out/runs.list

ROOT=$PWD PDK=ihp-sg13g2 OMP_NUM_THREADS=1 xargs -P "$jobs" -L1 sh -c 'cd $0 && ngspice -b run.sp > run.log 2>&1' < $out/runs.list

while read -r run vdd; do
    echo "$(basename $run): $(tclsh benches/study_startup_aid/trial.tcl $run $vdd)"
done < $out/runs.list
