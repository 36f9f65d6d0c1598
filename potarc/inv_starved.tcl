# Current-starved inverter: NMOS starving and switch devices in one strip,
# PMOS in the strip above, body ties on both rails, room at the right
# for the node capacitor

proc potarc::check::inv_starved {arglist} {
    set p [potarc::args::parse inv_starved {
        {name word ""} {w real ""} {l real ""} {wp real 0} {ls real 0}
        {fingers count 1} {rows count 1} {cap real 0} {dir path build}
    } $arglist]
    dict with p {}
    if {![dict exists $arglist -wp]} {dict set p wp $w; set wp $w}
    if {![dict exists $arglist -ls]} {dict set p ls $l; set ls $l}
    # both flavours share each gate column, so NMOS limits bind the lengths
    potarc::args::device_size inv_starved nmos $w $l w l
    potarc::args::device_size inv_starved nmos $w $ls w ls
    potarc::args::device_size inv_starved pmos $wp $l wp l
    if {$cap < 0} {error "potarc: inv_starved: argument -cap: $cap um must not be negative"}
    if {$cap > $potarc::rule::cap_max + 1e-9} {
        error "potarc: inv_starved: argument -cap: $cap um is above the $potarc::rule::cap_max um of room a stage may have"
    }
    potarc::args::device_count inv_starved [expr {4 * $fingers * $rows}] {-fingers -rows}
    potarc::args::on_grid inv_starved cap $cap
    potarc::args::span inv_starved [potarc::inv_starved_shapes $p] {-w -wp -l -ls -fingers -rows -cap}
    return $p
}

proc potarc::inv_starved_row {p} {
    dict with p {}
    set d [potarc::geo::new]
    set narrow [expr {[potarc::geo::narrow $w] || [potarc::geo::narrow $wp]}]
    set seqn {{c VSS}}
    set seqp {{c VDD}}
    for {set f 1} {$f <= $fingers} {incr f} {
        if {$f % 2} {
            lappend seqn [list g VBN $ls] [list g IN $l] {c OUT}
            lappend seqp [list g VBP $ls] [list g IN $l] {c OUT}
        } else {
            lappend seqn [list g IN $l] [list g VBN $ls] {c VSS}
            lappend seqp [list g IN $l] [list g VBP $ls] {c VDD}
        }
    }

    set yp [expr {$w + [potarc::geo::overhang $w] + [potarc::geo::overhang $wp] + 2 * $potarc::rule::nwell_pdiff}]
    set ptop [expr {$yp + $wp}]
    set n [potarc::geo::strip d nmos 0.0 0.0 $w $seqn $narrow]
    set q [potarc::geo::strip d pmos 0.0 $yp $wp $seqp $narrow]
    set xend [dict get $n xend]

    # bars: VBN below, IN between, VBP above
    set bars [dict create \
        VBN [list -0.66 -0.36 -0.60] \
        IN  [list [expr {$w + 0.36}] [expr {$w + 0.66}] -1.30] \
        VBP [list [expr {$ptop + 0.36}] [expr {$ptop + 0.66}] -2.00]]
    set xlast [dict create]
    foreach gate [concat [dict get $n gates] [dict get $q gates]] {
        lassign $gate net x1 x2
        lassign [dict get $bars $net] y1 y2
        switch -- $net {
            VBN {potarc::geo::rect d poly $x1 $y1 $x2 0.0}
            IN  {potarc::geo::rect d poly $x1 0.0 $x2 $yp}
            VBP {potarc::geo::rect d poly $x1 $ptop $x2 $y2}
        }
        dict set xlast $net $x2
    }
    dict for {net bar} $bars {
        lassign $bar y1 y2 xc
        set yc [expr {($y1 + $y2) / 2.0}]
        potarc::geo::rect d poly [expr {$xc - 0.15}] $y1 [dict get $xlast $net] $y2
        potarc::geo::polycont d $xc $yc
        potarc::geo::via1 d $xc $yc
        potarc::geo::rect d metal2 [expr {$xc - 0.20}] [expr {$yc - 0.20}] [expr {$xc + 0.20}] [expr {$yc + 0.20}]
        potarc::geo::label d $net metal2 [expr {$xc - 0.20}] [expr {$yc - 0.20}] [expr {$xc + 0.20}] [expr {$yc + 0.20}]
    }

    # rails with their body ties
    set xl -3.00
    set xr [expr {$xend + $cap + 2.00}]
    set vss {-1.28 -0.96}
    set vdd [list [expr {$ptop + 0.96}] [expr {$ptop + 1.28}]]
    potarc::geo::tap d nmos $xl {*}[lindex $vss 0] $xr [lindex $vss 1]
    potarc::geo::tap d pmos $xl [lindex $vdd 0] $xr [lindex $vdd 1]
    potarc::geo::label d VSS metal1 $xl {*}[lindex $vss 0] [expr {$xl + 0.30}] [lindex $vss 1]
    potarc::geo::label d VDD metal1 $xl [lindex $vdd 0] [expr {$xl + 0.30}] [lindex $vdd 1]
    set e $potarc::rule::nwell_pdiff
    potarc::geo::rect d nwell [expr {$xl - $e}] [expr {$yp - [potarc::geo::overhang $wp] - $e}] [expr {$xr + $e}] [expr {[lindex $vdd 1] + $e}]

    # sources to the rails, drains joined and on the OUT bus
    set ybus [expr {$w + 0.95}]
    foreach column [dict get $n contacts] {
        lassign $column net x1 x2
        if {$net eq "VSS"} {
            potarc::geo::rect d metal1 $x1 [lindex $vss 1] $x2 0.10
        } else {
            potarc::geo::rect d metal1 $x1 0.0 $x2 $ptop
            potarc::geo::via1 d [expr {($x1 + $x2) / 2.0}] $ybus
        }
    }
    foreach column [dict get $q contacts] {
        lassign $column net x1 x2
        if {$net eq "VDD"} {potarc::geo::rect d metal1 $x1 [expr {$ptop - 0.10}] $x2 [lindex $vdd 0]}
    }
    set outs [lsearch -all -inline -index 0 [dict get $n contacts] OUT]
    set xo1 [expr {[lindex $outs 0 1] - 0.07}]
    set xo2 [expr {$xend + 0.40}]
    potarc::geo::rect d metal2 $xo1 [expr {$ybus - 0.15}] $xo2 [expr {$ybus + 0.15}]
    potarc::geo::label d OUT metal2 [expr {$xo2 - 0.30}] [expr {$ybus - 0.15}] $xo2 [expr {$ybus + 0.15}]
    return [dict create draw $d vss $vss vdd $vdd xr $xr xo $xo2 ybus $ybus]
}

