# Common-centroid current mirror: input units A (diode), output units B

proc potarc::check::mirror_cc {arglist} {
    set p [potarc::args::parse mirror_cc {
        {name word ""} {type kind ""} {w real ""} {l real ""}
        {fingers count 1} {rows count 1} {ratio ratio ""} {stack count 1}
        {units count 0} {dir path build}
    } $arglist]
    potarc::args::device_size mirror_cc [dict get $p type] [dict get $p w] [dict get $p l]
    lassign [dict get $p ratio] a b

    # the smallest share of units that places in common centroid with
    # both devices in every row, else the smallest that places at all
    set given [dict exists $arglist -units]
    set tries [expr {$given ? [list [dict get $p units]] : {1 2 3 4 5 6 7 8}}]
    set perUnit [expr {($a + $b) * [dict get $p fingers] * [dict get $p stack]}]
    lassign [potarc::centroid::share mirror_cc $tries [list $a $b] [dict get $p rows] \
                 $perUnit {-ratio -units -fingers -stack}] m order
    if {$order eq ""} {
        set how [expr {$given ? "with -units $m" : "with up to 8 units a share"}]
        set rows [dict get $p rows]
        error "potarc: mirror_cc: argument -ratio: $a:$b cannot be placed in common centroid in $rows [expr {$rows == 1 ? "row" : "rows"}] $how"
    }
    dict set p units $m
    dict set p order $order
    potarc::args::span mirror_cc [potarc::mirror_cc_shapes $p] {-w -l -ratio -fingers -stack -rows -units}
    return $p
}

# Finger sequence of one unit from a source column: returns the columns
# after the first source contact
proc potarc::mirror_unit {net gate l fingers stack} {
    set seq {}
    for {set f 1} {$f <= $fingers} {incr f} {
        for {set s 0} {$s < $stack} {incr s} {lappend seq [list g $gate $l]}
        lappend seq [list c [expr {$f % 2 ? $net : "S"}]]
    }
    return $seq
}

# One row of units with a dummy at each end, in strips from x = 0:
# shared sources when the fingers are even, else a strip a unit. The
# gate of a unit is its name after G, unless gate names one for all.
# Returns the contact and gate columns and the end of the last strip.
proc potarc::unit_row {drawVar type w l fingers stack row {gate ""}} {
    upvar 1 $drawVar r

    # a dummy is one gate, so that it is shorted whatever the stack
    set dummy [list [list g DUMMY $l]]
    set islands {}
    if {$fingers % 2 == 0} {
        set seq [concat {{c S}} $dummy {{c S}}]
        foreach unit $row {
            set g [expr {$gate eq "" ? "G$unit" : $gate}]
            lappend seq {*}[potarc::mirror_unit D$unit $g $l $fingers $stack]
        }
        lappend seq {*}$dummy {c S}
        lappend islands $seq
    } else {
        lappend islands [concat {{c S}} $dummy {{c S}}]
        foreach unit $row {
            set g [expr {$gate eq "" ? "G$unit" : $gate}]
            lappend islands [concat {{c S}} [potarc::mirror_unit D$unit $g $l $fingers $stack]]
        }
        lappend islands [concat {{c S}} $dummy {{c S}}]
    }

    set x 0.0
    set columns {}
    set gates {}
    foreach seq $islands {
        set info [potarc::geo::strip r $type $x 0.0 $w $seq]
        lappend columns {*}[dict get $info contacts]
        lappend gates {*}[dict get $info gates]
        set x [expr {[dict get $info xend] + $potarc::rule::act_space + 0.20}]
    }
    return [list $columns $gates [expr {$x - $potarc::rule::act_space - 0.20}]]
}

