#!/usr/bin/env tclsh
# Tables of the time-step study from its runs: tclsh benches/study_time_step.tcl RUNS_LIST
# Each frequency against the run at a two-thousandth of the period in %, and
# each settle time against it in periods of the final frequency.

set here [file dirname [info script]]
source [file join $here startup_post.tcl]

proc read_log {run} {
    set channel [open [file join $run run.log] r]
    set text [read $channel]
    close $channel
    set cpu ?
    if {![catch {open [file join $run cpu.txt] r} channel]} {
        set cpu [string trim [read $channel]]
        close $channel
    }
    list $text $cpu
}

# the frequencies of codes 0 and 31 that a trim_ends log printed
proc ends_figures {text} {
    set points [ring_post::points [ring_post::lines $text ends] {}]
    set f {}
    foreach code {0 31} {
        set name [lindex [lsearch -inline -glob [dict keys $points] "$code *"] 0]
        if {$name eq ""} {error "no point at code $code"}
        dict set f $code [dict get $points [lsearch -inline -glob [dict keys $points] "$code *"] f_mhz]
    }
    return $f
}

# settle time and final period of every start, without the step check
proc start_figures {text} {
    set lines [ring_post::lines $text startup]
    set vdd [lindex [lsearch -inline -index 0 $lines supply] 1]
    set result {}
    dict for {name start} [startup_post::starts $lines $vdd] {
        set s [startup_post::settle [dict get $start en_us] [dict get $start end_us] [dict get $start rises]]
        dict set result $name [list [dict get $s settle_us] [dict get $s final_us] [dict get $start step_ps]]
    }
    return $result
}

set channel [open [lindex $argv 0] r]
set runs [lmap line [split [string trim [read $channel]] \n] {lindex $line 0}]
close $channel

set table {}
foreach run $runs {
    set tail [file tail $run]
    if {![regexp {^(.*)_(\d+)$} $tail -> group div]} {error "run $tail has no divider"}
    lassign [read_log $run] text cpu
    if {[catch {
        if {[string match ends_* $tail]} {ends_figures $text} else {start_figures $text}
    } figures]} {
        puts "$tail: $figures (cpu $cpu s)"
        continue
    }
    dict set table $group $div [list $figures $cpu]
}

dict for {group divs} $table {
    if {![dict exists $divs 2000]} {puts "$group: no run at a two-thousandth"; continue}
    set reference [lindex [dict get $divs 2000] 0]
    foreach div [lsort -integer -decreasing [dict keys $divs]] {
        lassign [dict get $divs $div] figures cpu
        set row "$group period/$div cpu $cpu s:"
        if {[string match ends_* $group]} {
            foreach code {0 31} {
                set f [dict get $figures $code]
                set error [expr {100 * ($f / [dict get $reference $code] - 1)}]
                append row [format " f(%d) %.6g MHz %+.4f %%" $code $f $error]
            }
        } else {
            dict for {name values} $figures {
                lassign $values settle final step
                lassign [dict get $reference $name] settle_ref final_ref
                append row [format " %s: settle %.4f us (%+.2f periods) final %.6g MHz (%+.4f %%)" \
                    [join $name /] $settle [expr {($settle - $settle_ref) / $final_ref}] \
                    [expr {1 / $final}] [expr {100 * ($final_ref / $final - 1)}]]
            }
        }
        puts $row
    }
}
