# Guard rings: a tap ring of the given width around a box

proc potarc::check::ring {proc arglist} {
    if {$proc ni {ring_ptap ring_ntap}} {error "potarc: unknown ring '$proc'"}
    set net [expr {$proc eq "ring_ptap" ? "VSS" : "VDD"}]
    set p [potarc::args::parse $proc [list \
        {name word ""} {box box ""} {width real 0.32} [list net word $net] \
        {fill bool 0} {dir path build}] $arglist]
    set width [dict get $p width]
    if {$width < $potarc::rule::tap_w - 1e-9} {
        error "potarc: $proc: argument -width: $width um is below the $potarc::rule::tap_w um that an HV tap ring needs (TGO.f)"
    }
    if {$width > $potarc::rule::ring_wmax + 1e-9} {
        error "potarc: $proc: argument -width: $width um is above the $potarc::rule::ring_wmax um a guard ring may have"
    }
    potarc::args::on_grid $proc width $width
    foreach v [dict get $p box] {
        potarc::args::on_grid $proc box $v
    }
    lassign [dict get $p box] x1 y1 x2 y2
    if {max($x2 - $x1, $y2 - $y1) > $potarc::rule::side_max + 1e-9} {
        error "potarc: $proc: argument -box: a side above $potarc::rule::side_max um is more than a guard ring may enclose"
    }
    set inside [format %g [expr {2 * $potarc::rule::nwell_tap + $potarc::rule::nwell_space}]]
    if {$proc eq "ring_ntap" && ![dict get $p fill] && min($x2 - $x1, $y2 - $y1) < $inside - 1e-9} {
        error "potarc: $proc: argument -box: an n-well ring without -fill needs an inside of at least $inside um each way"
    }
    if {$proc eq "ring_ptap" && min($x2 - $x1, $y2 - $y1) < $potarc::rule::hole_ptap - 1e-9} {
        error "potarc: $proc: argument -box: a substrate ring needs an inside of at least $potarc::rule::hole_ptap um each way"
    }
    if {$proc eq "ring_ptap" && [dict get $p fill]} {
        error "potarc: $proc: argument -fill: only an n-well ring can fill its box with n-well"
    }
    return $p
}

proc potarc::ring_shapes {kind p} {
    dict with p {}
    lassign $box x1 y1 x2 y2
    set d [potarc::geo::new]
    set X1 [expr {$x1 - $width}]
    set Y1 [expr {$y1 - $width}]
    set X2 [expr {$x2 + $width}]
    set Y2 [expr {$y2 + $width}]
    # contacts stop short of the corners so that cut rows do not crowd
    set c [expr {$potarc::rule::act_cont + $potarc::rule::cont + $potarc::rule::cont_space}]
    potarc::geo::tap d $kind $X1 $Y1 $X2 $y1
    potarc::geo::tap d $kind $X1 $y2 $X2 $Y2
    potarc::geo::tap d $kind $X1 $y1 $x1 $y2 [expr {$y1 + $c}] [expr {$y2 - $c}]
    potarc::geo::tap d $kind $x2 $y1 $X2 $y2 [expr {$y1 + $c}] [expr {$y2 - $c}]
    potarc::geo::label d $net metal1 $X1 $Y1 [expr {$X1 + $width}] $y1
    if {$kind eq "pmos"} {
        set e $potarc::rule::nwell_tap
        if {$fill} {
            potarc::geo::rect d nwell [expr {$X1 - $e}] [expr {$Y1 - $e}] [expr {$X2 + $e}] [expr {$Y2 + $e}]
        } else {
            potarc::geo::rect d nwell [expr {$X1 - $e}] [expr {$Y1 - $e}] [expr {$X2 + $e}] [expr {$y1 + $e}]
            potarc::geo::rect d nwell [expr {$X1 - $e}] [expr {$y2 - $e}] [expr {$X2 + $e}] [expr {$Y2 + $e}]
            potarc::geo::rect d nwell [expr {$X1 - $e}] [expr {$y1 + $e}] [expr {$x1 + $e}] [expr {$y2 - $e}]
            potarc::geo::rect d nwell [expr {$x2 - $e}] [expr {$y1 + $e}] [expr {$X2 + $e}] [expr {$y2 - $e}]
        }
    }
    return $d
}

proc potarc::ring_ptap {args} {
    set p [potarc::check::ring ring_ptap $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::ring_shapes nmos $p]
    return $p
}

proc potarc::ring_ntap {args} {
    set p [potarc::check::ring ring_ntap $args]
    potarc::write_cell [dict get $p name] [dict get $p dir] [potarc::ring_shapes pmos $p]
    return $p
}
