# potarc::mirror_cc and its check proc potarc::check::mirror_cc

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name m -type nmos -w 1.0 -l 1.0 -ratio 1:1}

# 1. width and length against the kit's limits

test mirror_cc-1.1 {nmos -w 0.15 is accepted} -body {
    dict get [accepted mirror_cc [with -w 0.15]] w
} -result 0.15
test mirror_cc-1.2 {nmos -w 0.145 is refused} -body {
    refused mirror_cc [with -w 0.145]
} -match glob -result {potarc: mirror_cc: argument -w: 0.145 um is below *sg13_hv_nmos}
test mirror_cc-1.3 {pmos -w 0.15 is accepted} -body {
    dict get [accepted mirror_cc [with -type pmos -w 0.15]] w
} -result 0.15
test mirror_cc-1.4 {pmos -w 0.145 is refused} -body {
    refused mirror_cc [with -type pmos -w 0.145]
} -match glob -result {potarc: mirror_cc: argument -w: 0.145 um is below *sg13_hv_pmos}
test mirror_cc-1.5 {nmos -l 0.45 is accepted} -body {
    dict get [accepted mirror_cc [with -l 0.45]] l
} -result 0.45
test mirror_cc-1.6 {nmos -l 0.445 is refused} -body {
    refused mirror_cc [with -l 0.445]
} -match glob -result {potarc: mirror_cc: argument -l: 0.445 um is below *sg13_hv_nmos}
test mirror_cc-1.7 {pmos -l 0.40 is accepted} -body {
    dict get [accepted mirror_cc [with -type pmos -l 0.40]] l
} -result 0.40
test mirror_cc-1.8 {pmos -l 0.395 is refused} -body {
    refused mirror_cc [with -type pmos -l 0.395]
} -match glob -result {potarc: mirror_cc: argument -l: 0.395 um is below *sg13_hv_pmos}
test mirror_cc-1.9 {nmos -l 0.40, legal for pmos only, is refused} -body {
    refused mirror_cc [with -l 0.40]
} -match glob -result {potarc: mirror_cc: argument -l: 0.40 um is below *}
foreach type {nmos pmos} {
    test mirror_cc-1.10.$type "$type -l 10.0 is accepted" -body {
        dict get [accepted mirror_cc [with -type $type -l 10.0]] l
    } -result 10.0
    test mirror_cc-1.11.$type "$type -l 10.005 is refused" -body {
        refused mirror_cc [with -type $type -l 10.005]
    } -match glob -result {potarc: mirror_cc: argument -l: 10.005 um is above *}
}
test mirror_cc-1.12 {-w off the 5 nm grid is refused} -body {
    refused mirror_cc [with -w 0.152]
} -match glob -result {potarc: mirror_cc: argument -w: 0.152 um is off the 5 nm grid}
test mirror_cc-1.13 {-l off the 5 nm grid is refused} -body {
    refused mirror_cc [with -l 1.002]
} -match glob -result {potarc: mirror_cc: argument -l: 1.002 um is off the 5 nm grid}

# 2. counts

foreach flag {fingers rows stack} {
    test mirror_cc-2.1.$flag "-$flag 1 is accepted" -body {
        dict get [accepted mirror_cc [with -$flag 1]] $flag
    } -result 1
    foreach value {0 -1} {
        test mirror_cc-2.2.$flag.$value "-$flag $value is refused" -body {
            refused mirror_cc [with -$flag $value]
        } -match glob -result "potarc: mirror_cc: argument -$flag: $value must be 1 or more"
    }
    test mirror_cc-2.3.$flag "-$flag 1.5 is refused" -body {
        refused mirror_cc [with -$flag 1.5]
    } -match glob -result "potarc: mirror_cc: argument -$flag: '1.5' is not a whole number"
}
test mirror_cc-2.4 {-units 0 is refused} -body {
    refused mirror_cc [with -units 0]
} -match glob -result {potarc: mirror_cc: argument -units: 0 must be 1 or more}

# 3. missing, non-numeric and unknown arguments

