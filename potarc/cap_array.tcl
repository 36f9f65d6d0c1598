# MIM capacitor array: cap_cmim units in a ring of dummy units, active
# columns shared among groups in common-centroid order

namespace eval potarc::cap {}

proc potarc::check::cap_array {arglist} {
    set p [potarc::args::parse cap_array {
        {name word ""} {w real ""} {l real ""} {rows count 1} {columns count 1}
        {groups count 1} {dir path build}
    } $arglist]
    dict with p {}

    # unit size
    foreach flag {w l} value [list $w $l] {
        if {$value < $potarc::rule::mim_w - 1e-9} {
            error "potarc: cap_array: argument -$flag: $value um is below the kit's minimum MIM width $potarc::rule::mim_w um (MIM.a)"
        }
        potarc::args::on_grid cap_array $flag $value
    }
    set area [expr {$w * $l}]
    set shown [format %.6g $area]
    if {$area < $potarc::rule::mim_area - 1e-9} {
        error "potarc: cap_array: arguments -w, -l give a unit of $shown um2, below the $potarc::rule::mim_area um2 of MIM.f"
    }
    if {$area > $potarc::rule::mim_area_max + 1e-9} {
        error "potarc: cap_array: arguments -w, -l give a unit of $shown um2, above the [format %g $potarc::rule::mim_area_max] um2 of MIM.g; use more units instead"
    }

    # counts, before the order search
    set units [expr {$rows * $columns}]
    if {$units > $potarc::rule::cap_units_max} {
        error "potarc: cap_array: arguments -rows, -columns give $units units, more than the $potarc::rule::cap_units_max a cap array may hold"
    }
    if {$groups > $potarc::rule::cap_groups_max} {
        error "potarc: cap_array: argument -groups: $groups is above the $potarc::rule::cap_groups_max groups a cap array may have, because more would cross each other's wiring; draw separate arrays"
    }
    if {$columns % $groups} {
        error "potarc: cap_array: argument -groups: $columns [expr {$columns == 1 ? "column" : "columns"}] cannot be shared evenly among $groups groups"
    }

    # whole columns to each group, in common centroid
    set names [potarc::cap::names $groups]
    set share [expr {$columns / $groups}]
    set counts [dict create]
    foreach group $names {dict set counts $group $share}
    set line [lindex [potarc::centroid::order $counts 1] 0]
    if {$line eq ""} {
        error "potarc: cap_array: argument -groups: $groups groups of $share [expr {$share == 1 ? "column" : "columns"}] each cannot be placed in common centroid by columns"
    }
    set order [lrepeat $rows $line]
    set reason [potarc::centroid::check $order $names]
    if {$reason ne ""} {
        error "potarc: cap_array: argument -groups: the column order $line is not common centroid: $reason"
    }
    dict set p names $names
    dict set p order $order

    # outer size
    lassign [potarc::geo::bbox [potarc::cap_array_shapes $p]] x1 y1 x2 y2
    set side $potarc::rule::side_max
    if {$x2 - $x1 > $side + 1e-9} {
        error "potarc: cap_array: arguments -w, -columns give an array [format %.6g [expr {$x2 - $x1}]] um wide, more than the [format %g $side] um a cell may span"
    }
    if {$y2 - $y1 > $side + 1e-9} {
        error "potarc: cap_array: arguments -l, -rows, -groups give an array [format %.6g [expr {$y2 - $y1}]] um tall, more than the [format %g $side] um a cell may span"
    }
    return $p
}

# Port names of the top plates
proc potarc::cap::names {groups} {
    if {$groups == 1} {return TOP}
    set names {}
    for {set i 0} {$i < $groups} {incr i} {
        lappend names [format %c [expr {65 + $i}]]
    }
    return $names
}

proc potarc::cap::up {value} {
    return [potarc::snap [expr {ceil($value / 0.005 - 1e-6) * 0.005}]]
}

# How far TopMetal1 reaches past a MIM of this side, negative when it
# stays inside: the pad of an active unit and the cover of a dummy
proc potarc::cap::reach {side} {
    set pad [expr {($potarc::rule::via6 - $side) / 2.0}]
    set cover [expr {max(0.0, ($potarc::rule::tm1_w - $side) / 2.0)}]
    return [list [up $pad] [up $cover]]
}

