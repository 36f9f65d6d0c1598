# Matched poly resistor array: one row of equal segments with a dummy at
# each end, the segments of each group joined in series or in parallel

proc potarc::check::res_array {arglist} {
    set p [potarc::args::parse res_array {
        {name word ""} {type resistor rppd} {w real ""} {l real 0} {value ohms 0}
        {segments count ""} {groups count 1} {connect connect series} {dir path build}
    } $arglist]
    dict with p {}
    set say "potarc: res_array: argument"

    if {$w < $potarc::rule::res_wmin - 1e-9} {
        error "$say -w: $w um is below the kit's minimum width $potarc::rule::res_wmin um for $type"
    }
    if {$w > $potarc::rule::res_wmax + 1e-9} {
        error "$say -w: $w um is above the $potarc::rule::res_wmax um a segment may have; use more segments in parallel instead"
    }
    potarc::args::on_grid res_array w $w
    if {$segments > $potarc::rule::res_segments_max} {
        error "$say -segments: $segments is more than the $potarc::rule::res_segments_max segments a group may have"
    }
    if {$groups > $potarc::rule::res_groups_max} {
        error "$say -groups: $groups is more than the $potarc::rule::res_groups_max groups an array may have"
    }

    # length from the value, or the value from the length
    set hasL [dict exists $arglist -l]
    set hasValue [dict exists $arglist -value]
    if {$hasL == $hasValue} {error "potarc: res_array: give exactly one of -l and -value"}
    if {$hasValue} {
        set l [segment_length $type $w $segments $connect $value]
        if {$l < $potarc::rule::res_lmin - 1e-9 || $l > $potarc::rule::res_lmax + 1e-9} {
            set lo [potarc::res_value $type $w $potarc::rule::res_lmin $segments $connect]
            set hi [potarc::res_value $type $w $potarc::rule::res_lmax $segments $connect]
            set noun [expr {$segments == 1 ? "segment" : "segments"}]
            error [format "%s -value: %s ohm cannot be reached by %d %s %s %s um wide in %s, which span %.4g to %.4g ohm" \
                       $say [dict get $arglist -value] $segments $type $noun $w $connect $lo $hi]
        }
        dict set p l [potarc::snap $l]
    } else {
        if {$l < $potarc::rule::res_lmin - 1e-9} {
            error "$say -l: $l um is below the kit's minimum length $potarc::rule::res_lmin um for $type"
        }
        if {$l > $potarc::rule::res_lmax + 1e-9} {
            error "$say -l: $l um is above the $potarc::rule::res_lmax um a segment may have; use more segments in series instead"
        }
        potarc::args::on_grid res_array l $l
    }
    dict set p value [potarc::res_value $type $w [dict get $p l] $segments $connect]

    # groups interleaved in common centroid along the row
    set units {}
    foreach group [lrange {A B C D E F G H} 0 $groups-1] {dict set units $group $segments}
    set order [potarc::centroid::order $units 1]
    if {$order eq ""} {
        error "potarc: res_array: arguments -segments and -groups: $groups groups of $segments segments cannot be placed in common centroid in one row"
    }
    dict set p order [lindex $order 0]
    potarc::args::span res_array [potarc::res_array_shapes $p] {-w -l -value -segments -groups}
    return $p
}

# Length of each segment for a group value, from the kit's model
proc potarc::check::segment_length {type w segments connect value} {
    set m [dict get $potarc::rule::res_model $type]
    set each [expr {$connect eq "series" ? $value / $segments : $value * $segments}]
    set body [expr {$each - 2.0 * [dict get $m rend] / $w}]
    return [expr {$body * ($w + [dict get $m dw]) / [dict get $m rsh]}]
}

# Value of one group at tt and 27 C
proc potarc::res_value {type w l segments connect} {
    set m [dict get $potarc::rule::res_model $type]
    set each [expr {[dict get $m rsh] * $l / ($w + [dict get $m dw]) + 2.0 * [dict get $m rend] / $w}]
    return [expr {$connect eq "series" ? $each * $segments : $each / $segments}]
}

# One segment at x with its body from y = 0 to l: heads with a row of
# contacts, returned as {x1 x2 ybottom ytop} of the head pads
proc potarc::res_segment {drawVar layer x w l} {
    upvar 1 $drawVar d
    set cont $potarc::rule::cont
    set enc $potarc::rule::poly_cont
    set gap $potarc::rule::res_cont_gap
    set head [expr {$gap + $cont + $enc}]
    potarc::geo::rect d $layer $x 0.0 [expr {$x + $w}] $l
    potarc::geo::rect d poly $x [expr {-$head}] [expr {$x + $w}] 0.0
    potarc::geo::rect d poly $x $l [expr {$x + $w}] [expr {$l + $head}]

    # as many contacts as fit across the width, centred
    set pitch [expr {$cont + $potarc::rule::cont_space}]
    set count [expr {int(floor(($w - 2 * $enc + $potarc::rule::cont_space + 1e-9) / $pitch))}]
    set span [expr {$count * $pitch - $potarc::rule::cont_space}]
    set cx [expr {$x + ($w - $span) / 2.0}]
    set yb [expr {-$gap - $cont / 2.0}]
    set yt [expr {$l + $gap + $cont / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        set c1 [expr {$cx + $i * $pitch}]
        foreach yc [list $yb $yt] {
            potarc::geo::rect d pc $c1 [expr {$yc - $cont / 2.0}] [expr {$c1 + $cont}] [expr {$yc + $cont / 2.0}]
        }
    }
    set e $potarc::rule::m1_end
    set mx1 [expr {$cx - $e}]
    set mx2 [expr {$cx + $span + $e}]
    set h [expr {$cont / 2.0 + $e}]
    foreach yc [list $yb $yt] {
        potarc::geo::rect d metal1 $mx1 [expr {$yc - $h}] $mx2 [expr {$yc + $h}]
    }
    return [list $mx1 $mx2 $yb $yt]
}

# Tracks for wires that span x1..x2 on one side, lowest free track first
proc potarc::res_tracks {spans clearance} {
    set ends {}
    set tracks {}
    foreach span $spans {
        lassign $span x1 x2
        set pick -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $x1 - $clearance} {set pick $t; break}
        }
        if {$pick < 0} {
            set pick [llength $ends]
            lappend ends $x2
        } else {
            lset ends $pick $x2
        }
        lappend tracks $pick
    }
    return $tracks
}