foreach flag {-name -type -w -l -ratio} {
    test mirror_cc-3.1$flag "a missing $flag is refused" -body {
        refused mirror_cc [without $flag]
    } -result "potarc: mirror_cc: argument $flag is missing"
}
foreach flag {-w -l} {
    foreach value {abc 1.0.0 {}} {
        test mirror_cc-3.2$flag.[list $value] "$flag '$value' is refused" -body {
            refused mirror_cc [with $flag $value]
        } -result "potarc: mirror_cc: argument $flag: '$value' is not a number"
    }
}
test mirror_cc-3.3 {an odd argument count is refused} -body {
    refused mirror_cc [linsert $legal end -rows]
} -match glob -result {potarc: mirror_cc: arguments must come in -name value pairs*}
test mirror_cc-3.4 {an unknown flag is refused} -body {
    refused mirror_cc [with -width 1.0]
} -result {potarc: mirror_cc: unknown argument '-width'}
test mirror_cc-3.5 {-w NaN is refused naming -w} -body {
    refused mirror_cc [with -w NaN]
} -match glob -result {potarc: mirror_cc: argument -w: *}
test mirror_cc-3.6 {-w Inf is refused naming -w} -body {
    refused mirror_cc [with -w Inf]
} -match glob -result {potarc: mirror_cc: argument -w: *}
test mirror_cc-3.7 {a hexadecimal or padded count is refused} -body {
    list [refused mirror_cc [with -fingers 0x2]] [refused mirror_cc [with -rows " 1"]]
} -result {{potarc: mirror_cc: argument -fingers: '0x2' is not a whole number} {potarc: mirror_cc: argument -rows: ' 1' is not a whole number}}
test mirror_cc-3.8 {a flag given twice is refused} -body {
    refused mirror_cc [concat $legal -w 0.5]
} -result {potarc: mirror_cc: argument -w is given twice}

# 4. device type

test mirror_cc-4.1 {-type nfet is refused} -body {
    refused mirror_cc [with -type nfet]
} -match glob -result {potarc: mirror_cc: argument -type: unknown device type 'nfet'*}

# 5. ratio

foreach value {0:4 1: a:b} {
    test mirror_cc-5.1.$value "-ratio $value is refused" -body {
        refused mirror_cc [with -ratio $value]
    } -match glob -result "potarc: mirror_cc: argument -ratio: '$value' is not a ratio*"
}
test mirror_cc-5.2 {-ratio 1:4 in 2 rows takes 2 units a share} -body {
    set p [accepted mirror_cc [with -ratio 1:4 -rows 2]]
    set units [concat {*}[dict get $p order]]
    list [dict get $p units] [llength [lsearch -all $units A]] [llength [lsearch -all $units B]] \
        [llength [dict get $p order]] [potarc::centroid::check [dict get $p order] {A B}]
} -result {2 2 8 2 {}}
test mirror_cc-5.3 {-ratio 1:4 -rows 2 -units 1 is refused} -body {
    refused mirror_cc [with -ratio 1:4 -rows 2 -units 1]
} -match glob -result {potarc: mirror_cc: argument -ratio: 1:4 cannot be placed in common centroid*}
test mirror_cc-5.4 {-ratio 1:1 -rows 1 -units 1 is refused} -body {
    refused mirror_cc [with -ratio 1:1 -rows 1 -units 1]
} -match glob -result {potarc: mirror_cc: argument -ratio: 1:1 cannot be placed in common centroid*}
# {A} {B} {B} {A} is common centroid
test mirror_cc-5.5 {-ratio 1:1 -rows 4 -units 2 is accepted} -body {
    dict get [accepted mirror_cc [with -ratio 1:1 -rows 4 -units 2]] units
} -result 2

# 6. the drawn unit order
#
# A drain contact column belongs to an A unit when its metal reaches the
# IN label (the drain stubs rise to the IN bus) and to a B unit when it
# reaches OUT; source columns reach the rail. Nets are traced through
# metal1-3 and via1-2 of the shape list. Contacts sharing a y are one
# row, bottom row first (row r of the order is drawn at y = r * pitch),
# and a row's drains, left to right, fall into units of equal size.

# overlap of two boxes in x and in y, negative when apart
proc overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax2, $bx2) - max($ax1, $bx1)}] [expr {min($ay2, $by2) - max($ay1, $by1)}]
}

