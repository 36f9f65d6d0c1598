# Interdigitated differential pair: devices A and B on a common source S

proc potarc::check::pair_id {arglist} {
    set p [potarc::args::parse pair_id {
        {name word ""} {type kind ""} {w real ""} {l real ""}
        {fingers count 1} {rows count 1} {units count 0} {dir path build}
    } $arglist]
    potarc::args::device_size pair_id [dict get $p type] [dict get $p w] [dict get $p l]
    set rows [dict get $p rows]

    # the smallest share that places in common centroid with both devices
    # in every row, else the smallest that places at all
    set given [dict exists $arglist -units]
    set tries [expr {$given ? [list [dict get $p units]] : {1 2 3 4 5 6 7 8}}]
    lassign [potarc::centroid::share pair_id $tries {1 1} $rows [expr {2 * [dict get $p fingers]}] \
                 {-units -fingers}] m order
    set where "in $rows [expr {$rows == 1 ? "row" : "rows"}]"
    if {$order eq "" && $given} {
        error "potarc: pair_id: argument -units: $m [expr {$m == 1 ? "unit" : "units"}] a device cannot be placed in common centroid $where"
    }
    if {$order eq ""} {
        error "potarc: pair_id: argument -rows: the pair cannot be placed in common centroid $where with up to 8 units a device"
    }

    set reason [potarc::centroid::check $order {A B}]
    if {$reason ne ""} {
        error "potarc: pair_id: argument -rows: the order built $where is not common centroid: $reason"
    }
    dict set p units $m
    dict set p order $order
    potarc::args::span pair_id [potarc::pair_id_shapes $p] {-w -l -fingers -rows -units}
    return $p
}

