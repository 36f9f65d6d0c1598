#!/usr/bin/env bash
# Monte Carlo spread of the trim unit's current, against the sizing formula
set -euo pipefail
cd "$(dirname "$0")/.."
count=200
seed=${1:-1}
if ! [[ $seed =~ ^[1-9][0-9]*$ ]]; then
    echo "study_unit_mc: the seed must be a whole number above zero" >&2
    exit 2
fi
run=build/study_unit_mc/seed_$seed

# unit size and current from the committed parameters
sizes=$(tclsh /dev/stdin <<'EOF'
namespace eval sizes {source potarc/sizing/params.tcl}
puts [lmap name {trim_w trim_l trim_stack iu} {dict get $sizes::params $name}]
EOF
)
read -r width length stack current <<< "$sizes"
step=$(tclsh /dev/stdin <<< "puts [expr {1.01 * $current}]")

rm -rf $run
mkdir -p $run
cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" $run/
echo "set num_threads=1" >> $run/.spiceinit

# deck
{
    echo "trim unit current spread, $count stacks of $stack x $width/$length um at $current A"
    echo ".lib cornerMOShv.lib mos_tt_mismatch"
    echo ".temp 27"
    echo ".option seed=$seed"

    # A 1 % current step moves the gate by about 1.3 mV, which is close to
    # the default voltage tolerance, so gm/ID needs far tighter limits.
    echo ".option reltol=1e-6 abstol=1e-15 vntol=1e-9"
    echo
    echo ".subckt unit d g s"
    below=s
    for device in $(seq 1 "$stack"); do
        above=a$device
        [ "$device" -eq "$stack" ] && above=d
        echo "XD$device $above g $below s sg13_hv_nmos w=${width}u l=${length}u ng=1"
        below=$above
    done
    echo ".ends"
    echo
    echo "* reference diode"
    echo "Iref 0 g $current"
    echo "Xref g g 0 unit"
    echo
    echo "* stacks with their drains on a copy of the gate"
    echo "Ecopy copy 0 g 0 1"
    for unit in $(seq 1 $count); do
        echo "VS$unit copy d$unit 0"
        echo "X$unit d$unit g 0 unit"
    done
    echo
    echo ".control"
    echo "set numdgt=10"
    echo "op"
    echo "let vgate = v(g)"
    echo "print vgate"
    for unit in $(seq 1 $count); do
        echo "print vs$unit#branch"
        for device in $(seq 1 "$stack"); do
            for name in delvto factuo w; do
                echo "print @n.x$unit.xd$device.nsg13_hv_nmos[$name]"
            done
        done
    done
    echo
    echo "* the draws are made once as the deck is read, so the step keeps them"
    echo "alter iref dc = $step"
    echo "op"
    echo "let vstep = v(g)"
    echo "print vstep"
    echo ".endc"
    echo ".end"
} > $run/unit_mc.sp

# ngspice notes go to stderr and would split the printed lines
(cd $run && PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b unit_mc.sp > run.log 2> run.err)

tclsh /dev/stdin $run/run.log $count $seed $stack $width $length <<'EOF'
lassign $argv log count seed stack width length
source potarc/sizing.tcl
set facts [potarc::sizing::read_facts potarc/sizing/devices.txt $potarc::sizing::device_keys]
foreach name {avt_n abeta_n sigma_w_n} {set $name [potarc::sizing::value $facts $name]}

set channel [open $log r]
set values [dict create]
foreach line [split [read $channel] \n] {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {dict set values $name $value}
}
close $channel
foreach name {vgate vstep} {
    if {![dict exists $values $name]} {
        puts stderr "study_unit_mc: no $name in $log"
        exit 1
    }
}

proc spread {list} {
    set mean [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
    set sum 0.0
    foreach x $list {set sum [expr {$sum + ($x - $mean) ** 2}]}
    list $mean [expr {sqrt($sum / ([llength $list] - 1))}]
}

set gm_id [expr {log(1.01) / ([dict get $values vstep] - [dict get $values vgate])}]

# currents and every device's draws
set currents {}
set predicted {}
set draws [dict create delvto {} factuo {} w {}]
for {set unit 1} {$unit <= $count} {incr unit} {
    lappend currents [dict get $values vs$unit#branch]
    set shift 0.0
    foreach name {delvto factuo w} {
        set own {}
        for {set device 1} {$device <= $stack} {incr device} {
            lappend own [dict get $values @n.x$unit.xd$device.nsg13_hv_nmos\[$name\]]
        }
        dict lappend draws $name {*}$own
        set average [expr {[tcl::mathop::+ {*}$own] / double($stack)}]
        switch $name {
            delvto {set shift [expr {$shift - $gm_id * $average}]}
            factuo {set shift [expr {$shift + $average - 1.0}]}
            w {set shift [expr {$shift + $average / ($width * 1e-6) - 1.0}]}
        }
    }
    lappend predicted $shift
}
lassign [spread $currents] mean sigma

# the kit draws per device instance, so a repeated value means a shared draw
foreach {label list} [list currents $currents delvto [dict get $draws delvto]] {
    if {[llength [lsort -unique -real $list]] != [llength $list]} {
        puts stderr "study_unit_mc: repeated $label, the draws are not independent"
        exit 1
    }
}
if {$sigma <= 0} {
    puts stderr "study_unit_mc: no spread in the stack currents"
    exit 1
}

set unit_sigma [expr {100.0 * $sigma / $mean}]
set formula [potarc::sizing::unit_sigma $gm_id $width [expr {$length * $stack}] $stack $avt_n $abeta_n $sigma_w_n]
set area [expr {$width * $length}]
set from_draws [expr {100.0 * [lindex [spread $predicted] 1]}]

puts "unit_count = $count"
puts "seed = $seed"
puts "vgate_v = [format %.4f [dict get $values vgate]]"
puts "unit_mean_na = [format %.4f [expr {$mean * 1e9}]]"
puts "unit_sigma_pct = [format %.3f $unit_sigma]"
puts "gm_id = [format %.3f $gm_id]"
puts "formula_sigma_pct = [format %.3f $formula]"
puts "ratio = [format %.3f [expr {$unit_sigma / $formula}]]"

# The formula's sum applied to these very draws takes out most of the
# sampling error, so its ratio shows how far the formula itself is off.
puts "draws_sigma_pct = [format %.3f $from_draws]"
puts "draws_ratio = [format %.3f [expr {$unit_sigma / $from_draws}]]"

# device draws against the coefficients
puts "delvto_sigma_mv = [format %.3f [expr {1e3 * [lindex [spread [dict get $draws delvto]] 1]}]]"
puts "delvto_kit_mv = [format %.3f [expr {1e3 * $avt_n / sqrt($area)}]]"
puts "factuo_sigma_pct = [format %.4f [expr {100.0 * [lindex [spread [dict get $draws factuo]] 1]}]]"
puts "factuo_kit_pct = [format %.4f [expr {100.0 * $abeta_n / sqrt($area)}]]"
puts "w_sigma_nm = [format %.3f [expr {1e9 * [lindex [spread [dict get $draws w]] 1]}]]"
puts "w_kit_nm = [format %.3f [expr {1e3 * $sigma_w_n}]]"
EOF