# {shape net} for every metal and via shape: same-layer shapes join when
# they overlap or share an edge, a via joins the metals it overlaps
proc trace_nets {shapes} {
    set joins {metal1 {metal1 via1} metal2 {metal2 via1 via2} metal3 {metal3 via2}
               via1 {metal1 metal2} via2 {metal2 metal3}}
    set metal [lsearch -all -inline -regexp -index 0 $shapes {^(metal[123]|via[12])$}]
    set net {}
    for {set i 0} {$i < [llength $metal]} {incr i} {lappend net $i}
    for {set i 0} {$i < [llength $metal]} {incr i} {
        lassign [lindex $metal $i] li
        for {set j [expr {$i + 1}]} {$j < [llength $metal]} {incr j} {
            lassign [lindex $metal $j] lj
            if {$lj ni [dict get $joins $li]} continue
            lassign [overlap [lrange [lindex $metal $i] 1 4] [lrange [lindex $metal $j] 1 4]] ox oy
            set touch [expr {$li eq $lj ? $ox >= -1e-9 && $oy >= -1e-9 && max($ox, $oy) > 1e-9
                                        : $ox > 1e-9 && $oy > 1e-9}]
            if {!$touch} continue
            set a [lindex $net $i]
            set b [lindex $net $j]
            if {$a != $b} {set net [lmap n $net {expr {$n == $b ? $a : $n}}]}
        }
    }
    lmap shape $metal n $net {list $shape $n}
}

# net of the first shape on layer that overlaps box, or ""
proc net_at {nets layer box} {
    foreach item $nets {
        lassign $item shape n
        if {[lindex $shape 0] ne $layer} continue
        lassign [overlap [lrange $shape 1 4] $box] ox oy
        if {$ox > 1e-9 && $oy > 1e-9} {return $n}
    }
    return ""
}

# the unit order drawn by potarc::mirror_cc_shapes for the parameters p
proc drawn_order {p} {
    set draw [potarc::mirror_cc_shapes $p]
    set nets [trace_nets [dict get $draw shapes]]
    set rail [expr {[dict get $p type] eq "nmos" ? "VSS" : "VDD"}]
    foreach label [dict get $draw labels] {
        lassign $label name layer
        dict set at $name [net_at $nets $layer [lrange $label 2 5]]
    }
    set unit [dict create [dict get $at IN] A [dict get $at OUT] B [dict get $at $rail] S]
    if {[dict size $unit] != 3} {error "IN, OUT and $rail are not three nets: $at"}
    set rows {}
    foreach shape [lsearch -all -inline -regexp -index 0 [dict get $draw shapes] {^hv[np]dc$}] {
        lassign $shape layer x1 y1 x2 y2
        set n [net_at $nets metal1 [list $x1 $y1 $x2 $y2]]
        if {![dict exists $unit $n]} {error "contact $shape is on none of IN, OUT, $rail"}
        if {[dict get $unit $n] ne "S"} {dict lappend rows $y1 [list $x1 [dict get $unit $n]]}
    }
    lassign [dict get $p ratio] a b
    set drains [llength [concat {*}[dict values $rows]]]
    set size [expr {$drains / (($a + $b) * [dict get $p units])}]
    set order {}
    foreach y [lsort -real [dict keys $rows]] {
        set row {}
        set columns [lmap c [lsort -real -index 0 [dict get $rows $y]] {lindex $c 1}]
        for {set i 0} {$i < [llength $columns]} {incr i $size} {
            set units [lsort -unique [lrange $columns $i [expr {$i + $size - 1}]]]
            if {[llength $units] != 1} {error "row at y $y: a unit of $size drains holds $units"}
            lappend row $units
        }
        lappend order $row
    }
    return $order
}

test mirror_cc-6.1 {a 1:4 two-row nmos mirror is drawn in its common-centroid order} -body {
    set p [accepted mirror_cc [with -w 1.0 -l 2.0 -fingers 2 -rows 2 -ratio 1:4]]
    set drawn [drawn_order $p]
    list [expr {$drawn eq [dict get $p order]}] [potarc::centroid::check $drawn {A B}] $drawn
} -result {1 {} {{B B A B B} {B B A B B}}}
test mirror_cc-6.2 {a 1:2 three-row pmos mirror, odd fingers, stacked, follows its order} -body {
    set p [accepted mirror_cc [with -type pmos -w 0.5 -l 0.5 -fingers 3 -stack 2 -rows 3 -ratio 1:2]]
    set drawn [drawn_order $p]
    list [expr {$drawn eq [dict get $p order]}] [potarc::centroid::check $drawn {A B}]
} -result {1 {}}
test mirror_cc-6.3 {the drawer follows an order it is given, and the check sees a bad one} -body {
    set p [accepted mirror_cc [with -fingers 2 -rows 2 -ratio 1:4]]
    dict set p order {{A B B B B} {B B A B B}}
    set drawn [drawn_order $p]
    list $drawn [expr {[potarc::centroid::check $drawn {A B}] ne ""}]
} -result {{{A B B B B} {B B A B B}} 1}