proc potarc::mirror_cc_shapes {p} {
    dict with p {}
    set d [potarc::geo::new]
    set rail [expr {$type eq "nmos" ? "VSS" : "VDD"}]

    set ext $potarc::rule::poly_ext
    set barlo [expr {$w + 2 * $ext}]
    set barhi [expr {$barlo + 0.30}]
    set gbus [expr {$barhi + 0.40}]
    set obus [expr {$gbus + 0.60}]
    set railhi [expr {-$ext - 0.15}]
    set raillo [expr {$railhi - 0.30}]
    set pitch [expr {$obus + 0.15 + 0.60 - $raillo}]

    set rowIndex 0
    set xmax 0
    foreach row $order {
        set r [potarc::geo::new]
        lassign [potarc::unit_row r $type $w $l $fingers $stack $row G] columns gates xend

        # sources down to the rail, drains up to their bus
        set xl -1.40
        set xr [expr {$xend + 0.50}]
        potarc::geo::rect r metal1 $xl $raillo $xr $railhi
        foreach column $columns {
            lassign $column net x1 x2
            set xc [expr {($x1 + $x2) / 2.0}]
            if {$net eq "S"} {
                potarc::geo::rect r metal1 $x1 $railhi $x2 0.10
            } else {
                set bus [expr {$net eq "DA" ? $gbus : $obus}]
                potarc::geo::rect r metal1 $x1 [expr {$w - 0.10}] $x2 $bus
                potarc::geo::via1 r $xc $bus
            }
        }

        # dummy gates to the rail, real gates to the bar
        set railc [expr {($raillo + $railhi) / 2.0}]
        set barc [expr {($barlo + $barhi) / 2.0}]
        foreach gate $gates {
            lassign $gate net x1 x2
            set xc [expr {($x1 + $x2) / 2.0}]
            if {$net eq "DUMMY"} {
                potarc::geo::rect r poly $x1 $railc $x2 0.0
                potarc::geo::polycont r $xc $railc
            } else {
                potarc::geo::rect r poly $x1 $w $x2 $barhi
            }
        }
        set real [lsearch -all -inline -index 0 $gates G]
        set gx1 [lindex $real 0 1]
        set gx2 [lindex $real end 2]
        set pcx -0.60
        potarc::geo::rect r poly [expr {$pcx - 0.15}] $barlo $gx2 $barhi
        potarc::geo::polycont r $pcx $barc
        potarc::geo::via1 r $pcx $barc
        potarc::geo::rect r metal2 [expr {$pcx - 0.15}] $barc [expr {$pcx + 0.15}] $gbus

        # buses run right to the column straps
        set xg [expr {$xend + 0.80}]
        set xo [expr {$xend + 1.60}]
        potarc::geo::rect r metal2 [expr {$pcx - 0.15}] [expr {$gbus - 0.15}] [expr {$xg + 0.15}] [expr {$gbus + 0.15}]
        potarc::geo::rect r metal2 0.0 [expr {$obus - 0.15}] [expr {$xo + 0.15}] [expr {$obus + 0.15}]
        if {[llength $order] > 1} {
            potarc::geo::via2 r $xg $gbus
            potarc::geo::via2 r $xo $obus
        }
        if {$type eq "pmos"} {
            set e $potarc::rule::nwell_pdiff
            potarc::geo::rect r nwell [expr {-$e}] [expr {-$e}] [expr {$xend + $e}] [expr {$w + $e}]
        }
        if {$rowIndex == 0} {
            potarc::geo::label r $rail metal1 $xl $raillo [expr {$xl + 0.30}] $railhi
            potarc::geo::label r IN metal2 [expr {$xg - 0.15}] [expr {$gbus - 0.15}] [expr {$xg + 0.15}] [expr {$gbus + 0.15}]
            potarc::geo::label r OUT metal2 [expr {$xo - 0.15}] [expr {$obus - 0.15}] [expr {$xo + 0.15}] [expr {$obus + 0.15}]
        }
        potarc::geo::merge d [potarc::geo::place $r 0.0 [expr {$rowIndex * $pitch}]]
        set xmax [expr {max($xmax, $xo)}]
        incr rowIndex
    }

    # straps joining the rows
    if {$rowIndex > 1} {
        set top [expr {($rowIndex - 1) * $pitch}]
        potarc::geo::rect d metal1 -1.40 $raillo -1.10 [expr {$top + $railhi}]
        foreach {x yc} [list [expr {$xmax - 0.80}] $gbus $xmax $obus] {
            potarc::geo::rect d metal3 [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$top + $yc + 0.15}]
        }
    }
    return $d
}

proc potarc::mirror_cc {args} {
    set p [potarc::check::mirror_cc $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::mirror_cc_shapes $p]
    return $p
}
