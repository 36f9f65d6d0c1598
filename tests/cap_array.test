# potarc::cap_array and its check proc potarc::check::cap_array

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name c -w 5.0 -l 5.0}

# 1. unit size against MIM.a, MIM.f and MIM.g

foreach flag {-w -l} {
    test cap_array-1.1$flag "$flag 1.14 is accepted" -body {
        dict get [accepted cap_array [with $flag 1.14]] [string range $flag 1 end]
    } -result 1.14
    test cap_array-1.2$flag "$flag 1.135 is refused" -body {
        refused cap_array [with $flag 1.135]
    } -result "potarc: cap_array: argument $flag: 1.135 um is below the kit's minimum MIM width 1.14 um (MIM.a)"
    test cap_array-1.3$flag "$flag off the 5 nm grid is refused" -body {
        refused cap_array [with $flag 5.002]
    } -result "potarc: cap_array: argument $flag: 5.002 um is off the 5 nm grid"
}
test cap_array-1.4 {1.14 x 1.14 um, 1.2996 um2, is refused} -body {
    refused cap_array [with -w 1.14 -l 1.14]
} -result {potarc: cap_array: arguments -w, -l give a unit of 1.2996 um2, below the 1.30 um2 of MIM.f}
foreach {n w l} {1 1.14 1.145 2 1.145 1.14} {
    test cap_array-1.5.$n "$w x $l um, 1.3053 um2, is accepted" -body {
        set p [accepted cap_array [with -w $w -l $l]]
        list [dict get $p w] [dict get $p l]
    } -result [list $w $l]
}
test cap_array-1.6 {75 x 75 um, 5625 um2, is accepted} -body {
    dict get [accepted cap_array [with -w 75 -l 75]] w
} -result 75
foreach {n w l} {1 75.005 75 2 75 75.005} {
    test cap_array-1.7.$n "$w x $l um is refused" -body {
        refused cap_array [with -w $w -l $l]
    } -result {potarc: cap_array: arguments -w, -l give a unit of 5625.38 um2, above the 5625 um2 of MIM.g; use more units instead}
}

# 2. counts

foreach flag {rows columns groups} {
    test cap_array-2.1.$flag "-$flag 1 is accepted" -body {
        dict get [accepted cap_array [with -$flag 1]] $flag
    } -result 1
    foreach value {0 -1} {
        test cap_array-2.2.$flag.$value "-$flag $value is refused" -body {
            refused cap_array [with -$flag $value]
        } -result "potarc: cap_array: argument -$flag: $value must be 1 or more"
    }
    test cap_array-2.3.$flag "-$flag 1.5 is refused" -body {
        refused cap_array [with -$flag 1.5]
    } -result "potarc: cap_array: argument -$flag: '1.5' is not a whole number"
}
test cap_array-2.4 {256 units are accepted} -body {
    set p [accepted cap_array [with -w 1.14 -l 1.145 -rows 16 -columns 16]]
    expr {[dict get $p rows] * [dict get $p columns]}
} -result 256
foreach {n rows columns} {1 257 1 2 1 257} {
    test cap_array-2.5.$n "-rows $rows -columns $columns, 257 units, is refused" -body {
        refused cap_array [with -rows $rows -columns $columns]
    } -result {potarc: cap_array: arguments -rows, -columns give 257 units, more than the 256 a cap array may hold}
}
test cap_array-2.6 {a huge -rows is refused by the unit count} -body {
    refused cap_array [with -rows 99999999999999999999]
} -match glob -result {potarc: cap_array: arguments -rows, -columns give * units, more than the 256 a cap array may hold}

# 3. groups