proc potarc::pair_id_shapes {p} {
    dict with p {}
    set d [potarc::geo::new]

    # levels of a row, from the lower edge of its strip at y = 0
    set ya [expr {$w + 0.51}]
    set yb -0.51
    set yda [expr {$w + 1.05}]
    set ydb [expr {$w + 1.65}]
    set ys -1.05
    set reach [expr {$ydb + 0.15}]
    set below [expr {0.15 - $ys}]
    set pcx -0.60
    set xda -1.30
    set xsleft -2.00

    set spans {}
    set rowIndex 0
    set dy 0.0
    set ylo Inf
    set yhi -Inf
    foreach row $order {
        set r [potarc::geo::new]

        # Odd rows are mirrored about their strip and swap the sides of A
        # and B. Neighbouring rows then face each other DA against DB or S
        # against S, and an even number of rows loads both halves alike.
        set flip [expr {$rowIndex % 2}]
        if {$rowIndex > 0} {
            set dy [expr {$dy + ($flip ? 2 * $reach : 2 * $below) + 0.40}]
        }
        if {$flip} {
            set level [dict create GA $yb GB $ya DA $ydb DB $yda S $ys]
        } else {
            set level [dict create GA $ya GB $yb DA $yda DB $ydb S $ys]
        }

        lassign [potarc::unit_row r $type $w $l $fingers 1 $row] columns gates xend
        set xgb [expr {$xend + 0.60}]
        set xdb [expr {$xend + 1.30}]
        set xs [expr {$xend + 2.00}]

        # sources down to the S bus, drains up to theirs
        foreach column $columns {
            lassign $column net x1 x2
            set xc [expr {($x1 + $x2) / 2.0}]
            switch -- $net {
                S {
                    potarc::geo::rect r metal1 $x1 $ys $x2 0.10
                    potarc::geo::via1 r $xc $ys
                }
                DA - DB {
                    set bus [dict get $level $net]
                    potarc::geo::rect r metal1 $x1 [expr {$w - 0.10}] $x2 $bus
                    potarc::geo::via1 r $xc $bus
                }
            }
        }

        # gates to their bars, GA leaving at the left and GB at the right
        set lastA [expr {$pcx + 0.15}]
        set firstB [expr {$xgb - 0.15}]
        foreach gate $gates {
            lassign $gate net x1 x2
            if {$net eq "DUMMY"} continue
            set yc [dict get $level $net]
            if {$yc > 0} {
                potarc::geo::rect r poly $x1 $w $x2 [expr {$yc + 0.15}]
            } else {
                potarc::geo::rect r poly $x1 [expr {$yc - 0.15}] $x2 0.0
            }
            if {$net eq "GA"} {set lastA [expr {max($lastA, $x2)}]}
            if {$net eq "GB"} {set firstB [expr {min($firstB, $x1)}]}
        }
        set yga [dict get $level GA]
        set ygb [dict get $level GB]
        potarc::geo::rect r poly [expr {$pcx - 0.15}] [expr {$yga - 0.15}] $lastA [expr {$yga + 0.15}]
        potarc::geo::rect r poly $firstB [expr {$ygb - 0.15}] [expr {$xgb + 0.15}] [expr {$ygb + 0.15}]

        # gate pads are widened to the Metal2 minimum area (M2.d)
        foreach {xc yc} [list $pcx $yga $xgb $ygb] {
            potarc::geo::polycont r $xc $yc
            potarc::geo::via1 r $xc $yc
            potarc::geo::rect r metal2 [expr {$xc - 0.25}] [expr {$yc - 0.15}] [expr {$xc + 0.25}] [expr {$yc + 0.15}]
        }

        # The GA bar passes the left dummy and the GB bar the right one, so
        # each dummy takes its contact on the other side and is strapped
        # across both of its S columns.
        set dummies [lsearch -all -inline -index 0 $gates DUMMY]
        foreach gate [list [lindex $dummies 0] [lindex $dummies end]] yc [list $ygb $yga] {
            lassign $gate net x1 x2
            set xc [expr {($x1 + $x2) / 2.0}]
            set sx1 ""
            set sx2 ""
            foreach column $columns {
                lassign $column net cx1 cx2
                if {$cx2 < $x1} {set sx1 $cx1}
                if {$cx1 > $x2 && $sx2 eq ""} {set sx2 $cx2}
            }
            if {$yc > 0} {
                potarc::geo::rect r poly $x1 $w $x2 $yc
                foreach cx [list $sx1 [expr {$sx2 - $potarc::rule::cont}]] {
                    potarc::geo::rect r metal1 $cx [expr {$w - 0.10}] [expr {$cx + $potarc::rule::cont}] [expr {$yc + 0.13}]
                }
            } else {
                potarc::geo::rect r poly $x1 $yc $x2 0.0
            }
            potarc::geo::polycont r $xc $yc
            potarc::geo::rect r metal1 $sx1 [expr {$yc - 0.13}] $sx2 [expr {$yc + 0.13}]
        }

        # A is strapped at the left and B at the right, and S at both ends,
        # so that each half's bus crosses the same straps.
        set straps [list DA $xda DB $xdb GA $pcx GB $xgb S $xs S $xsleft]
        set buses [list S [list [expr {$xsleft - 0.15}] [expr {$xs + 0.15}]] \
                       DA [list [expr {$xda - 0.15}] $xend] DB [list 0.0 [expr {$xdb + 0.15}]]]
        dict for {net span} $buses {
            set yc [dict get $level $net]
            lassign $span x1 x2
            potarc::geo::rect r metal2 $x1 [expr {$yc - 0.15}] $x2 [expr {$yc + 0.15}]
        }
        foreach {net xc} $straps {
            set yc [dict get $level $net]
            dict lappend spans $net [expr {$flip ? $dy - $yc : $dy + $yc}]
            if {[llength $order] > 1} {potarc::geo::via2 r $xc $yc}
            if {$rowIndex == 0 && $xc != $xsleft} {
                potarc::geo::label r $net metal2 [expr {$xc - 0.15}] [expr {$yc - 0.15}] [expr {$xc + 0.15}] [expr {$yc + 0.15}]
            }
        }
        potarc::geo::merge d [potarc::geo::place $r 0.0 $dy $flip]
        set ylo [expr {min($ylo, $flip ? $dy - $w : $dy)}]
        set yhi [expr {max($yhi, $flip ? $dy : $dy + $w)}]
        incr rowIndex
    }

    # straps joining the rows
    if {$rowIndex > 1} {
        foreach {net xc} $straps {
            set heights [dict get $spans $net]
            set y1 [expr {[tcl::mathfunc::min {*}$heights] - 0.15}]
            set y2 [expr {[tcl::mathfunc::max {*}$heights] + 0.15}]
            potarc::geo::rect d metal3 [expr {$xc - 0.15}] $y1 [expr {$xc + 0.15}] $y2
        }
    }

    # one n-well over every row, so that no gap between rows is left
    if {$type eq "pmos"} {
        set e $potarc::rule::nwell_pdiff
        set ey [expr {$e + [potarc::geo::overhang $w]}]
        potarc::geo::rect d nwell [expr {-$e}] [expr {$ylo - $ey}] [expr {$xend + $e}] [expr {$yhi + $ey}]
    }
    return $d
}

proc potarc::pair_id {args} {
    set p [potarc::check::pair_id $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::pair_id_shapes $p]
    return $p
}
