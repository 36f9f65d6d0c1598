# potarc::res_array and its check proc potarc::check::res_array

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name r -w 0.5 -l 2.0 -segments 4}

# Shapes of one layer in a legal list's drawing
proc painted {layer arglist} {
    set d [potarc::res_array_shapes [accepted res_array $arglist]]
    lsearch -all -inline -index 0 [dict get $d shapes] $layer
}

proc ports {arglist} {
    set d [potarc::res_array_shapes [accepted res_array $arglist]]
    lsort [lmap label [dict get $d labels] {lindex $label 0}]
}

# 1. segment width and length

foreach type {rppd rhigh} {
    test res_array-1.1.$type "$type -w 0.5 is accepted" -body {
        dict get [accepted res_array [with -type $type -w 0.5]] w
    } -result 0.5
    test res_array-1.2.$type "$type -w 0.495 is refused" -body {
        refused res_array [with -type $type -w 0.495]
    } -result "potarc: res_array: argument -w: 0.495 um is below the kit's minimum width 0.50 um for $type"
    test res_array-1.3.$type "$type -l 0.5 is accepted" -body {
        dict get [accepted res_array [with -type $type -l 0.5]] l
    } -result 0.5
    test res_array-1.4.$type "$type -l 0.495 is refused" -body {
        refused res_array [with -type $type -l 0.495]
    } -result "potarc: res_array: argument -l: 0.495 um is below the kit's minimum length 0.50 um for $type"
}
test res_array-1.5 {-w 10.0 is accepted} -body {
    dict get [accepted res_array [with -w 10.0]] w
} -result 10.0
test res_array-1.6 {-w 10.005 is refused} -body {
    refused res_array [with -w 10.005]
} -match glob -result {potarc: res_array: argument -w: 10.005 um is above the 10.0 um a segment may have*}
test res_array-1.7 {-l 200.0 is accepted} -body {
    dict get [accepted res_array [with -l 200.0]] l
} -result 200.0
test res_array-1.8 {-l 200.005 is refused} -body {
    refused res_array [with -l 200.005]
} -match glob -result {potarc: res_array: argument -l: 200.005 um is above the 200.0 um a segment may have*}
test res_array-1.9 {-w off the 5 nm grid is refused} -body {
    refused res_array [with -w 0.502]
} -result {potarc: res_array: argument -w: 0.502 um is off the 5 nm grid}
test res_array-1.10 {-l off the 5 nm grid is refused} -body {
    refused res_array [with -l 2.001]
} -result {potarc: res_array: argument -l: 2.001 um is off the 5 nm grid}
test res_array-1.11 {a garbled -w is refused} -body {
    refused res_array [with -w 0.5u]
} -result {potarc: res_array: argument -w: '0.5u' is not a number}
test res_array-1.12 {a missing -w is refused} -body {
    refused res_array [without -w]
} -result {potarc: res_array: argument -w is missing}

# 2. counts, type and connection

foreach flag {segments groups} {
    foreach value {0 -2} {
        test res_array-2.1.$flag.$value "-$flag $value is refused" -body {
            refused res_array [with -$flag $value]
        } -result "potarc: res_array: argument -$flag: $value must be 1 or more"
    }
    test res_array-2.2.$flag "a garbled -$flag is refused" -body {
        refused res_array [with -$flag 4x]
    } -result "potarc: res_array: argument -$flag: '4x' is not a whole number"
}
test res_array-2.3 {-segments 256 is accepted} -body {
    dict get [accepted res_array [with -segments 256]] segments
} -result 256
test res_array-2.4 {-segments 257 is refused} -body {
    refused res_array [with -segments 257]
} -result {potarc: res_array: argument -segments: 257 is more than the 256 segments a group may have}
test res_array-2.11 {197 segments of 4.5 um, 995.85 um wide, are accepted} -body {
    dict get [accepted res_array [with -w 4.5 -segments 197]] segments
} -result 197
test res_array-2.12 {198 segments of 4.5 um, 1000.85 um wide, are refused} -body {
    refused res_array [with -w 4.5 -segments 198]
} -result {potarc: res_array: arguments -w, -l, -value, -segments, -groups give a cell 1000.85 um wide, more than the 1000 um a cell may span}
test res_array-2.5 {-groups 8 is accepted} -body {
    dict get [accepted res_array [with -groups 8 -segments 2]] groups
} -result 8
test res_array-2.6 {-groups 9 is refused} -body {
    refused res_array [with -groups 9 -segments 2]
} -result {potarc: res_array: argument -groups: 9 is more than the 8 groups an array may have}
test res_array-2.7 {a missing -segments is refused} -body {
    refused res_array [without -segments]
} -result {potarc: res_array: argument -segments is missing}
test res_array-2.8 {a resistor the kit lacks is refused} -body {
    refused res_array [with -type rsil]
} -result {potarc: res_array: argument -type: unknown resistor 'rsil', expected rppd or rhigh}
test res_array-2.9 {a connection other than series or parallel is refused} -body {
    refused res_array [with -connect serial]
} -result {potarc: res_array: argument -connect: 'serial' is neither series nor parallel}
test res_array-2.10 {two groups of an odd count cannot be placed in one row} -body {
    refused res_array [with -groups 2 -segments 3]
} -result {potarc: res_array: arguments -segments and -groups: 2 groups of 3 segments cannot be placed in common centroid in one row}