test cap_array-3.1 {one group is TOP} -body {
    set p [accepted cap_array [with -columns 3 -rows 2]]
    list [dict get $p names] [dict get $p order]
} -result {TOP {{TOP TOP TOP} {TOP TOP TOP}}}
test cap_array-3.2 {two groups of two columns are A B B A in every row} -body {
    set p [accepted cap_array [with -rows 4 -columns 4 -groups 2]]
    list [dict get $p names] [lsort -unique [dict get $p order]] \
        [potarc::centroid::check [dict get $p order] {A B}]
} -result {{A B} {{A B B A}} {}}
test cap_array-3.3 {two groups of four columns are common centroid} -body {
    set p [accepted cap_array [with -rows 2 -columns 8 -groups 2]]
    potarc::centroid::check [dict get $p order] {A B}
} -result {}
test cap_array-3.4 {5 columns among 2 groups are refused} -body {
    refused cap_array [with -columns 5 -groups 2]
} -result {potarc: cap_array: argument -groups: 5 columns cannot be shared evenly among 2 groups}
test cap_array-3.5 {more groups than columns are refused} -body {
    refused cap_array [with -groups 2]
} -result {potarc: cap_array: argument -groups: 1 column cannot be shared evenly among 2 groups}
# A B puts each centroid half a column off the centre
foreach {n columns share} {1 2 {1 column} 2 6 {3 columns}} {
    test cap_array-3.6.$n "-columns $columns -groups 2 is refused" -body {
        refused cap_array [with -columns $columns -groups 2]
    } -result "potarc: cap_array: argument -groups: 2 groups of $share each cannot be placed in common centroid by columns"
}
test cap_array-3.7 {2 groups are accepted} -body {
    set p [accepted cap_array [with -columns 4 -groups 2]]
    list [lindex [dict get $p names] end] [potarc::centroid::check [dict get $p order] [dict get $p names]]
} -result {B {}}
test cap_array-3.8 {3 groups are refused} -body {
    refused cap_array [with -columns 6 -groups 3]
} -result {potarc: cap_array: argument -groups: 3 is above the 2 groups a cap array may have, because more would cross each other's wiring; draw separate arrays}

# 4. missing, garbled and unknown arguments

foreach flag {-name -w -l} {
    test cap_array-4.1$flag "a missing $flag is refused" -body {
        refused cap_array [without $flag]
    } -result "potarc: cap_array: argument $flag is missing"
}
foreach flag {-w -l} {
    foreach value {abc 1.0.0 {} NaN Inf 0x5} {
        test cap_array-4.2$flag.[list $value] "$flag '$value' is refused" -body {
            refused cap_array [with $flag $value]
        } -result "potarc: cap_array: argument $flag: '$value' is not a number"
    }
}
test cap_array-4.3 {a hexadecimal or padded count is refused} -body {
    list [refused cap_array [with -columns 0x2]] [refused cap_array [with -groups " 1"]]
} -result {{potarc: cap_array: argument -columns: '0x2' is not a whole number} {potarc: cap_array: argument -groups: ' 1' is not a whole number}}
test cap_array-4.4 {an unknown flag is refused} -body {
    refused cap_array [with -units 2]
} -result {potarc: cap_array: unknown argument '-units'}
test cap_array-4.5 {a flag given twice is refused} -body {
    refused cap_array [concat $legal -w 6.0]
} -result {potarc: cap_array: argument -w is given twice}
test cap_array-4.6 {an odd argument count is refused} -body {
    refused cap_array [linsert $legal end -rows]
} -match glob -result {potarc: cap_array: arguments must come in -name value pairs*}

# 5. outer size: 75 um units with 1.64 um gaps and 2.11 um of bottom
# plate at each side span 998.9 um in 11 columns and 1075.54 um in 12

foreach flag {columns rows} {
    test cap_array-5.1.$flag "-$flag 11 of 75 um units is accepted" -body {
        dict get [accepted cap_array [with -w 75 -l 75 -$flag 11]] $flag
    } -result 11
}
test cap_array-5.2 {-columns 12 of 75 um units is refused} -body {
    refused cap_array [with -w 75 -l 75 -columns 12]
} -result {potarc: cap_array: arguments -w, -columns give an array 1075.54 um wide, more than the 1000 um a cell may span}
test cap_array-5.3 {-rows 12 of 75 um units is refused} -body {
    refused cap_array [with -w 75 -l 75 -rows 12]
} -result {potarc: cap_array: arguments -l, -rows, -groups give an array 1075.54 um tall, more than the 1000 um a cell may span}
# unequal sides in both orders: the long side sets the bound it names
test cap_array-5.4 {75 x 50 um in 12 columns is too wide, 50 x 75 um in 12 columns is not} -body {
    list [refused cap_array [with -w 75 -l 50 -columns 12]] \
        [dict get [accepted cap_array [with -w 50 -l 75 -columns 12]] columns]
} -match glob -result {{potarc: cap_array: arguments -w, -columns give an array * um wide*} 12}
test cap_array-5.5 {50 x 75 um in 12 rows is too tall, 75 x 50 um in 12 rows is not} -body {
    list [refused cap_array [with -w 50 -l 75 -rows 12]] \
        [dict get [accepted cap_array [with -w 75 -l 50 -rows 12]] rows]
} -match glob -result {{potarc: cap_array: arguments -l, -rows, -groups give an array * um tall*} 12}
# the buses of two groups reach 5.75 um past the MIMs at each side, not
# 2.11 um, so 11 rows no longer fit
test cap_array-5.6 {two groups of 75 um units in 11 rows are refused} -body {
    refused cap_array [with -w 75 -l 75 -rows 11 -columns 4 -groups 2]
} -result {potarc: cap_array: arguments -l, -rows, -groups give an array 1006.18 um tall, more than the 1000 um a cell may span}

# 6. unit frame: the gaps follow each side, whichever is the smaller

test cap_array-6.1 {a 1.14 um side gets a 2.40 um gap, a 5 um side 1.64 um, in either order} -body {
    set a [potarc::cap::frame 1.14 5.0 1]
    set b [potarc::cap::frame 5.0 1.14 1]
    list [dict get $a gap_x] [dict get $a gap_y] [dict get $b gap_x] [dict get $b gap_y]
} -result {2.400 1.640 1.640 2.400}
test cap_array-6.2 {TopMetal2 straps widen a column gap to a 4 um pitch} -body {
    set one [potarc::cap::frame 2.0 2.0 1]
    set two [potarc::cap::frame 2.0 2.0 2]
    list [dict get $one pitch_x] [dict get $two pitch_x] [dict get $two pitch_y]
} -result {3.640 4.000 3.640}

# 7. the drawn nets
#
# Shapes join when they overlap or share an edge on a common plane:
# metal5 and via5; metal6, mimcc, via5 and via6; metal7 and via6; a
# mimcap and its mimcc (the top plate). The bottom plate is the metal5
# under a MIM. Units are placed on a grid, bottom row first.

proc touching {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set ox [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
    set oy [expr {min($ay2, $by2) - max($ay1, $by1)}]
    expr {$ox >= -1e-9 && $oy >= -1e-9 && max($ox, $oy) > 1e-9}
}

proc cap_nets {shapes} {
    set planes {metal5 {m5} via5 {m5 m6} metal6 {m6} mimcc {m6 cap} via6 {m6 m7}
                metal7 {m7} mimcap {cap}}
    set kept [lsearch -all -inline -regexp -index 0 $shapes {^(metal[567]|via[56]|mimcc|mimcap)$}]
    set net {}
    for {set i 0} {$i < [llength $kept]} {incr i} {lappend net $i}
    for {set i 0} {$i < [llength $kept]} {incr i} {
        set a [lindex $kept $i]
        for {set j [expr {$i + 1}]} {$j < [llength $kept]} {incr j} {
            set b [lindex $kept $j]
            set common 0
            foreach plane [dict get $planes [lindex $a 0]] {
                if {$plane in [dict get $planes [lindex $b 0]]} {set common 1}
            }
            if {!$common || ![touching [lrange $a 1 4] [lrange $b 1 4]]} continue
            set x [lindex $net $i]
            set y [lindex $net $j]
            if {$x != $y} {set net [lmap n $net {expr {$n == $y ? $x : $n}}]}
        }
    }
    lmap shape $kept n $net {list $shape $n}
}

proc net_on {nets layer box} {
    foreach item $nets {
        lassign $item shape n
        if {[lindex $shape 0] eq $layer && [touching [lrange $shape 1 4] $box]} {return $n}
    }
    return ""
}

# The top plate of every unit as a port name, row by row, and the nets
# that are wrong: a port on no net, two ports on one, a bottom plate off BOT
proc drawn_plates {p} {
    set draw [potarc::cap_array_shapes $p]
    set nets [trace_cache $draw]
    set name {}
    set problems {}
    foreach label [dict get $draw labels] {
        lassign $label port layer
        set n [net_on $nets $layer [lrange $label 2 5]]
        if {$n eq ""} {lappend problems "$port is on no net"; continue}
        if {[dict exists $name $n]} {lappend problems "$port and [dict get $name $n] share a net"}
        dict set name $n $port
    }
    set rows {}
    foreach item $nets {
        lassign $item shape n
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "mimcap"} continue
        set bottom [net_on $nets metal5 [list $x1 $y1 $x2 $y2]]
        if {![dict exists $name $bottom] || [dict get $name $bottom] ne "BOT"} {
            lappend problems "the bottom plate at $x1 $y1 is not BOT"
        }
        dict lappend rows $y1 [list $x1 [expr {[dict exists $name $n] ? [dict get $name $n] : "?"}]]
    }
    set plates {}
    foreach y [lsort -real [dict keys $rows]] {
        lappend plates [lmap unit [lsort -real -index 0 [dict get $rows $y]] {lindex $unit 1}]
    }
    list $plates $problems
}

# nets of a shape list, kept while one test looks at it several times
proc trace_cache {draw} {
    if {![info exists ::traced] || [lindex $::traced 0] ne $draw} {
        set ::traced [list $draw [cap_nets [dict get $draw shapes]]]
    }
    lindex $::traced 1
}

# the active plates inside the dummy ring, which must be BOT all round
proc inner {plates} {
    set ring [concat [lindex $plates 0] [lindex $plates end] \
                  [lmap row $plates {lindex $row 0}] [lmap row $plates {lindex $row end}]]
    list [lsort -unique $ring] [lmap row [lrange $plates 1 end-1] {lrange $row 1 end-1}]
}

test cap_array-7.1 {the 1 pF pair: dummies on BOT, groups drawn in their order} -body {
    set p [accepted cap_array [with -w 6.4 -l 6.4 -rows 4 -columns 4 -groups 2]]
    lassign [drawn_plates $p] plates problems
    lassign [inner $plates] ring active
    list $problems $ring [expr {$active eq [dict get $p order]}] [potarc::centroid::check $active {A B}]
} -result {{} BOT 1 {}}
test cap_array-7.2 {two groups of small units, two rows} -body {
    set p [accepted cap_array [with -w 1.14 -l 1.145 -rows 2 -columns 8 -groups 2]]
    lassign [drawn_plates $p] plates problems
    lassign [inner $plates] ring active
    list $problems $ring [expr {$active eq [dict get $p order]}] [potarc::centroid::check $active {A B}]
} -result {{} BOT 1 {}}
test cap_array-7.3 {one group in three columns is one TOP net} -body {
    set p [accepted cap_array [with -rows 2 -columns 3]]
    lassign [drawn_plates $p] plates problems
    list $problems [inner $plates]
} -result {{} {BOT {{TOP TOP TOP} {TOP TOP TOP}}}}
test cap_array-7.4 {every MIM is w x l, enclosed by 0.6 um of metal5} -body {
    set p [accepted cap_array [with -w 1.14 -l 2.5 -rows 3 -columns 2]]
    set draw [potarc::cap_array_shapes $p]
    set sizes {}
    foreach shape [lsearch -all -inline -index 0 [dict get $draw shapes] mimcap] {
        lassign $shape layer x1 y1 x2 y2
        lappend sizes [format "%.3f x %.3f" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
    }
    lassign [potarc::geo::bbox $draw mimcap] mx1 my1 mx2 my2
    lassign [potarc::geo::bbox $draw metal5] sx1 sy1 sx2 sy2
    list [lsort -unique $sizes] [llength $sizes] \
        [expr {min($mx1 - $sx1, $my1 - $sy1, $sx2 - $mx2, $sy2 - $my2) >= 0.6 - 1e-9}]
} -result {{{1.140 x 2.500}} 20 1}
# a wrong order must show up in the drawing and fail the check
test cap_array-7.5 {the drawer follows an order it is given, and the check sees a bad one} -body {
    set p [accepted cap_array [with -rows 2 -columns 4 -groups 2]]
    dict set p order {{A A B B} {A A B B}}
    lassign [inner [lindex [drawn_plates $p] 0]] ring active
    list $active [expr {[potarc::centroid::check $active {A B}] ne ""}]
} -result {{{A A B B} {A A B B}} 1}

# 8. drawing

test cap_array-8.1 {outside Magic a legal array is not drawn} -body {
    refused_draw cap_array -name c -w 5.0 -l 5.0 -dir [file join [temporaryDirectory] cap_not_drawn]
} -match glob -result {potarc: c: Magic is not loaded, so the cell cannot be drawn*}

cleanupTests
