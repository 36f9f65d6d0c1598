#!/usr/bin/env tclsh
# Drift and line at codes 0, 16 and 31 from the logs of study_sweeps.sp:
#   tclsh benches/study_sweeps.tcl LOG ...
# One line a log and code: the point's supply and temperature, the largest
# fall and rise against 27 C, and the line sensitivity.
source [file join [file dirname [info script]] ring_post.tcl]

set status 0
foreach log $argv {
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {
        lassign [ring_post::corner $text sweeps] vdd temp
        foreach code {0 16 31} {
            set f {}
            foreach at {-40 27 125} {
                dict set f $at [dict get [ring_post::fixed $text c${code}t$at $at $vdd $code 0] f]
            }
            set changes [lmap at {-40 27 125} {expr {100.0 * (double([dict get $f $at]) / [dict get $f 27] - 1)}}]
            set v {}
            foreach supply {3.0 3.3 3.6} {
                dict set v $supply [dict get [ring_post::fixed $text c${code}v$supply $temp $supply $code 0] f]
            }
            set sens [expr {100.0 * ([dict get $v 3.6] - [dict get $v 3.0]) / [dict get $v 3.3] / 0.6}]
            puts [format "%-40s %5s V %4s C code %2d  low %+.3f %%  high %+.3f %%  line %+.3f %%/V  f27 %.5g MHz" \
                [file tail [file dirname $log]] $vdd $temp $code \
                [tcl::mathfunc::min {*}$changes] [tcl::mathfunc::max {*}$changes] $sens [dict get $f 27]]
        }
    } message]} {
        puts "[file tail [file dirname $log]]: $message"
        set status 1
    }
}
exit $status