# 7. upper bounds

foreach type {nmos pmos} {
    test mirror_cc-7.1.$type "$type -w 10.0 is accepted" -body {
        dict get [accepted mirror_cc [with -type $type -w 10.0]] w
    } -result 10.0
    test mirror_cc-7.2.$type "$type -w 10.005 is refused" -body {
        refused mirror_cc [with -type $type -w 10.005]
    } -result {potarc: mirror_cc: argument -w: 10.005 um is above the 10.0 um a finger may have; use more fingers instead}
}
foreach {n value} {1 64:1 2 1:64} {
    test mirror_cc-7.3.$n "-ratio $value is accepted" -body {
        dict get [accepted mirror_cc [with -ratio $value -units 1]] ratio
    } -result [split $value :]
}
foreach {n value} {1 65:1 2 1:65 3 99999999999999999999:1} {
    test mirror_cc-7.4.$n "-ratio $value is refused" -body {
        refused mirror_cc [with -ratio $value]
    } -result "potarc: mirror_cc: argument -ratio: $value has a side above 64"
}
# 1:1 in one row places as A B B A, two units a share, so 4 * fingers * stack devices
test mirror_cc-7.5 {4096 devices in eight rows are accepted} -body {
    dict get [accepted mirror_cc [with -fingers 16 -stack 16 -rows 8 -units 8]] fingers
} -result 16
test mirror_cc-7.9 {180 fingers, 999.81 um wide, are accepted} -body {
    dict get [accepted mirror_cc [with -fingers 180]] fingers
} -result 180
test mirror_cc-7.10 {181 fingers, 1008.88 um wide, are refused} -body {
    refused mirror_cc [with -fingers 181]
} -result {potarc: mirror_cc: arguments -w, -l, -ratio, -fingers, -stack, -rows, -units give a cell 1008.88 um wide, more than the 1000 um a cell may span}
foreach {n args} {1 {-fingers 513 -stack 2} 2 {-fingers 2 -stack 513}} {
    test mirror_cc-7.6.$n "4104 devices ($args) are refused" -body {
        refused mirror_cc [with {*}$args]
    } -result {potarc: mirror_cc: arguments -ratio, -units, -fingers, -stack give 4104 devices, more than the 4096 a cell may hold}
}
test mirror_cc-7.8 {-units 2049 of 1:1, 4098 devices, is refused} -body {
    refused mirror_cc [with -units 2049]
} -result {potarc: mirror_cc: arguments -ratio, -units, -fingers, -stack give 4098 devices, more than the 4096 a cell may hold}
test mirror_cc-7.9 {a huge -units is refused before the order search} -body {
    refused mirror_cc [with -units 2000000]
} -result {potarc: mirror_cc: arguments -ratio, -units, -fingers, -stack give 4000000 devices, more than the 4096 a cell may hold}
test mirror_cc-7.7 {a huge -fingers is refused by the count, not drawn} -body {
    refused mirror_cc [with -fingers 99999999999999999999]
} -match glob -result {potarc: mirror_cc: arguments -ratio, -units, -fingers, -stack give * devices, more than the 4096 a cell may hold}

test mirror_cc-8.1 {1:2 in three rows takes three units a share, so that every row holds both} -body {
    set p [accepted mirror_cc [with -ratio 1:2 -rows 3]]
    list [dict get $p units] [dict get $p order] [potarc::centroid::mixed [dict get $p order]]
} -result {3 {{B A B} {B A B} {B A B}} 1}
test mirror_cc-8.2 {a share too large for the device bound falls back to the smallest that places} -body {
    set p [accepted mirror_cc [with -ratio 1:2 -rows 3 -fingers 500]]
    list [dict get $p units] [dict get $p order]
} -result {1 {B A B}}

cleanupTests