# Gaps between MIMs and the unit pitch, each way
proc potarc::cap::frame {w l columns} {
    set space $potarc::rule::tm1_space
    set frame [dict create]
    foreach axis {x y} side [list $w $l] {
        lassign [reach $side] pad cover
        # MIMs, TopMetal1 between pads and dummies, TopMetal1 past a MIM (MIM.e)
        set gap [expr {max($potarc::rule::mim_space,
                           $space + 2 * $pad, $space + $pad + $cover, $space + 2 * $cover,
                           $potarc::rule::tm1_mim + max($pad, $cover))}]
        # TopMetal2 straps over neighbouring columns
        if {$axis eq "x" && $columns > 1} {
            set gap [expr {max($gap, $potarc::rule::tm2_w + $potarc::rule::tm2_space - $side)}]
        }
        dict set frame gap_$axis [up $gap]
        dict set frame pitch_$axis [potarc::snap [expr {$side + [up $gap]}]]
    }
    return $frame
}

# A dummy's tie to the bottom plate: a TopMetal1 stub from the MIM's
# outer edge to a via5 on the sheet. edge is that edge, sign points
# outward and centre is the middle of the side. Returns the via5.
proc potarc::cap::tie {drawVar axis edge sign centre} {
    upvar 1 $drawVar draw
    set hs [expr {$potarc::rule::tm1_w / 2.0}]
    set hv [expr {$potarc::rule::via5 / 2.0}]
    set near [expr {$edge + $sign * $potarc::rule::mimcc_via5}]
    set far [expr {$near + $sign * $potarc::rule::via5}]
    set end [expr {$far + $sign * $potarc::rule::via5_tm1}]
    set via {}
    foreach {layer u1 v1 u2 v2} [list \
            metal6 $edge [expr {$centre - $hs}] $end [expr {$centre + $hs}] \
            via5 $near [expr {$centre - $hv}] $far [expr {$centre + $hv}]] {
        set box [expr {$axis eq "x" ? [list $u1 $v1 $u2 $v2] : [list $v1 $u1 $v2 $u2]}]
        potarc::geo::rect draw $layer {*}$box
        set via $box
    }
    lassign $via x1 y1 x2 y2
    return [lmap v [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]] {potarc::snap $v}]
}

