# potarc::ring_ntap and its check proc potarc::check::ring ring_ntap
#
# Without -fill the n-well ring leaves a hole, which needs an inside of
# 2 * 0.62 (n-well around the tap) + 0.62 (n-well space) = 1.86 um.

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name r -box {0 0 2 2}}

# 1. the box

test ring_ntap-1.1 {a box of 4 numbers with x2 > x1 and y2 > y1 is accepted} -body {
    dict get [accepted ring_ntap [with -box {-1.5 0.5 0.5 3.0}]] box
} -result {-1.5 0.5 0.5 3.0}
foreach box {{0 0 2} {0 0 2 2 3} {}} {
    test ring_ntap-1.2.[llength $box] "a box of [llength $box] numbers is refused" -body {
        refused ring_ntap [with -box $box]
    } -result "potarc: ring_ntap: argument -box: '$box' is not a box {llx lly urx ury}"
}
foreach {n box} {1 {2 0 0 2} 2 {0 2 2 0} 3 {0 0 0 2} 4 {0 0 2 0}} {
    test ring_ntap-1.3.$n "an empty box {$box} is refused" -body {
        refused ring_ntap [with -box $box]
    } -result "potarc: ring_ntap: argument -box: box '$box' is empty"
}
test ring_ntap-1.4 {a box with a word in it is refused} -body {
    refused ring_ntap [with -box {0 0 abc 2}]
} -result {potarc: ring_ntap: argument -box: 'abc' in '0 0 abc 2' is not a number}
test ring_ntap-1.5 {a box off the 5 nm grid is refused} -body {
    refused ring_ntap [with -box {0 0 2.002 2}]
} -result {potarc: ring_ntap: argument -box: 2.002 um is off the 5 nm grid}
test ring_ntap-1.6 {without -fill, an inside of 1.86 um each way is accepted} -body {
    dict get [accepted ring_ntap [with -box {1.0 1.0 2.86 2.86}]] box
} -result {1.0 1.0 2.86 2.86}
foreach {way box} {x {1.0 1.0 2.855 2.86} y {1.0 1.0 2.86 2.855}} {
    test ring_ntap-1.7.$way "without -fill, an inside of 1.855 um in $way is refused" -body {
        refused ring_ntap [with -box $box]
    } -match glob -result {potarc: ring_ntap: argument -box: an n-well ring without -fill needs an inside*}
}
test ring_ntap-1.8 {with -fill 1 a small box is accepted} -body {
    dict get [accepted ring_ntap [with -box {0 0 0.3 0.3} -fill 1]] fill
} -result 1
test ring_ntap-1.9 {the inside error states 1.86 um} -body {
    refused ring_ntap [with -box {0 0 1.0 1.0}]
} -match glob -result {*needs an inside of at least 1.86 um each way}

# 2. width and fill

test ring_ntap-2.1 {-width 0.32 is accepted} -body {
    dict get [accepted ring_ntap [with -width 0.32]] width
} -result 0.32
test ring_ntap-2.2 {-width 0.315 is refused} -body {
    refused ring_ntap [with -width 0.315]
} -match glob -result {potarc: ring_ntap: argument -width: 0.315 um is below *}
test ring_ntap-2.3 {-width off the 5 nm grid is refused} -body {
    refused ring_ntap [with -width 0.322]
} -result {potarc: ring_ntap: argument -width: 0.322 um is off the 5 nm grid}
test ring_ntap-2.4 {-fill that is not a boolean is refused} -body {
    refused ring_ntap [with -fill maybe]
} -result {potarc: ring_ntap: argument -fill: 'maybe' is not a boolean}
test ring_ntap-2.5 {the net defaults to VDD} -body {
    dict get [accepted ring_ntap $legal] net
} -result VDD

# 3. missing, non-numeric and unknown arguments

foreach flag {-name -box} {
    test ring_ntap-3.1$flag "a missing $flag is refused" -body {
        refused ring_ntap [without $flag]
    } -result "potarc: ring_ntap: argument $flag is missing"
}
foreach value {abc 1.0.0 {}} {
    test ring_ntap-3.2.[list $value] "-width '$value' is refused" -body {
        refused ring_ntap [with -width $value]
    } -result "potarc: ring_ntap: argument -width: '$value' is not a number"
}
test ring_ntap-3.3 {an odd argument count is refused} -body {
    refused ring_ntap [linsert $legal end -fill]
} -match glob -result {potarc: ring_ntap: arguments must come in -name value pairs*}
test ring_ntap-3.4 {an unknown flag is refused} -body {
    refused ring_ntap [with -w 0.32]
} -result {potarc: ring_ntap: unknown argument '-w'}

# 4. upper bounds

test ring_ntap-4.1 {-width 5.0 is accepted} -body {
    dict get [accepted ring_ntap [with -width 5.0]] width
} -result 5.0
test ring_ntap-4.2 {-width 5.005 is refused} -body {
    refused ring_ntap [with -width 5.005]
} -result {potarc: ring_ntap: argument -width: 5.005 um is above the 5.0 um a guard ring may have}
foreach {way box} {x {0 0 1000.0 2.0} y {0 0 2.0 1000.0}} {
    test ring_ntap-4.3.$way "a box 1000 um long in $way is accepted" -body {
        dict get [accepted ring_ntap [with -box $box]] box
    } -result $box
}
foreach {way box} {x {-0.005 0 1000.0 2.0} y {0 -0.005 2.0 1000.0}} {
    test ring_ntap-4.4.$way "a box 1000.005 um long in $way is refused" -body {
        refused ring_ntap [with -box $box]
    } -result {potarc: ring_ntap: argument -box: a side above 1000.0 um is more than a guard ring may enclose}
}

cleanupTests