proc potarc::inv_starved_shapes {p} {
    set row [potarc::inv_starved_row $p]
    set one [dict get $row draw]
    set rows [dict get $p rows]
    if {$rows == 1} {return $one}

    # alternate rows are flipped so that neighbours share a rail
    lassign [dict get $row vss] s1 s2
    lassign [dict get $row vdd] v1 v2
    set flip [expr {$v1 + $v2}]
    set period [expr {$flip - ($s1 + $s2)}]
    set d [potarc::geo::new]
    set tops {}
    for {set k 0} {$k < $rows} {incr k} {
        if {$k % 2} {
            set dy [expr {$flip + ($k - 1) / 2 * $period}]
        } else {
            set dy [expr {$k / 2 * $period}]
        }
        set copy [potarc::geo::place $one 0.0 $dy [expr {$k % 2}]]
        if {$k} {dict set copy labels {}}
        potarc::geo::merge d $copy
        lappend offsets [list $dy [expr {$k % 2}]]
    }

    # straps: gate nets on metal2 at the left, OUT on metal3, rails on metal2
    set ylo Inf
    set yhi -Inf
    foreach o $offsets {
        lassign $o dy f
        foreach y [list $s1 $v2] {
            set yy [expr {$f ? $dy - $y : $dy + $y}]
            set ylo [expr {min($ylo, $yy)}]
            set yhi [expr {max($yhi, $yy)}]
        }
    }
    foreach xc {-0.60 -1.30 -2.00} {
        potarc::geo::rect d metal2 [expr {$xc - 0.20}] $ylo [expr {$xc + 0.20}] $yhi
    }
    set xo [dict get $row xo]
    set xr [dict get $row xr]
    set ybus [dict get $row ybus]
    foreach o $offsets {
        lassign $o dy f
        set yc [expr {$f ? $dy - $ybus : $dy + $ybus}]
        potarc::geo::via2 d [expr {$xo - 0.20}] $yc
        foreach {rail x} [list vss [expr {$xr - 0.25}] vdd [expr {$xr - 0.85}]] {
            lassign [dict get $row $rail] y1 y2
            set yc [expr {$f ? $dy - ($y1 + $y2) / 2.0 : $dy + ($y1 + $y2) / 2.0}]
            potarc::geo::via1 d $x $yc
        }
    }
    potarc::geo::rect d metal3 [expr {$xo - 0.35}] $ylo [expr {$xo - 0.05}] $yhi
    potarc::geo::rect d metal2 [expr {$xr - 0.40}] $ylo [expr {$xr - 0.10}] $yhi
    potarc::geo::rect d metal2 [expr {$xr - 1.00}] $ylo [expr {$xr - 0.70}] $yhi
    return $d
}

proc potarc::inv_starved {args} {
    set p [potarc::check::inv_starved $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::inv_starved_shapes $p]
    return $p
}
