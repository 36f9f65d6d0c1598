# potarc::ring_ptap and its check proc potarc::check::ring ring_ptap

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name r -box {0 0 2 2}}

# 1. the box

test ring_ptap-1.1 {a box of 4 numbers with x2 > x1 and y2 > y1 is accepted} -body {
    dict get [accepted ring_ptap [with -box {-1.5 0.5 0.5 3.0}]] box
} -result {-1.5 0.5 0.5 3.0}
foreach box {{0 0 2} {0 0 2 2 3} {}} {
    test ring_ptap-1.2.[llength $box] "a box of [llength $box] numbers is refused" -body {
        refused ring_ptap [with -box $box]
    } -result "potarc: ring_ptap: argument -box: '$box' is not a box {llx lly urx ury}"
}
foreach {n box} {1 {2 0 0 2} 2 {0 2 2 0} 3 {0 0 0 2} 4 {0 0 2 0}} {
    test ring_ptap-1.3.$n "an empty box {$box} is refused" -body {
        refused ring_ptap [with -box $box]
    } -result "potarc: ring_ptap: argument -box: box '$box' is empty"
}
test ring_ptap-1.4 {a box with a word in it is refused} -body {
    refused ring_ptap [with -box {0 0 abc 2}]
} -result {potarc: ring_ptap: argument -box: 'abc' in '0 0 abc 2' is not a number}
test ring_ptap-1.5 {a box off the 5 nm grid is refused} -body {
    refused ring_ptap [with -box {0 0 2.002 2}]
} -result {potarc: ring_ptap: argument -box: 2.002 um is off the 5 nm grid}
test ring_ptap-1.6 {an inside of 0.60 um each way is accepted} -body {
    dict get [accepted ring_ptap [with -box {1.0 1.0 1.6 1.6}]] box
} -result {1.0 1.0 1.6 1.6}
foreach {way box} {x {1.0 1.0 1.595 1.6} y {1.0 1.0 1.6 1.595}} {
    test ring_ptap-1.7.$way "an inside of 0.595 um in $way is refused" -body {
        refused ring_ptap [with -box $box]
    } -match glob -result {potarc: ring_ptap: argument -box: a substrate ring needs an inside of at least 0.60 um*}
}
test ring_ptap-1.8 {a box of Inf is refused naming -box} -body {
    refused ring_ptap [with -box {0 0 Inf 2}]
} -match glob -result {potarc: ring_ptap: argument -box: *}

# 2. width and fill

test ring_ptap-2.1 {-width 0.32 is accepted} -body {
    dict get [accepted ring_ptap [with -width 0.32]] width
} -result 0.32
test ring_ptap-2.2 {-width 0.315 is refused} -body {
    refused ring_ptap [with -width 0.315]
} -match glob -result {potarc: ring_ptap: argument -width: 0.315 um is below *}
test ring_ptap-2.3 {-width off the 5 nm grid is refused} -body {
    refused ring_ptap [with -width 0.322]
} -result {potarc: ring_ptap: argument -width: 0.322 um is off the 5 nm grid}
test ring_ptap-2.4 {-fill 1 is refused} -body {
    refused ring_ptap [with -fill 1]
} -match glob -result {potarc: ring_ptap: argument -fill: *}
test ring_ptap-2.5 {the net defaults to VSS} -body {
    dict get [accepted ring_ptap $legal] net
} -result VSS

# 3. missing, non-numeric and unknown arguments

foreach flag {-name -box} {
    test ring_ptap-3.1$flag "a missing $flag is refused" -body {
        refused ring_ptap [without $flag]
    } -result "potarc: ring_ptap: argument $flag is missing"
}
foreach value {abc 1.0.0 {}} {
    test ring_ptap-3.2.[list $value] "-width '$value' is refused" -body {
        refused ring_ptap [with -width $value]
    } -result "potarc: ring_ptap: argument -width: '$value' is not a number"
}
test ring_ptap-3.3 {an odd argument count is refused} -body {
    refused ring_ptap [linsert $legal end -width]
} -match glob -result {potarc: ring_ptap: arguments must come in -name value pairs*}
test ring_ptap-3.4 {an unknown flag is refused} -body {
    refused ring_ptap [with -w 0.32]
} -result {potarc: ring_ptap: unknown argument '-w'}

test ring_ptap-9.1 {the ring check refuses a ring it does not know} -body {
    catch {potarc::check::ring ring_xtap {-name r -box {0 0 1 1}}} message
    set message
} -result {potarc: unknown ring 'ring_xtap'}

# 4. upper bounds

test ring_ptap-4.1 {-width 5.0 is accepted} -body {
    dict get [accepted ring_ptap [with -width 5.0]] width
} -result 5.0
test ring_ptap-4.2 {-width 5.005 is refused} -body {
    refused ring_ptap [with -width 5.005]
} -result {potarc: ring_ptap: argument -width: 5.005 um is above the 5.0 um a guard ring may have}
foreach {way box} {x {0 0 1000.0 2.0} y {0 0 2.0 1000.0}} {
    test ring_ptap-4.3.$way "a box 1000 um long in $way is accepted" -body {
        dict get [accepted ring_ptap [with -box $box]] box
    } -result $box
}
foreach {way box} {x {-0.005 0 1000.0 2.0} y {0 -0.005 2.0 1000.0}} {
    test ring_ptap-4.4.$way "a box 1000.005 um long in $way is refused" -body {
        refused ring_ptap [with -box $box]
    } -result {potarc: ring_ptap: argument -box: a side above 1000.0 um is more than a guard ring may enclose}
}

cleanupTests
