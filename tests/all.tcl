# Every tests/*.test in one interpreter, ending on "N passed, N failed"

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv

# every test file ends in cleanupTests, which reports the file's counts
# and then clears them: add them up just before
array set total {Total 0 Passed 0 Skipped 0 Failed 0}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    foreach key {Total Passed Skipped Failed} {
        incr ::total($key) $numTests($key)
    }
    set ::reported 1
}

set broken {}
foreach file [lsort [glob -nocomplain -directory $here *.test]] {
    set tail [file tail $file]
    set wanted 0
    foreach pattern [tcltest::matchFiles] {
        if {[string match $pattern $tail]} {set wanted 1}
    }
    foreach pattern [tcltest::skipFiles] {
        if {[string match $pattern $tail]} {set wanted 0}
    }
    if {!$wanted} continue

    set reported 0
    if {[catch {uplevel #0 [list source -encoding utf-8 $file]} message]} {
        puts "$tail: could not be sourced: $message"
        lappend broken $tail
        # count the tests that ran before the error
        if {!$reported} {tcltest::cleanupTests}
    }
}

if {[llength $broken]} {puts "Files that could not be sourced: $broken"}
if {$total(Skipped)} {puts "$total(Skipped) skipped"}
puts "$total(Passed) passed, $total(Failed) failed"
flush stdout
exit [expr {$total(Failed) > 0 || $total(Passed) + $total(Failed) == 0 || [llength $broken] > 0}]
