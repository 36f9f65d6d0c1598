# Every *.test of the test folder in one interpreter, ending on "N passed, N failed"

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
tcltest::configure -testdir $here {*}$argv
set testdir [tcltest::testsDirectory]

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

# Known misses: tests of product bugs, listed in misses.txt of the test
# folder. They run in every run and are reported as misses, so a listed
# test that starts to pass fails the run until its line is dropped.

namespace eval misses {
    variable file [file join $::testdir misses.txt]
    variable listed [dict create]
    variable ran [dict create]
    variable missed {}
}

# the path from the current folder, when it is below it
proc misses::shown {path} {
    set prefix [pwd]/
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return $path
}

# fill listed from the file, returning a message for each bad line
proc misses::load {} {
    variable file
    variable listed
    set where [shown $file]
    if {[catch {open $file r} channel]} {
        return [list "$where: the list of known misses cannot be read: $channel"]
    }
    fconfigure $channel -encoding utf-8
    set lines [split [read $channel] \n]
    close $channel

    set problems {}
    set number 0
    foreach text $lines {
        incr number
        set text [string trim $text]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> name reason]} {
            lappend problems "$where:$number: '$text' gives no reason after the test name"
            continue
        }
        # braces are allowed because loops name tests after empty values (mirror_cc-3.2-w.{})
        if {![regexp {^[A-Za-z0-9_.:{}-]+$} $name]} {
            lappend problems "$where:$number: '$name' is not a test name"
            continue
        }
        if {[dict exists $listed $name]} {
            lappend problems "$where:$number: $name is listed already on line [dict get $listed $name line]"
            continue
        }
        dict set listed $name [dict create line $number reason $reason]
    }
    return $problems
}

# true when the run takes every test of every file
proc misses::whole {} {
    expr {[tcltest::matchFiles] eq "*.test" && [tcltest::skipFiles] eq "l.*.test"
          && [tcltest::match] eq "*" && [tcltest::skip] eq ""
          && ![tcltest::limitConstraints]}
}

# a listed test the run's -match, -skip and -limitconstraints leave in
proc misses::checked {name} {
    variable listed
    if {![dict exists $listed $name] || [tcltest::limitConstraints]} {return 0}
    foreach pattern [tcltest::skip] {
        if {[string match $pattern $name]} {return 0}
    }
    foreach pattern [tcltest::match] {
        if {[string match $pattern $name]} {return 1}
    }
    return 0
}

# Run a listed test in the caller's frame with its report going to a
# scratch file, then turn tcltest's verdict around
proc misses::run {name args} {
    variable file
    variable listed
    variable ran
    variable missed
    upvar #0 ::tcltest::numTests count ::tcltest::skippedBecause skippedBecause
    dict incr ran $name

    set before [list $count(Passed) $count(Failed) $count(Skipped)]
    set skipsBefore [array get skippedBecause]
    set output [tcltest::outputChannel]
    set capture [file tempfile scratch potarc-miss]
    fconfigure $capture -encoding utf-8
    set ::tcltest::outputChannel $capture
    try {
        uplevel 1 [list ::tcltest::OriginalTest $name {*}$args]
    } finally {
        set ::tcltest::outputChannel $output
        seek $capture 0
        set report [read $capture]
        close $capture
        file delete $scratch
    }
    lassign [lmap now [list $count(Passed) $count(Failed) $count(Skipped)] then $before {
        expr {$now - $then}
    }] passed failed skipped

    if {$passed == 0 && $failed == 1 && $skipped == 0} {
        incr count(Failed) -1
        lappend missed $name
        puts $output "miss: $name ([dict get $listed $name reason])"
        # reword tcltest's headers, which a reader of the CI log would take for a failure
        regsub -all -line {^(==== .*) FAILED$} $report {\1 (known miss)} report
        regsub -all -line {: error: test failed: } $report {: listed miss: } report
        foreach line [split [string trim $report \n] \n] {
            if {[string trim $line] ne ""} {set line "    $line"}
            puts $output $line
        }
    } elseif {$passed == 1 && $failed == 0 && $skipped == 0} {
        incr count(Passed) -1
        incr count(Failed)
        puts $output "listed miss passes: $name; drop it from [shown $file]"
    } elseif {$passed == 0 && $failed == 0 && $skipped == 1} {
        # the skip is our failure, so take it out of tcltest's reasons too
        set reasons {}
        foreach {reason number} [array get skippedBecause] {
            if {![dict exists $skipsBefore $reason] || $number > [dict get $skipsBefore $reason]} {
                lappend reasons $reason
                incr skippedBecause($reason) -1
                if {$skippedBecause($reason) == 0} {unset skippedBecause($reason)}
            }
        }
        incr count(Skipped) -1
        incr count(Failed)
        puts $output "listed miss $name did not run: skipped by [expr {[llength $reasons] ? "constraint [join $reasons {, }]" : "tcltest"}]"
    } else {
        # tcltest does not count a test that runs inside another one
        incr count(Failed)
        puts $output "listed miss $name was not counted as one test (passed $passed, failed $failed, skipped $skipped)"
    }
}

rename ::tcltest::test ::tcltest::OriginalTest
proc ::tcltest::test {args} {
    if {[::misses::checked [lindex $args 0]]} {
        tailcall ::misses::run {*}$args
    }
    tailcall ::tcltest::OriginalTest {*}$args
}

# a list that cannot be read stops the run before any test
set problems [misses::load]
if {[llength $problems]} {
    puts [join $problems \n]
    puts "0 passed, 0 failed"
    flush stdout
    exit 1
}

set broken {}
foreach file [lsort [glob -nocomplain -directory $testdir *.test]] {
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

# a listed name can only be missing from a run of the whole suite
if {[misses::whole]} {
    dict for {name entry} $misses::listed {
        if {![dict exists $misses::ran $name]} {
            puts "listed miss $name matches no test ([misses::shown $misses::file]:[dict get $entry line])"
            incr total(Failed)
        }
    }
}

set missed $misses::missed
if {[llength $broken]} {puts "Files that could not be sourced: $broken"}
if {$total(Skipped)} {puts "$total(Skipped) skipped"}
if {[llength $missed]} {
    puts "[llength $missed] listed [expr {[llength $missed] == 1 ? "miss" : "misses"}]: $missed"
}
puts "$total(Passed) passed, $total(Failed) failed"
flush stdout
exit [expr {$total(Failed) > 0 || $total(Passed) + $total(Failed) + [llength $missed] == 0
            || [llength $broken] > 0}]