proc potarc::res_array_shapes {p} {
    dict with p {}
    set d [potarc::geo::new]
    set layer [dict get $potarc::rule::res_model $type layer]
    set pitch [expr {$w + $potarc::rule::res_space}]

    # segments, with a dummy at each end
    set row [concat DUMMY $order DUMMY]
    set heads {}
    set x 0.0
    foreach unit $row {
        lappend heads [potarc::res_segment d $layer $x $w $l]
        set x [expr {$x + $pitch}]
    }
    set xleft -1.20

    # links between heads as {side a b} of segment indices, and group
    # ends as {net side segment}
    set wires {}
    set ports {}
    foreach group [lsort -unique $order] {
        set members [lsearch -all $row $group]
        if {$connect eq "series"} {
            set side bottom
            lappend ports [list ${group}1 bottom [lindex $members 0]]
            foreach a [lrange $members 0 end-1] b [lrange $members 1 end] {
                set side [expr {$side eq "bottom" ? "top" : "bottom"}]
                lappend wires [list $side $a $b]
            }
            set side [expr {$side eq "bottom" ? "top" : "bottom"}]
            lappend ports [list ${group}2 $side [lindex $members end]]
        } else {
            foreach side {bottom top} n {1 2} {
                foreach a [lrange $members 0 end-1] b [lrange $members 1 end] {
                    lappend wires [list $side $a $b]
                }
                lappend ports [list $group$n $side [lindex $members 0]]
            }
        }
    }

    # neighbours join on Metal1 at the heads, the rest on Metal2 tracks
    set spans [dict create bottom {} top {}]
    set jobs [dict create bottom {} top {}]
    foreach wire $wires {
        lassign $wire side a b
        lassign [lindex $heads $a] ax1 ax2 yb yt
        lassign [lindex $heads $b] bx1 bx2
        set yc [expr {$side eq "bottom" ? $yb : $yt}]
        set h [expr {$potarc::rule::cont / 2.0 + $potarc::rule::m1_end}]
        if {$b == $a + 1} {
            potarc::geo::rect d metal1 $ax1 [expr {$yc - $h}] $bx2 [expr {$yc + $h}]
            continue
        }
        set xa [expr {($ax1 + $ax2) / 2.0}]
        set xb [expr {($bx1 + $bx2) / 2.0}]
        dict lappend spans $side [list $xa $xb]
        dict lappend jobs $side [list $xa $xb $yc ""]
    }
    foreach port $ports {
        lassign $port net side at
        lassign [lindex $heads $at] x1 x2 yb yt
        set xa [expr {($x1 + $x2) / 2.0}]
        set yc [expr {$side eq "bottom" ? $yb : $yt}]
        dict lappend spans $side [list $xleft $xa]
        dict lappend jobs $side [list $xleft $xa $yc $net]
    }

    # sorted by left end so that the track search packs them
    set trackPitch 0.60
    set margin 0.70
    set ymin 0.0
    foreach side {bottom top} {
        set list [lsort -real -index 0 [dict get $jobs $side]]
        set tracks [res_tracks [lmap job $list {lrange $job 0 1}] 0.60]
        foreach job $list track $tracks {
            lassign $job xa xb yc net
            set y [expr {$side eq "bottom" ? $yc - $margin - $track * $trackPitch : $yc + $margin + $track * $trackPitch}]
            set ymin [expr {min($ymin, $y)}]
            potarc::geo::rect d metal2 [expr {$xa - 0.15}] [expr {$y - 0.15}] [expr {$xb + 0.15}] [expr {$y + 0.15}]
            foreach xv [list $xa $xb] {
                if {$net ne "" && $xv == $xleft} continue
                potarc::geo::rect d metal1 [expr {$xv - 0.08}] [expr {min($y, $yc)}] [expr {$xv + 0.08}] [expr {max($y, $yc)}]
                potarc::geo::via1 d $xv $y
            }
            if {$net ne ""} {
                potarc::geo::label d $net metal2 $xa [expr {$y - 0.15}] [expr {$xa + 0.30}] [expr {$y + 0.15}]
            }
        }
    }

    # dummies shorted head to head and tied to the body below everything
    set yv [expr {$ymin - 0.80}]
    foreach at [list 0 [expr {[llength $row] - 1}]] {
        lassign [lindex $heads $at] x1 x2 yb yt
        potarc::geo::rect d metal1 $x1 $yv $x2 [expr {$yt + 0.13}]
    }
    lassign [lindex $heads end] x1 x2
    potarc::geo::rect d metal1 [lindex $heads 0 0] [expr {$yv - 0.30}] $x2 $yv
    potarc::geo::label d VSS metal1 [lindex $heads 0 0] [expr {$yv - 0.30}] [expr {[lindex $heads 0 0] + 0.30}] $yv
    return $d
}

proc potarc::res_array {args} {
    set p [potarc::check::res_array $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::res_array_shapes $p]
    return $p
}
