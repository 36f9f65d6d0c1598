#!/usr/bin/env bash
# The summing mirrors' copies with a cascode each, outside CI:
# study_cascode.sh [JOBS], into $CASCODE_OUT (build/study_cascode unless set).
# The line, drift and current benches run at the three corners on a copy of
# the oscillator's netlist in which MCN and MCP each drive their output
# through a device of their own size. The cascodes' gates come from behavioural
# sources at twice the replica's VGS (2 V(CN), and VDD - 2 VSG(M2P)), so each
# copy sees its replica's VDS. That bias is ideal, so this variant can only
# show what a cascode would do, not be signed off.
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-4}
out=${CASCODE_OUT:-build/study_cascode}
rm -rf $out
mkdir -p $out/top/build/xschem $out/top/potarc/sizing
make -s schematics
cp potarc/sizing/params.spice $out/top/potarc/sizing/

# the copies and their cascodes, the only lines that change
sed -e 's/^XMCN FD CN VSS VSS \(.*\)$/XMCN XCN CN VSS VSS \1\nXMCNC FD GCN XCN VSS \1\nBGCN GCN VSS V = 2 * v(CN, VSS)/' \
    -e 's/^XMCP IOUT CP VDD VDD \(.*\)$/XMCP XCP CP VDD VDD \1\nXMCPC IOUT GCP XCP VDD \1\nBGCP GCP VSS V = 2 * v(CP, VSS) - v(VDD, VSS)/' \
    build/xschem/ringosc.spice > $out/top/build/xschem/ringosc.spice
if [ "$(grep -c '^XMC[NP]C ' $out/top/build/xschem/ringosc.spice)" != 2 ]; then
    echo "study_cascode: the copies MCN and MCP were not found in the netlist" >&2
    exit 1
fi

# mos:res:cap:temp:vdd, the three corners
root=$PWD
for corner in tt:typ:typ:27:3.3 ss:wcs:wcs:-40:3.0 ff:bcs:bcs:125:3.6; do
    IFS=: read -r mos res cap temp vdd <<< "$corner"
    for bench in line drift current; do
        supply=$vdd
        if [ $bench = current ]; then supply=3.3; fi
        run=$root/$out/${bench}_$mos
        (cd $out/top && bash $root/benches/deck.sh $root/benches/$bench.sp $mos $res $cap $temp $supply $run)
        echo "$run env SIGNOFF_VDD=$supply SIGNOFF_TEMP=$temp tclsh benches/ring_post.tcl $bench"
    done
done > $out/runs.list

bash benches/run_decks.sh $out/runs.list "$jobs"