proc potarc::cap_array_shapes {p} {
    dict with p {}
    set frame [potarc::cap::frame $w $l $columns]
    dict with frame {}
    set d [potarc::geo::new]

    set x1 [expr {($columns + 1) * $pitch_x + $w}]
    set y1 [expr {($rows + 1) * $pitch_y + $l}]
    set reach [expr {$potarc::rule::mimcc_via5 + $potarc::rule::via5 + $potarc::rule::via5_tm1}]
    set hp [expr {$potarc::rule::via6 / 2.0}]
    set ht [expr {$potarc::rule::tm2_w / 2.0}]

    # bottom plate sheet, out to the dummies' via5s
    potarc::geo::rect d metal5 -$reach -$reach [expr {$x1 + $reach}] [expr {$y1 + $reach}]

    # units, the outer ones dummies tied outward to the sheet. An active
    # unit has one TopMetal1 pad at its centre, just big enough for the
    # TopVia2 above, because Magic counts every TopMetal1 edge over the
    # MIM as fringe to the bottom plate.
    set cover_x [lindex [potarc::cap::reach $w] 1]
    set cover_y [lindex [potarc::cap::reach $l] 1]
    set centres {}
    set bottom ""
    for {set j 0} {$j < $rows + 2} {incr j} {
        set uy [expr {$j * $pitch_y}]
        set yc [potarc::snap [expr {$uy + $l / 2.0}]]
        for {set i 0} {$i < $columns + 2} {incr i} {
            set ux [expr {$i * $pitch_x}]
            set xc [potarc::snap [expr {$ux + $w / 2.0}]]
            set ux2 [expr {$ux + $w}]
            set uy2 [expr {$uy + $l}]
            potarc::geo::rect d mimcap $ux $uy $ux2 $uy2
            # a dummy is contacted all over, because Magic takes TopMetal1
            # near an uncontacted part of a MIM for unrelated metal (MIM.e)
            set dummy [expr {$i == 0 || $j == 0 || $i == $columns + 1 || $j == $rows + 1}]
            if {$dummy} {
                potarc::geo::rect d metal6 [expr {$ux - $cover_x}] [expr {$uy - $cover_y}] \
                    [expr {$ux2 + $cover_x}] [expr {$uy2 + $cover_y}]
                potarc::geo::rect d mimcc $ux $uy $ux2 $uy2
            }
            if {$i == 0} {
                set via [potarc::cap::tie d x $ux -1 $yc]
                if {$j == 0} {set bottom $via}
            } elseif {$i == $columns + 1} {
                potarc::cap::tie d x $ux2 1 $yc
            } elseif {$j == 0} {
                potarc::cap::tie d y $uy -1 $xc
            } elseif {$j == $rows + 1} {
                potarc::cap::tie d y $uy2 1 $xc
            } else {
                set px1 [expr {$xc - $hp}]
                set py1 [expr {$yc - $hp}]
                set px2 [expr {$xc + $hp}]
                set py2 [expr {$yc + $hp}]
                if {$px1 < $ux || $py1 < $uy || $px2 > $ux2 || $py2 > $uy2} {
                    potarc::geo::rect d metal6 $px1 $py1 $px2 $py2
                }
                potarc::geo::rect d mimcc [expr {max($px1, $ux)}] [expr {max($py1, $uy)}] \
                    [expr {min($px2, $ux2)}] [expr {min($py2, $uy2)}]
                dict set centres [expr {$i - 1}] [expr {$j - 1}] [list $xc $yc]
            }
        }
    }

    # TopVia2 on every active unit, TopMetal2 straps along the columns
    set line [lindex $order 0]
    set straps {}
    for {set i 0} {$i < $columns} {incr i} {
        for {set j 0} {$j < $rows} {incr j} {
            potarc::geo::square d via6 {*}[dict get $centres $i $j] $hp
        }
        lassign [dict get $centres $i 0] xc ylow
        set yhigh [lindex [dict get $centres $i [expr {$rows - 1}]] 1]
        dict lappend straps [lindex $line $i] [list $xc $ylow $yhigh]
    }

    # one group: a bar over the lowest active row, with the port on it
    if {[llength $names] == 1} {
        foreach strap [dict get $straps TOP] {
            lassign $strap xc ylow yhigh
            potarc::geo::rect d metal7 [expr {$xc - $ht}] [expr {$ylow - $ht}] [expr {$xc + $ht}] [expr {$yhigh + $ht}]
        }
        lassign [dict get $centres 0 0] xa ya
        set xb [lindex [dict get $centres [expr {$columns - 1}] 0] 0]
        potarc::geo::rect d metal7 [expr {$xa - $ht}] [expr {$ya - $ht}] [expr {$xb + $ht}] [expr {$ya + $ht}]
        potarc::geo::label d TOP metal7 [expr {$xa - $ht}] [expr {$ya - $ht}] [expr {$xa + $ht}] [expr {$ya + $ht}]
    }

    # two groups: straps run out to a TopMetal1 bus for each group, A at
    # the top and B at the bottom. Both buses span all columns, so that
    # the groups see nearly the same wiring.
    if {[llength $names] > 1} {
        set xfirst [lindex [dict get $centres 0 0] 0]
        set xlast [lindex [dict get $centres [expr {$columns - 1}] 0] 0]
        set step [expr {$potarc::rule::tm2_w + $potarc::rule::tm1_space}]
        set first [expr {$reach + $potarc::rule::tm1_space + $ht}]
        foreach group $names {
            set index [lsearch $names $group]
            set top [expr {$index % 2 == 0}]
            set level [expr {$index / 2}]
            set yb [expr {$top ? $y1 + $first + $level * $step : -$first - $level * $step}]
            set bx1 [expr {$xfirst - $ht}]
            potarc::geo::rect d metal6 $bx1 [expr {$yb - $ht}] [expr {$xlast + $ht}] [expr {$yb + $ht}]
            potarc::geo::label d $group metal6 $bx1 [expr {$yb - $ht}] [expr {$bx1 + 2 * $ht}] [expr {$yb + $ht}]
            foreach strap [dict get $straps $group] {
                lassign $strap xc ylow yhigh
                potarc::geo::square d via6 $xc $yb $hp
                set ya [expr {$top ? $ylow : $yb}]
                set yz [expr {$top ? $yb : $yhigh}]
                potarc::geo::rect d metal7 [expr {$xc - $ht}] [expr {$ya - $ht}] [expr {$xc + $ht}] [expr {$yz + $ht}]
            }
        }
    }

    # bottom plate port on the lower left dummy's via5
    potarc::geo::label d BOT metal6 {*}$bottom
    return $d
}

proc potarc::cap_array {args} {
    set p [potarc::check::cap_array $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::cap_array_shapes $p]
    return $p
}
