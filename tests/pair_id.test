# potarc::pair_id and its check proc potarc::check::pair_id

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name p -type nmos -w 1.0 -l 1.0}

# 1. width and length against the kit's limits

foreach type {nmos pmos} {
    test pair_id-1.1.$type "$type -w 0.15 is accepted" -body {
        dict get [accepted pair_id [with -type $type -w 0.15]] w
    } -result 0.15
    test pair_id-1.2.$type "$type -w 0.145 is refused" -body {
        refused pair_id [with -type $type -w 0.145]
    } -result "potarc: pair_id: argument -w: 0.145 um is below the kit's minimum width 0.15 um for sg13_hv_$type"
    test pair_id-1.3.$type "$type -w 10.0 is accepted" -body {
        dict get [accepted pair_id [with -type $type -w 10.0]] w
    } -result 10.0
    test pair_id-1.4.$type "$type -w 10.005 is refused" -body {
        refused pair_id [with -type $type -w 10.005]
    } -result {potarc: pair_id: argument -w: 10.005 um is above the 10.0 um a finger may have; use more fingers instead}
    test pair_id-1.5.$type "$type -l 10.0 is accepted" -body {
        dict get [accepted pair_id [with -type $type -l 10.0]] l
    } -result 10.0
    test pair_id-1.6.$type "$type -l 10.005 is refused" -body {
        refused pair_id [with -type $type -l 10.005]
    } -match glob -result {potarc: pair_id: argument -l: 10.005 um is above the 10.0 um *}
}
test pair_id-1.7 {nmos -l 0.45 is accepted} -body {
    dict get [accepted pair_id [with -l 0.45]] l
} -result 0.45
test pair_id-1.8 {nmos -l 0.445 is refused} -body {
    refused pair_id [with -l 0.445]
} -result {potarc: pair_id: argument -l: 0.445 um is below the kit's minimum length 0.45 um for sg13_hv_nmos}
test pair_id-1.9 {pmos -l 0.40 is accepted} -body {
    dict get [accepted pair_id [with -type pmos -l 0.40]] l
} -result 0.40
test pair_id-1.10 {pmos -l 0.395 is refused} -body {
    refused pair_id [with -type pmos -l 0.395]
} -result {potarc: pair_id: argument -l: 0.395 um is below the kit's minimum length 0.40 um for sg13_hv_pmos}
test pair_id-1.11 {nmos -l 0.40, legal for pmos only, is refused} -body {
    refused pair_id [with -l 0.40]
} -match glob -result {potarc: pair_id: argument -l: 0.40 um is below *sg13_hv_nmos}
foreach {flag value} {-w 0.152 -l 1.002} {
    test pair_id-1.12$flag "$flag off the 5 nm grid is refused" -body {
        refused pair_id [with $flag $value]
    } -result "potarc: pair_id: argument $flag: $value um is off the 5 nm grid"
}

# 2. counts

foreach flag {fingers rows} {
    test pair_id-2.1.$flag "-$flag 1 is accepted" -body {
        dict get [accepted pair_id [with -$flag 1]] $flag
    } -result 1
}
foreach flag {fingers rows units} {
    foreach value {0 -1} {
        test pair_id-2.2.$flag.$value "-$flag $value is refused" -body {
            refused pair_id [with -$flag $value]
        } -result "potarc: pair_id: argument -$flag: $value must be 1 or more"
    }
    foreach n {1 2 3 4 5} value {1.5 0x2 { 2} two {}} {
        test pair_id-2.3.$flag.$n "-$flag '$value' is refused" -body {
            refused pair_id [with -$flag $value]
        } -result "potarc: pair_id: argument -$flag: '$value' is not a whole number"
    }
}
test pair_id-2.4 {a huge -rows is refused with the value given} -body {
    refused pair_id [with -rows 99999999999999999999]
} -result {potarc: pair_id: argument -rows: the pair cannot be placed in common centroid in 99999999999999999999 rows with up to 8 units a device}

# 3. missing, non-numeric and unknown arguments

foreach flag {-name -type -w -l} {
    test pair_id-3.1$flag "a missing $flag is refused" -body {
        refused pair_id [without $flag]
    } -result "potarc: pair_id: argument $flag is missing"
}
foreach flag {-w -l} {
    foreach n {1 2 3 4 5 6 7} value {abc 1.0.0 {} NaN Inf 0x1 {1 .0}} {
        test pair_id-3.2$flag.$n "$flag '$value' is refused" -body {
            refused pair_id [with $flag $value]
        } -result "potarc: pair_id: argument $flag: '$value' is not a number"
    }
}
test pair_id-3.3 {an odd argument count is refused} -body {
    refused pair_id [linsert $legal end -rows]
} -match glob -result {potarc: pair_id: arguments must come in -name value pairs*}
test pair_id-3.4 {a mirror flag is unknown to the pair} -body {
    refused pair_id [with -ratio 1:1]
} -result {potarc: pair_id: unknown argument '-ratio'}
test pair_id-3.5 {a flag given twice is refused} -body {
    refused pair_id [concat $legal -l 0.5]
} -result {potarc: pair_id: argument -l is given twice}
test pair_id-3.6 {-type nfet is refused} -body {
    refused pair_id [with -type nfet]
} -result {potarc: pair_id: argument -type: unknown device type 'nfet', expected nmos or pmos}
test pair_id-3.7 {a cell name with a blank is refused} -body {
    refused pair_id [with -name {pair 1}]
} -result {potarc: pair_id: argument -name: 'pair 1' is not a cell name}

# 4. the order

proc units_of {order} {
    set all [concat {*}$order]
    list [llength [lsearch -all $all A]] [llength [lsearch -all $all B]]
}

# the smallest share with both devices in every row: 1 never places, 2
# does in one and two rows, and 3, 4, 6 and 8 rows need a unit a row each
foreach {rows units} {1 2 2 2 3 6 4 4 6 6 8 8} {
    test pair_id-4.1.$rows "$rows rows take $units units a device" -body {
        set p [accepted pair_id [with -rows $rows]]
        set order [dict get $p order]
        list [dict get $p units] [llength $order] [units_of $order] \
            [potarc::centroid::check $order {A B}]
    } -result [list $units $rows [list $units $units] {}]
}
test pair_id-4.2 {one row is drawn A B B A} -body {
    dict get [accepted pair_id $legal] order
} -result {{A B B A}}
foreach rows {5 7 9} {
    test pair_id-4.3.$rows "$rows rows cannot be placed" -body {
        refused pair_id [with -rows $rows]
    } -result "potarc: pair_id: argument -rows: the pair cannot be placed in common centroid in $rows rows with up to 8 units a device"
}
foreach {n units rows} {1 1 1 2 3 1 3 1 2 4 4 3} {
    test pair_id-4.4.$n "-units $units -rows $rows cannot be placed" -body {
        refused pair_id [with -units $units -rows $rows]
    } -result "potarc: pair_id: argument -units: $units [expr {$units == 1 ? "unit" : "units"}] a device cannot be placed in common centroid in $rows [expr {$rows == 1 ? "row" : "rows"}]"
}
foreach rows {1 2 3 4 6 8} {
    test pair_id-4.7.$rows "every one of $rows rows holds both devices" -body {
        potarc::centroid::mixed [dict get [accepted pair_id [with -rows $rows]] order]
    } -result 1
}
test pair_id-4.8 {the middle of three rows holds A and B two each, as the others do} -body {
    set order [dict get [accepted pair_id [with -rows 3]] order]
    lmap row $order {units_of [list $row]}
} -result {{2 2} {2 2} {2 2}}
test pair_id-4.9 {a given share that cannot mix the rows is kept} -body {
    dict get [accepted pair_id [with -units 2 -rows 4]] order
} -result {B A A B}
test pair_id-4.5 {a given share is kept when it places} -body {
    set p [accepted pair_id [with -units 4 -rows 2]]
    list [dict get $p units] [units_of [dict get $p order]] [potarc::centroid::check [dict get $p order] {A B}]
} -result {4 {4 4} {}}
test pair_id-4.6 {every order the check proc returns has the rows and units asked for} -body {
    set bad {}
    set built 0
    foreach units {1 2 3 4 5 6 7 8 10 12} {
        foreach rows {1 2 3 4 5 6 8 10 12} {
            if {[catch {accepted pair_id [with -units $units -rows $rows]} p]} continue
            incr built
            set order [dict get $p order]
            if {[potarc::centroid::check $order {A B}] ne "" || [llength $order] != $rows
                    || [units_of $order] ne [list $units $units]} {
                lappend bad "$units units in $rows rows: $order"
            }
        }
    }
    list [expr {$built > 20}] $bad
} -result {1 {}}

# 5. the check on pair orders

proc check {order} {potarc::centroid::check $order {A B}}

test pair_id-5.1 {A B B A is common centroid} -body {
    check {{A B B A}}
} -result {}
test pair_id-5.2 {A A B B is not} -body {
    check {{A A B B}}
} -result {device A centroid is off the centre by (-1, 0) units}
test pair_id-5.3 {B B A A is not, the other way} -body {
    check {{B B A A}}
} -result {device A centroid is off the centre by (1, 0) units}
test pair_id-5.4 {a correct two-row order passes with its rows in either order} -body {
    list [check {{A B} {B A}}] [check {{B A} {A B}}]
} -result {{} {}}
test pair_id-5.5 {a wrong two-row order fails with its rows in either order} -body {
    list [check {{A A} {B B}}] [check {{B B} {A A}}]
} -result {{device A centroid is off the centre by (0, -0.5) units} {device A centroid is off the centre by (0, 0.5) units}}
test pair_id-5.6 {an unknown unit fails} -body {
    check {{A B C A}}
} -result {unknown unit 'C' in row 1}
test pair_id-5.7 {rows of unequal length fail, in either order} -body {
    list [check {{A B B A} {B A}}] [check {{B A} {A B B A}}]
} -result {{row 2 has 2 units, not 4} {row 2 has 4 units, not 2}}
test pair_id-5.8 {a row of one device only fails} -body {
    check {{A A A A}}
} -result {device B has no unit}

# 6. upper bounds of the device count

# one row places 2 units a device, so 4 devices a finger
test pair_id-6.1 {256 fingers in eight rows, 4096 devices, are accepted} -body {
    dict get [accepted pair_id [with -fingers 256 -rows 8 -units 8]] fingers
} -result 256
test pair_id-6.2 {1025 fingers, 4100 devices, are refused} -body {
    refused pair_id [with -fingers 1025]
} -result {potarc: pair_id: arguments -units, -fingers give 4100 devices, more than the 4096 a cell may hold}
test pair_id-6.3 {-units 8 -fingers 256 is accepted, -units 2049 is refused} -body {
    list [dict get [accepted pair_id [with -units 8 -fingers 256 -rows 8]] units] \
        [refused pair_id [with -units 2049]]
} -result {8 {potarc: pair_id: arguments -units, -fingers give 4098 devices, more than the 4096 a cell may hold}}
test pair_id-6.6 {179 fingers, 998.99 um wide, are accepted} -body {
    dict get [accepted pair_id [with -fingers 179]] fingers
} -result 179
test pair_id-6.7 {180 fingers, 1000.96 um wide, are refused} -body {
    refused pair_id [with -fingers 180]
} -result {potarc: pair_id: arguments -w, -l, -fingers, -rows, -units give a cell 1000.96 um wide, more than the 1000 um a cell may span}
test pair_id-6.4 {a huge -units is refused before the order search} -body {
    refused pair_id [with -units 2000000]
} -result {potarc: pair_id: arguments -units, -fingers give 4000000 devices, more than the 4096 a cell may hold}
# the count is taken at the first share tried, one unit a device
test pair_id-6.5 {a huge -fingers is refused by the count} -body {
    refused pair_id [with -fingers 99999999999999999999]
} -result {potarc: pair_id: arguments -units, -fingers give 199999999999999999998 devices, more than the 4096 a cell may hold}

# 7. the drawn cell
#
# Nets are traced through poly, poly contacts, metal1-3 and via1-2 of the
# shape list, never through diffusion. A gate is a poly shape that
# crosses a diffusion strip, and its source and drain are the contact
# columns next to it. Each device then reads as the label names of its
# gate and its two sides, and a row's real devices, left to right, fall
# into units of -fingers devices.

# the label name of the net under a shape, or ? for an unlabelled net
proc name_of {nets names shape} {
    set n [net_under $nets [lindex $shape 0] [lrange $shape 1 4]]
    if {![dict exists $names $n]} {return ?}
    dict get $names $n
}

# every device of a drawing as {row x gate side side}, in label names
proc drawn_devices {draw} {
    set shapes [dict get $draw shapes]
    set nets [conductor_nets $shapes]
    set names {}
    foreach label [dict get $draw labels] {
        lassign $label name layer
        set n [net_under $nets $layer [lrange $label 2 5]]
        if {$n eq ""} {error "label $name is on no shape"}
        if {[dict exists $names $n]} {error "labels [dict get $names $n] and $name are one net"}
        dict set names $n $name
    }

    # contacts and gates of each strip, keyed by the strip's bottom
    set rows {}
    foreach shape [lsearch -all -inline -regexp -index 0 $shapes {^hv[np]dc$}] {
        lassign $shape layer x1 y1 x2 y2
        set metal [list metal1 $x1 $y1 $x2 $y2]
        dict lappend rows $y1 [list $x1 c [name_of $nets $names $metal]]
    }
    set strips [lsearch -all -inline -regexp -index 0 $shapes {^hv[np]diff$}]
    set contactRows [lsort -real [dict keys $rows]]
    set items {}
    foreach poly [lsearch -all -inline -index 0 $shapes poly] {
        lassign $poly layer px1 py1 px2 py2
        foreach strip $strips {
            lassign $strip layer sx1 sy1 sx2 sy2
            if {$px1 > $sx1 && $px2 < $sx2 && $py1 < $sy1 && $py2 > $sy2} {
                # the row's contacts sit inside the strip's height
                foreach y $contactRows {
                    if {$y >= $sy1 - 0.1 && $y <= $sy2} {
                        dict lappend rows $y [list $px1 g [name_of $nets $names $poly]]
                    }
                }
            }
        }
    }

    set devices {}
    set r 0
    foreach y $contactRows {
        set line [lsort -real -index 0 [dict get $rows $y]]
        for {set i 0} {$i < [llength $line]} {incr i} {
            lassign [lindex $line $i] x what gate
            if {$what ne "g"} continue
            set left [lindex $line [expr {$i - 1}]]
            set right [lindex $line [expr {$i + 1}]]
            if {[lindex $left 1] ne "c" || [lindex $right 1] ne "c"} {
                error "gate at x $x, row $r, is not between two contacts"
            }
            lappend devices [list $r $x $gate [lindex $left 2] [lindex $right 2]]
        }
        incr r
    }
    return $devices
}

# the kind of a device: A, B, dummy, or what is wrong with it
proc device_kind {device} {
    lassign $device r x gate left right
    set sides [lsort [list $left $right]]
    if {$gate eq "GA" && $sides eq {DA S}} {return A}
    if {$gate eq "GB" && $sides eq {DB S}} {return B}
    if {$gate eq "S" && $sides eq {S S}} {return dummy}
    return "row $r x $x: gate $gate between $left and $right"
}

# the unit order drawn for the parameters p
proc drawn_pair_order {p} {
    set devices [drawn_devices [potarc::pair_id_shapes $p]]
    set fingers [dict get $p fingers]
    set order {}
    foreach device $devices {
        lassign $device r
        set kind [device_kind $device]
        if {$kind ni {A B dummy}} {error $kind}
        if {$kind ne "dummy"} {dict lappend kinds $r $kind}
    }
    foreach r [lsort -integer [dict keys $kinds]] {
        set row {}
        set line [dict get $kinds $r]
        for {set i 0} {$i < [llength $line]} {incr i $fingers} {
            set unit [lsort -unique [lrange $line $i [expr {$i + $fingers - 1}]]]
            if {[llength $unit] != 1} {error "row $r: a unit of $fingers devices holds $unit"}
            lappend row $unit
        }
        lappend order $row
    }
    return $order
}

# device kinds of a drawing, counted
proc kind_counts {p} {
    set counts {A 0 B 0 dummy 0}
    foreach device [drawn_devices [potarc::pair_id_shapes $p]] {
        dict incr counts [device_kind $device]
    }
    return $counts
}

set samples {
    min   {-type nmos -w 0.15 -l 0.45}
    comp  {-type pmos -w 2.0 -l 1.0 -fingers 2 -rows 2}
    rows3 {-type nmos -w 0.5 -l 0.5 -fingers 3 -rows 3}
    pmin  {-type pmos -w 0.15 -l 0.40 -fingers 2}
    p4    {-type pmos -w 0.15 -l 0.40 -fingers 2 -rows 4}
}
foreach {sample args} $samples {
    test pair_id-7.1.$sample "the $sample pair is drawn in its order" -body {
        set p [accepted pair_id [concat {-name p} $args]]
        set drawn [drawn_pair_order $p]
        list [expr {$drawn eq [dict get $p order]}] [check $drawn]
    } -result {1 {}}
}
foreach {sample counts} {min {A 2 B 2 dummy 2} comp {A 4 B 4 dummy 4}
                         rows3 {A 18 B 18 dummy 6} pmin {A 4 B 4 dummy 2}
                         p4 {A 8 B 8 dummy 8}} {
    test pair_id-7.2.$sample "every device of the $sample pair is an A, a B or a shorted dummy" -body {
        kind_counts [accepted pair_id [concat {-name p} [dict get $samples $sample]]]
    } -result $counts
}
test pair_id-7.3 {the drawer follows an order it is given, and the check sees a bad one} -body {
    set p [accepted pair_id $legal]
    dict set p order {{A A B B}}
    set drawn [drawn_pair_order $p]
    list $drawn [check $drawn]
} -result {{{A A B B}} {device A centroid is off the centre by (-1, 0) units}}
test pair_id-7.4 {a row with no A unit still has its GA contact and straps} -body {
    set p [accepted pair_id [with -fingers 3 -rows 4 -units 2]]
    list [lindex [dict get $p order] 0] [drawn_pair_order $p]
} -result {B {B A A B}}

# Gate-area centroid of each gate net in the drawn cell, in um
proc gate_centroids {draw} {
    set shapes [dict get $draw shapes]
    set nets [conductor_nets $shapes]
    set names {}
    foreach label [dict get $draw labels] {
        lassign $label name layer
        dict set names [net_under $nets $layer [lrange $label 2 5]] $name
    }
    set sums {}
    foreach poly [lsearch -all -inline -index 0 $shapes poly] {
        lassign $poly layer px1 py1 px2 py2
        foreach strip [lsearch -all -inline -regexp -index 0 $shapes {^hv[np]diff$}] {
            lassign $strip layer sx1 sy1 sx2 sy2
            if {!($px1 > $sx1 && $px2 < $sx2 && $py1 < $sy1 && $py2 > $sy2)} continue
            set gate [name_of $nets $names $poly]
            set area [expr {($px2 - $px1) * ($sy2 - $sy1)}]
            if {![dict exists $sums $gate]} {dict set sums $gate {0 0 0}}
            lassign [dict get $sums $gate] a ax ay
            dict set sums $gate [list [expr {$a + $area}] \
                [expr {$ax + $area * ($px1 + $px2) / 2.0}] [expr {$ay + $area * ($sy1 + $sy2) / 2.0}]]
        }
    }
    set result {}
    foreach gate {GA GB} {
        lassign [dict get $sums $gate] a ax ay
        dict set result $gate [list [expr {$ax / $a}] [expr {$ay / $a}]]
    }
    return $result
}

# The check works on unit positions; the drawn rows need not be evenly
# spaced, so the centroids are also compared where the gates lie
foreach {sample args} $samples {
    test pair_id-7.10.$sample "GA and GB of the $sample pair share their gate-area centroid" -body {
        set c [gate_centroids [potarc::pair_id_shapes [accepted pair_id [concat {-name p} $args]]]]
        lassign [dict get $c GA] ax ay
        lassign [dict get $c GB] bx by
        expr {abs($ax - $bx) < 0.005 && abs($ay - $by) < 0.005 ? "same" : "GA ($ax, $ay), GB ($bx, $by)"}
    } -result same
}

# For each row, the drain whose bus is nearer the strip, and the side of
# the strip, drains or source, that the GA and GB contacts sit on. A
# contact belongs to the nearest strip, and a drain column crosses its own.
proc row_sides {draw} {
    set shapes [dict get $draw shapes]
    set nets [conductor_nets $shapes]
    set names {}
    foreach label [dict get $draw labels] {
        lassign $label name layer
        dict set names [net_under $nets $layer [lrange $label 2 5]] $name
    }

    # strips are the diffusion that a gate crosses
    set bands {}
    set polys [lsearch -all -inline -index 0 $shapes poly]
    foreach strip [lsearch -all -inline -regexp -index 0 $shapes {^hv[np]diff$}] {
        lassign $strip layer sx1 sy1 sx2 sy2
        foreach poly $polys {
            lassign $poly layer px1 py1 px2 py2
            if {$px1 > $sx1 && $px2 < $sx2 && $py1 < $sy1 && $py2 > $sy2} {
                if {[list $sy1 $sy2] ni $bands} {lappend bands [list $sy1 $sy2]}
                break
            }
        }
    }
    set bands [lsort -real -index 0 $bands]

    # how far each drain reaches from its strip, and in which direction
    set reach {}
    set sides {}
    foreach item $nets {
        lassign $item shape n
        lassign $shape layer x1 y1 x2 y2
        if {![dict exists $names $n]} continue
        set name [dict get $names $n]
        if {$layer eq "metal1" && $name in {DA DB}} {
            for {set r 0} {$r < [llength $bands]} {incr r} {
                lassign [lindex $bands $r] b1 b2
                if {$y2 < $b1 || $y1 > $b2} continue
                set up [expr {$y2 - $b2}]
                set down [expr {$b1 - $y1}]
                set far [expr {max($up, $down)}]
                if {![dict exists $reach $r,$name] || [lindex [dict get $reach $r,$name] 0] < $far} {
                    dict set reach $r,$name [list $far [expr {$up > $down ? "up" : "down"}]]
                }
            }
        }
        if {$layer eq "pc" && $name in {GA GB}} {
            set yc [expr {($y1 + $y2) / 2.0}]
            set best 0
            set distance Inf
            for {set r 0} {$r < [llength $bands]} {incr r} {
                lassign [lindex $bands $r] b1 b2
                set gap [expr {$yc > $b2 ? $yc - $b2 : $b1 - $yc}]
                if {$gap < $distance} {set distance $gap; set best $r}
            }
            dict set sides $best,$name [expr {$yc > [lindex $bands $best 1] ? "up" : "down"}]
        }
    }

    set result {}
    for {set r 0} {$r < [llength $bands]} {incr r} {
        lassign [dict get $reach $r,DA] da drains
        lassign [dict get $reach $r,DB] db
        set row [list near [expr {$da < $db ? "DA" : "DB"}]]
        foreach gate {GA GB} {
            lappend row $gate [expr {[dict get $sides $r,$gate] eq $drains ? "drains" : "source"}]
        }
        lappend result $row
    }
    return $result
}
test pair_id-7.7 {rows swap the sides of A and B in turn} -body {
    set p [accepted pair_id [with -type pmos -w 2.0 -fingers 2 -rows 4 -units 4]]
    list [dict get $p order] [row_sides [potarc::pair_id_shapes $p]]
} -result {{{B A} {B A} {A B} {A B}} {{near DA GA drains GB source} {near DB GA source GB drains} {near DA GA drains GB source} {near DB GA source GB drains}}}
test pair_id-7.8 {a narrow pmos pair in two rows swaps them too} -body {
    row_sides [potarc::pair_id_shapes [accepted pair_id [with -type pmos -w 0.15 -l 0.40 -rows 2 -units 4]]]
} -result {{near DA GA drains GB source} {near DB GA source GB drains}}

# Neighbouring rows face each other with their drain buses or their
# S buses: list, bottom up, the net of every metal2 bus
proc bus_stack {draw} {
    set shapes [dict get $draw shapes]
    set nets [conductor_nets $shapes]
    set names {}
    foreach label [dict get $draw labels] {
        lassign $label name layer
        dict set names [net_under $nets $layer [lrange $label 2 5]] $name
    }
    set buses {}
    foreach item $nets {
        lassign $item shape n
        lassign $shape layer x1 y1 x2 y2
        if {$layer ne "metal2" || $x2 - $x1 < 2.0} continue
        lappend buses [list $y1 [dict get $names $n]]
    }
    lmap bus [lsort -real -index 0 $buses] {lindex $bus 1}
}
test pair_id-7.9 {rows face each other DA against DB and S against S} -body {
    bus_stack [potarc::pair_id_shapes [accepted pair_id [with -rows 4 -units 4]]]
} -result {S DA DB DA DB S S DA DB DA DB S}

# shortfall of the n-well over the PMOS strips against 0.62 um, in nm
proc well_short {draw} {
    set wells [lsearch -all -inline -index 0 [dict get $draw shapes] nwell]
    set e $potarc::rule::nwell_pdiff
    set worst Inf
    foreach strip [lsearch -all -inline -index 0 [dict get $draw shapes] hvpdiff] {
        lassign $strip layer x1 y1 x2 y2
        set best -Inf
        foreach well $wells {
            lassign $well layer wx1 wy1 wx2 wy2
            set margin [expr {min($x1 - $wx1, $y1 - $wy1, $wx2 - $x2, $wy2 - $y2)}]
            set best [expr {max($best, $margin)}]
        }
        set worst [expr {min($worst, $best)}]
    }
    expr {round(($worst - $e) * 1000)}
}
foreach {sample args} {comp {-type pmos -w 2.0 -l 1.0 -fingers 2 -rows 2}
                       narrow {-type pmos -w 0.15 -l 0.40 -rows 3 -fingers 3}} {
    test pair_id-7.5.$sample "the n-well of the $sample pair holds every strip by 0.62 um" -body {
        well_short [potarc::pair_id_shapes [accepted pair_id [concat {-name p} $args]]]
    } -result 0
}
test pair_id-7.6 {an NMOS pair has no n-well} -body {
    llength [lsearch -all -index 0 [dict get [potarc::pair_id_shapes [accepted pair_id $legal]] shapes] nwell]
} -result 0

# 8. drawing

test pair_id-8.1 {outside Magic the pair is refused naming Magic} -body {
    refused_draw pair_id {*}$legal -dir [file join [temporaryDirectory] pair_not_there]
} -match glob -result {potarc: p: Magic is not loaded, so the cell cannot be drawn; *}
test pair_id-8.2 {the ports of the core cell, in their port order} -body {
    lmap label [dict get [potarc::pair_id_shapes [accepted pair_id $legal]] labels] {
        lrange $label 0 1
    }
} -result {{DA metal2} {DB metal2} {GA metal2} {GB metal2} {S metal2}}

cleanupTests