# 3. the value

test res_array-3.1 {one 0.5 x 0.5 um rppd segment: 260 ohm/sq on 0.512 um plus two 70 ohm ends} -body {
    format %.3f [dict get [accepted res_array [with -l 0.5 -segments 1]] value]
} -result 393.906
test res_array-3.2 {four 1 x 2 um rppd segments in parallel} -body {
    format %.3f [dict get [accepted res_array [with -w 1.0 -connect parallel]] value]
} -result 145.958
test res_array-3.3 {one 0.5 x 0.5 um rhigh segment: 1360 ohm/sq on 0.42 um plus two 160 ohm ends} -body {
    format %.2f [dict get [accepted res_array [with -type rhigh -l 0.5 -segments 1]] value]
} -result 1939.05
test res_array-3.4 {1.25M in 48 segments gives 51.005 um within 0.01 % of the value} -body {
    set p [accepted res_array [dict remove [with -value 1.25M -segments 48] -l]]
    list [dict get $p l] [expr {abs([dict get $p value] / 1.25e6 - 1) < 1e-4}]
} -result {51.005 1}
test res_array-3.5 {a parallel value sets the length of every segment} -body {
    expr {[dict get [accepted res_array [dict remove [with -value 145.958 -w 1.0 -connect parallel] -l]] l] == 2.0}
} -result 1
foreach {value result} {390 390.0 25k 25000.0 1.25M 1250000.0 1250000 1250000.0 1.25e6 1250000.0 2.5E2k 250000.0 1. 1.0 .5k 500.0} {
    test res_array-3.6.$value "-value $value is read as $result ohm" -body {
        set p [potarc::args::parse res_array {{value ohms 0}} [list -value $value]]
        dict get $p value
    } -result $result
}
foreach value {1.25G abc 1..2k -5k k {} 1e 0x10 1.25m NaN} {
    test res_array-3.7.[string map {. p - m} $value]x "a garbled -value '$value' is refused" -body {
        refused res_array [dict remove [with -value $value] -l]
    } -result "potarc: res_array: argument -value: '$value' is not a resistance such as 390, 25k, 1.25M or 1.25e6"
}
test res_array-3.7.1 {-value 1e9 is within the bound} -body {
    potarc::args::value res_array value ohms 1e9
} -result 1000000000.0
test res_array-3.7.2 {-value just above 1e9 is refused} -body {
    refused res_array [dict remove [with -value 1.000001e9] -l]
} -result {potarc: res_array: argument -value: 1.000001e9 is above the 1e+09 ohm an array may have}
test res_array-3.7.3 {-value 1e999, too large for a double, is refused} -body {
    refused res_array [dict remove [with -value 1e999] -l]
} -result {potarc: res_array: argument -value: 1e999 is above the 1e+09 ohm an array may have}
test res_array-3.8 {-value 0 is refused} -body {
    refused res_array [dict remove [with -value 0] -l]
} -result {potarc: res_array: argument -value: 0 must be above 0 ohm}
test res_array-3.9 {the value of a 0.5 um segment is reached} -body {
    expr {[dict get [accepted res_array [dict remove [with -value 394 -segments 1] -l]] l] == 0.5}
} -result 1
test res_array-3.10 {a value just below what a 0.5 um segment gives is refused} -body {
    refused res_array [dict remove [with -value 393 -segments 1] -l]
} -match glob -result {potarc: res_array: argument -value: 393 ohm cannot be reached by 1 rppd segment 0.5 um wide in series, which span 393.9 to *}
test res_array-3.11 {a value just above what 200 um segments give is refused} -body {
    set top [potarc::res_value rppd 0.5 200.0 4 series]
    refused res_array [dict remove [with -value [format %.0f [expr {$top + 100}]]] -l]
} -match glob -result {potarc: res_array: argument -value: * ohm cannot be reached by 4 rppd segments 0.5 um wide in series, which span * to 4.068e+05 ohm}
test res_array-3.12 {-l and -value together are refused} -body {
    refused res_array [with -value 10k]
} -result {potarc: res_array: give exactly one of -l and -value}
test res_array-3.13 {neither -l nor -value is refused} -body {
    refused res_array [without -l]
} -result {potarc: res_array: give exactly one of -l and -value}

# 4. order and drawing

