# tests/all.tcl and its list of known misses, run on the folders of tests/cases/runner

source [file join [file dirname [info script]] helpers.tcl]

set here [file dirname [file normalize [info script]]]
set runner [file join $here all.tcl]
set cases [file join $here cases runner]

# Exit status and output of all.tcl run on one case folder. The run
# starts in tests/cases/runner, so its messages name CASE/misses.txt.
proc run_case {case args} {
    set status 0
    set command [list [info nameofexecutable] $::runner -testdir [file join $::cases $case] {*}$args]
    set start [pwd]
    cd $::cases
    try {
        set failed [catch {exec {*}$command 2>@1} output options]
    } finally {
        cd $start
    }
    if {$failed} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {return -options $options $output}
        set status $code
        # exec adds this line of its own to the output
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# exit status, last line and whether each of the lines was printed
proc outcome {case options args} {
    lassign [run_case $case {*}$options] status output
    set printed [split $output \n]
    list $status [lindex $printed end] {*}[lmap line $args {expr {$line in $printed}}]
}

# 1. listed misses

test runner-1.1 {listed misses that fail are printed with their case and the run passes} -body {
    outcome miss_fails {} "miss: fixture-1.2 (the sum is two, not three)" \
        "miss: fixture-1.3.{} (an empty string has length zero)" \
        "2 listed misses: fixture-1.2 fixture-1.3.{}"
} -result {0 {1 passed, 0 failed} 1 1 1}
test runner-1.2 {the case of a miss is indented and shows what it returned} -body {
    lassign [run_case miss_fails] status output
    list [regexp {\n    ---- Result was:\n    2\n    ---- Result should have been \(exact matching\):\n    3\n} $output] \
        [string match *FAILED* $output]
} -result {1 0}
test runner-1.3 {a listed miss that passes fails the run} -body {
    outcome miss_passes {} "listed miss passes: fixture-1.2; drop it from miss_passes/misses.txt"
} -result {1 {1 passed, 1 failed} 1}
test runner-1.4 {a listed miss whose constraint is off fails the run} -body {
    outcome skipped {} "listed miss fixture-1.2 did not run: skipped by constraint offline"
} -result {1 {1 passed, 1 failed} 1}
test runner-1.5 {listed misses left out by -match are skipped and the run passes} -body {
    outcome miss_fails {-match fixture-1.1} "2 skipped"
} -result {0 {1 passed, 0 failed} 1}
test runner-1.6 {a listed miss left out by -skip is skipped and the other still misses} -body {
    outcome miss_fails {-skip fixture-1.2} "1 skipped" "1 listed miss: fixture-1.3.{}"
} -result {0 {1 passed, 0 failed} 1 1}

# 2. an unlisted failure

test runner-2.1 {a failing test that is not listed fails the run} -body {
    lassign [run_case unlisted_fails] status output
    list $status [lindex [split $output \n] end] [string match "*==== fixture-1.2 FAILED*" $output]
} -result {1 {0 passed, 1 failed} 1}

# 3. two listed misses, one passing and one failing, in both orders

test runner-3.1 {a passing listed miss ahead of a failing one} -body {
    outcome pass_then_fail {} \
        "listed miss passes: fixture-1.1; drop it from pass_then_fail/misses.txt" \
        "miss: fixture-1.2 (the sum is two, not three)" "1 listed miss: fixture-1.2"
} -result {1 {0 passed, 1 failed} 1 1 1}
test runner-3.2 {a failing listed miss ahead of a passing one} -body {
    outcome fail_then_pass {} \
        "miss: fixture-1.1 (the sum is two, not three)" \
        "listed miss passes: fixture-1.2; drop it from fail_then_pass/misses.txt" \
        "1 listed miss: fixture-1.1"
} -result {1 {0 passed, 1 failed} 1 1 1}

# 4. a listed name that no test has

test runner-4.1 {a listed name that matches no test fails the whole run} -body {
    outcome no_match {} "listed miss fixture-9.9 matches no test (no_match/misses.txt:2)"
} -result {1 {1 passed, 1 failed} 1}
test runner-4.2 {a run narrowed by -match does not look for listed names} -body {
    outcome no_match {-match fixture-*}
} -result {0 {1 passed, 0 failed}}
test runner-4.3 {a run narrowed by -file does not look for listed names} -body {
    outcome no_match {-file case.test}
} -result {0 {1 passed, 0 failed}}

# 5. a missing or garbled list stops the run before any test

test runner-5.1 {a line without a reason} -body {
    outcome no_reason {} "no_reason/misses.txt:4: 'fixture-1.1' gives no reason after the test name"
} -result {1 {0 passed, 0 failed} 1}
test runner-5.2 {a name that is no test name} -body {
    outcome bad_name {} "bad_name/misses.txt:1: 'fixture(1.2)' is not a test name"
} -result {1 {0 passed, 0 failed} 1}
test runner-5.3 {a name listed twice} -body {
    outcome twice_listed {} "twice_listed/misses.txt:2: fixture-1.2 is listed already on line 1"
} -result {1 {0 passed, 0 failed} 1}
test runner-5.4 {no misses.txt} -body {
    lassign [run_case no_list] status output
    list $status [lindex [split $output \n] end] \
        [string match "no_list/misses.txt: the list of known misses cannot be read: *" $output]
} -result {1 {0 passed, 0 failed} 1}

cleanupTests
