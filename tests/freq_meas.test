# The frequency measurement of the benches (benches/freq_meas.inc) against
# a source of known period

source [file join [file dirname [info script]] helpers.tcl]

set benches [file join [file dirname [file normalize [info script]]] .. benches]
set cases [file join [file dirname [file normalize [info script]]] cases freq]

# Run the known source at a period through a measurement file and return
# {freq_mhz freq_step}; a missing figure or a failed run is an error
proc measure {period meas {node s}} {
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the PATH"}
    set dir [file join [tcltest::temporaryDirectory] freq_[pid]_[incr ::run]]
    file mkdir $dir
    set channel [open [file join $::cases known.sp] r]
    set deck [read $channel]
    close $channel
    set step [expr {$period / 2000.0}]
    set stop [expr {0.5e-6 + 21.5 * $period}]
    set deck [string map [list PERIOD $period STEP $step STOP $stop MEAS $meas "freq_node = s" "freq_node = $node"] $deck]
    set channel [open [file join $dir run.sp] w]
    puts $channel $deck
    close $channel
    set status [catch {exec ngspice -b [file join $dir run.sp] 2>@1} log]
    file delete -force $dir
    set figures {}
    foreach name {freq_mhz freq_step} {
        if {![regexp -line "^$name = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            error "the run gave no $name (ngspice status $status)"
        }
        lappend figures $value
    }
    return $figures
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

cleanupTests
