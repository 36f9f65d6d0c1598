# The frequency measurement of the benches (benches/freq_meas.inc) against
# a source of known period

source [file join [file dirname [info script]] helpers.tcl]

set benches [file join [file dirname [file normalize [info script]]] .. benches]
set cases [file join [file dirname [file normalize [info script]]] cases freq]
source [file join $benches ring_post.tcl]

# Run a case deck with its placeholders replaced and return the figures
# named; a missing figure or a failed run is an error
proc run_case {deck_name replace names} {
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the PATH"}
    set dir [file join [tcltest::temporaryDirectory] freq_[pid]_[incr ::run]]
    file mkdir $dir
    set channel [open [file join $::cases $deck_name] r]
    set deck [read $channel]
    close $channel
    set channel [open [file join $dir run.sp] w]
    puts $channel [string map $replace $deck]
    close $channel
    set status [catch {exec ngspice -b [file join $dir run.sp] 2>@1} log]
    file delete -force $dir
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "the run gave no $name (ngspice status $status)"
        }
        lappend figures $value
    }
    return $figures
}

# Run the known source at a period through a measurement file and return
# {freq_mhz freq_step freq_a_mhz freq_b_mhz}
proc measure {period meas {node s}} {
    set step [expr {$period / 2000.0}]
    set stop [expr {0.5e-6 + 21.5 * $period}]
    run_case known.sp [list PERIOD $period STEP $step STOP $stop MEAS $meas "freq_node = s" "freq_node = $node"] \
        {freq_mhz freq_step freq_a_mhz freq_b_mhz}
}

# relative error in % against an expected frequency
proc error_pct {measured expected} {
    expr {100.0 * ($measured / $expected - 1.0)}
}

test freq_meas-1.1 "a 100 ns source reads 10.0000 MHz within 0.05 %" -body {
    lassign [measure 100e-9 [file join $benches freq_meas.inc]] f
    expr {abs([error_pct $f 10.0]) <= 0.05}
} -result 1

test freq_meas-1.2 "twice the period reads 5.0000 MHz within 0.05 %" -body {
    lassign [measure 200e-9 [file join $benches freq_meas.inc]] f
    expr {abs([error_pct $f 5.0]) <= 0.05}
} -result 1

test freq_meas-1.3 "the largest time step in the window is a two-thousandth of the period" -body {
    lassign [measure 100e-9 [file join $benches freq_meas.inc]] f step
    expr {$step <= 100e-9 / 2000 * 1.000001}
} -result 1

test freq_meas-1.4 "a measurement that ends on a falling edge is caught against the known source" -setup {
    set copy [file join [tcltest::temporaryDirectory] wrong_edge_[pid]]
    file mkdir $copy
    file copy -force [file join $benches freq_meas.inc] $copy
    exec patch -s -d $copy -p1 -i [file join $cases wrong_edge.patch]
} -body {
    lassign [measure 100e-9 [file join $copy freq_meas.inc]] f
    list [expr {abs([error_pct $f 10.0]) <= 0.05}] [format %.3f $f]
} -cleanup {
    file delete -force $copy
} -result {0 9.756}

test freq_meas-1.5 "a node that is not in the circuit gives no figure and fails" -body {
    measure 100e-9 [file join $benches freq_meas.inc] nowhere
} -returnCodes error -match glob -result "the run gave no freq_mhz*"

test freq_meas-1.6 "a measurement file that does not exist gives no figure and fails" -body {
    measure 100e-9 [file join $benches no_such.inc]
} -returnCodes error -match glob -result "the run gave no freq_mhz*"

# 2. the two 10-period windows

# phase in cycles of stepped.sp's source at a time
proc stepped_phase {time} {
    set start 1e-6
    if {$time < $start} {return [expr {9e6 * $time}]}
    set elapsed [expr {$time - $start}]
    expr {9e6 * $start + 10e6 * $elapsed - 1e6 * 0.6e-6 * (1 - exp(-$elapsed / 0.6e-6))}
}

# time at which the phase reaches a number of cycles, by bisection
proc stepped_crossing {cycles} {
    set low 0.0
    set high 20e-6
    for {set i 0} {$i < 100} {incr i} {
        set middle [expr {($low + $high) / 2}]
        if {[stepped_phase $middle] < $cycles} {set low $middle} else {set high $middle}
    }
    return $low
}

# {freq_a_mhz freq_b_mhz} by hand for a window opened at a time
proc stepped_windows {from} {
    set first [expr {floor([stepped_phase $from]) + 1}]
    lassign [lmap n {0 10 20} {stepped_crossing [expr {$first + $n}]}] t1 t11 t21
    list [expr {10 / ($t11 - $t1) / 1e6}] [expr {10 / ($t21 - $t11) / 1e6}]
}

# Measure the stepped source from a time on, at a 40 ps step (under the
# 50 ps of 10 MHz), and return the point the trim bench would print
proc stepped_point {from} {
    set replace [list SETTLE $from STEP 40e-12 STOP [expr {$from + 2.3e-6}] MEAS [file join $::benches freq_meas.inc]]
    lassign [run_case stepped.sp $replace {freq_mhz freq_step freq_a_mhz freq_b_mhz}] f step fa fb
    dict create f_mhz $f fa_mhz $fa fb_mhz $fb step_ps [expr {$step * 1e12}] period_ps [expr {1e6 / double($f)}]
}

# By hand, 0.3 us after the step (window opened at 1.3 us) the windows
# read 9.72180 and 9.94918 MHz, 2.339 % apart. 6 us after it they read
# 9.99998 and 9.999996 MHz, 0.00016 % apart, and the 20 periods read
# 9.999988 MHz, 0.00012 % under 10 MHz.
test freq_meas-2.1 "the windows of the stepped source read the hand values 0.3 and 6 us after the step" -body {
    set found {}
    foreach from {1.3e-6 7e-6} {
        set point [stepped_point $from]
        foreach key {fa_mhz fb_mhz} hand [stepped_windows $from] {
            set difference [expr {abs([dict get $point $key] - $hand)}]
            lappend found [expr {$difference <= 1e-4 ? "ok" : "$key [dict get $point $key] against [format %.6f $hand]"}]
        }
    }
    set found
} -result {ok ok ok ok}

test freq_meas-2.2 "0.3 us after the step the point is refused as not settled" -body {
    ring_post::check {0 3.30} [stepped_point 1.3e-6] 250
} -returnCodes error -match glob -result "code 0 at 3.30 V: the two 10-period windows differ by *, so the oscillator had not settled"

test freq_meas-2.3 "6 us after the step the point is taken and reads 10 MHz within 0.05 %" -body {
    set point [stepped_point 7e-6]
    set agree [ring_post::check {0 3.30} $point 250]
    list [expr {$agree <= 5e-4}] [expr {abs([error_pct [dict get $point f_mhz] 10.0]) <= 0.05}]
} -result {1 1}

test freq_meas-2.4 "the two windows of a steady 100 ns source agree within 0.01 %" -body {
    lassign [measure 100e-9 [file join $benches freq_meas.inc]] f step fa fb
    list [expr {abs(double($fb) / $fa - 1) <= 1e-4}] [expr {abs([error_pct $fa 10.0]) <= 0.05}]
} -result {1 1}

cleanupTests