test res_array-4.1 {two groups are interleaved in common centroid} -body {
    set order [dict get [accepted res_array [with -groups 2]] order]
    list $order [potarc::centroid::check [list $order] {A B}]
} -result {{A B A B B A B A} {}}
test res_array-4.2 {every segment and both dummies are drawn} -body {
    llength [painted pres [with -groups 2]]
} -result 10
test res_array-4.3 {rhigh is drawn as xres, with no pres} -body {
    list [llength [painted xres [with -type rhigh]]] [llength [painted pres [with -type rhigh]]]
} -result {6 0}
test res_array-4.4 {one group in series has its two ends and the body as ports} -body {
    ports $legal
} -result {A1 A2 VSS}
test res_array-4.5 {two groups in parallel have four ends and the body as ports} -body {
    ports [with -groups 2 -connect parallel]
} -result {A1 A2 B1 B2 VSS}
test res_array-4.6 {a legal array is not drawn outside Magic} -body {
    refused_draw res_array {*}$legal
} -match glob -result {potarc: r: Magic is not loaded*}

# 5. Metal2 tracks: the lowest free track, in the order given

test res_array-5.1 {two overlapping spans take two tracks} -body {
    potarc::res_tracks {{0 5} {2 8}} 0.6
} -result {0 1}
test res_array-5.2 {a span clear of the first reuses its track} -body {
    potarc::res_tracks {{0 5} {5.7 8}} 0.6
} -result {0 0}
test res_array-5.3 {a span within the clearance takes a new track} -body {
    potarc::res_tracks {{0 5} {5.5 8}} 0.6
} -result {0 1}
test res_array-5.4 {the third span drops back to the first track once it is free} -body {
    potarc::res_tracks {{0 5} {2 8} {6 9}} 0.6
} -result {0 1 0}
test res_array-5.5 {the same spans in the other order} -body {
    potarc::res_tracks {{2 8} {0 5} {9 10}} 0.6
} -result {0 1 0}

# 6. the drawn cell, traced through its heads and wiring

# For each resistor body, left to right, the group whose chain from its
# port 1 to its port 2 runs through it, or DUMMY where both heads are on
# VSS; a body that no chain reaches reads ?
proc drawn_res_order {arglist} {
    set p [accepted res_array $arglist]
    set d [potarc::res_array_shapes $p]
    set shapes [dict get $d shapes]
    set nets [conductor_nets $shapes]
    set names {}
    foreach label [dict get $d labels] {
        lassign $label name layer x1 y1 x2 y2
        dict set names $name [net_under $nets $layer [list $x1 $y1 $x2 $y2]]
    }
    set layer [dict get $potarc::rule::res_model [dict get $p type] layer]
    set bodies [lsort -real -index 1 [lsearch -all -inline -index 0 $shapes $layer]]
    set ends {}
    foreach body $bodies {
        lassign $body - x1 y1 x2 y2
        lappend ends [list [net_under $nets poly [list $x1 [expr {$y1 - 0.01}] $x2 $y1]] \
                          [net_under $nets poly [list $x1 $y2 $x2 [expr {$y2 + 0.01}]]]]
    }
    set drawn [lrepeat [llength $bodies] ?]
    for {set i 0} {$i < [llength $ends]} {incr i} {
        lassign [lindex $ends $i] a b
        if {$a eq [dict get $names VSS] && $b eq [dict get $names VSS]} {lset drawn $i DUMMY}
    }
    foreach group [lsort -unique [dict get $p order]] {
        set here [dict get $names ${group}1]
        set last [dict get $names ${group}2]
        if {[dict get $p connect] eq "parallel"} {
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lsort [lindex $ends $i]] eq [lsort [list $here $last]]} {lset drawn $i $group}
            }
            continue
        }
        while {$here ne $last} {
            set step -1
            for {set i 0} {$i < [llength $ends]} {incr i} {
                if {[lindex $drawn $i] eq "?" && $here in [lindex $ends $i]} {set step $i; break}
            }
            if {$step < 0} {return "the chain of $group breaks"}
            lset drawn $step $group
            lassign [lindex $ends $step] a b
            set here [expr {$a eq $here ? $b : $a}]
        }
    }
    return $drawn
}

foreach {n arglist} {
    1 {-groups 2 -segments 4}
    2 {-groups 3 -segments 2}
    3 {-groups 2 -segments 4 -connect parallel}
    4 {-groups 1 -segments 5}
    5 {-groups 4 -segments 2 -type rhigh}
} {
    test res_array-6.1.$n "the drawn order of $arglist is the computed one, with a dummy at each end" -body {
        set drawn [drawn_res_order [with {*}$arglist]]
        set order [dict get [accepted res_array [with {*}$arglist]] order]
        expr {$drawn eq [concat DUMMY $order DUMMY] ? "same" : "drawn $drawn, computed $order"}
    } -result same
    test res_array-6.2.$n "the drawn order of $arglist is common centroid" -body {
        set drawn [drawn_res_order [with {*}$arglist]]
        set groups [lsort -unique [dict get [accepted res_array [with {*}$arglist]] order]]
        potarc::centroid::check [list [lrange $drawn 1 end-1]] $groups
    } -result {}
}

cleanupTests
