#!/usr/bin/env tclsh
# Settle time and trim gate of one start-up aid trial from its wrdata file
#   tclsh trial.tcl DIR VDD
# The trials run 8 us from EN rising at 50 ns, so a settle time above a
# third of that is given without the startup bench's three-times rule.

lassign $argv dir vdd
set channel [open [file join $dir out.txt] r]
set time {}
set out {}
set gate {}
set pulse {}
foreach line [split [read $channel] \n] {
    if {[llength $line] < 4} continue
    lappend time [lindex $line 0]
    lappend out [lindex $line 1]
    lappend gate [lindex $line 3]
    if {[llength $line] >= 6} {lappend pulse [lindex $line 5]}
}
close $channel
if {[llength $time] < 1000} {error "$dir: [llength $time] time points"}

# rising crossings of OUT at mid-supply, interpolated, in us
set threshold [expr {$vdd / 2.0}]
set rises {}
for {set i 1} {$i < [llength $time]} {incr i} {
    set a [lindex $out $i-1]
    set b [lindex $out $i]
    if {$a < $threshold && $b >= $threshold} {
        set ta [lindex $time $i-1]
        set tb [lindex $time $i]
        lappend rises [expr {1e6 * ($ta + ($threshold - $a) * ($tb - $ta) / ($b - $a))}]
    }
}

# the final period from the last third, then the last period outside 1 %
set en 0.05
set end [expr {1e6 * [lindex $time end]}]
set from [expr {$end - ($end - $en) / 3}]
set tail {}
for {set i 0} {$i < [llength $rises] - 1} {incr i} {
    if {[lindex $rises $i] >= $from} {lappend tail [expr {[lindex $rises $i+1] - [lindex $rises $i]}]}
}
set final [expr {[tcl::mathop::+ {*}$tail] / [llength $tail]}]
set settle [expr {[lindex $rises 0] - $en}]
for {set i 0} {$i < [llength $rises] - 1} {incr i} {
    set period [expr {[lindex $rises $i+1] - [lindex $rises $i]}]
    if {abs($period / $final - 1) > 0.01} {set settle [expr {[lindex $rises $i+1] - $en}]}
}

# the trim gate where the aid's window closes (PB rising through half its
# highest level) against its last value, in mV
set last [lindex $gate end]
set report "settle_us [format %.2f $settle] f_final_mhz [format %.3f [expr {1.0 / $final}]]"
if {[llength $pulse] == [llength $time]} {
    set half [expr {[tcl::mathfunc::max {*}$pulse] / 2.0}]
    for {set i 1} {$i < [llength $pulse]} {incr i} {
        if {[lindex $pulse $i-1] < $half && [lindex $pulse $i] >= $half} break
    }
    append report " window_us [format %.3f [expr {1e6 * [lindex $time $i] - $en}]] gate_end_mv [format %+.1f [expr {1e3 * ([lindex $gate $i] - $last)}]]"
}
puts $report
