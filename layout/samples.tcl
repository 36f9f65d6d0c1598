# Sample instances: the smallest legal one of each primitive and the one
# the ring oscillator will use

# A core cell inside a guard ring (a filled one for n-well), placed in a
# fresh top cell; returns the core's parameters, shapes, ring box and ring
proc ringed {name proc ringproc arglist} {
    set p [potarc::$proc -name ${name}_core -dir $::dir {*}$arglist]
    set core [potarc::${proc}_shapes $p]
    set box [around $core 1.2]
    set ring [potarc::$ringproc -name ${name}_ring -dir $::dir -box $box \
                  {*}[expr {$ringproc eq "ring_ntap" ? "-fill 1" : ""}]]

    top $name
    place ${name}_core core 0 0
    place ${name}_ring ring 0 0
    return [list $p $core $box $ring]
}

# Mirror inside a guard ring, its rail strapped to the ring
proc mirror_sample {name ringproc args} {
    lassign [ringed $name mirror_cc $ringproc $args] p core box
    set d [relabel $core]
    set rail [lsearch -inline -index 0 [dict get $core labels] [expr {[dict get $p type] eq "nmos" ? "VSS" : "VDD"}]]
    lassign [lrange $rail 2 end] x1 y1 x2 y2
    potarc::geo::rect d metal1 [lindex $box 0] $y1 $x2 $y2
    finish $name $d
}

# Starved inverter inside an inner substrate ring and an outer n-well ring
proc inverter_sample {name args} {
    set p [potarc::inv_starved -name ${name}_core -dir $::dir {*}$args]
    set core [potarc::inv_starved_shapes $p]
    set inner [around $core 0.80]
    potarc::ring_ptap -name ${name}_pring -dir $::dir -box $inner
    lassign $inner x1 y1 x2 y2
    set outer [lmap v [list [expr {$x1 - 1.60}] [expr {$y1 - 1.60}] [expr {$x2 + 1.60}] [expr {$y2 + 1.60}]] {potarc::snap $v}]
    potarc::ring_ntap -name ${name}_nring -dir $::dir -box $outer

    top $name
    place ${name}_core core 0 0
    place ${name}_pring pring 0 0
    place ${name}_nring nring 0 0
    set d [relabel $core]
    set labels [dict get $core labels]
    lassign [lrange [lsearch -inline -index 0 $labels VSS] 2 end] vx1 vy1 vx2 vy2
    potarc::geo::rect d metal1 $x1 $vy1 $vx2 $vy2
    lassign [lrange [lsearch -inline -index 0 $labels VDD] 2 end] dx1 dy1 dx2 dy2
    set yc [expr {($dy1 + $dy2) / 2.0}]
    set xo [expr {[lindex $outer 0] - 0.15}]
    # on metal3, above the gate straps of a cell with several rows
    foreach x [list [expr {$dx1 + 0.15}] $xo] {
        potarc::geo::via1 d $x $yc
        potarc::geo::via2 d $x $yc
        potarc::geo::rect d metal2 [expr {$x - 0.20}] [expr {$yc - 0.20}] [expr {$x + 0.20}] [expr {$yc + 0.20}]
    }
    potarc::geo::rect d metal3 $xo [expr {$yc - 0.15}] [expr {$dx1 + 0.15}] [expr {$yc + 0.15}]
    finish $name $d
}

# One small device with its pads, for the ring samples
proc device_shapes {kind} {
    set d [potarc::geo::new]
    set w 0.5
    set info [potarc::geo::strip d $kind 0.0 0.0 $w {{c S} {g G 0.45} {c D}}]
    lassign [lindex [dict get $info gates] 0] net gx1 gx2
    lassign [lindex [dict get $info contacts] 1] net dx1 dx2
    set yg [expr {$w + 0.40}]
    potarc::geo::rect d poly $gx1 $w $gx2 $yg
    potarc::geo::polycont d [expr {($gx1 + $gx2) / 2.0}] $yg
    potarc::geo::rect d metal1 -0.50 [expr {$yg - 0.13}] [expr {($gx1 + $gx2) / 2.0}] [expr {$yg + 0.13}]
    potarc::geo::label d G metal1 -0.50 [expr {$yg - 0.13}] -0.20 [expr {$yg + 0.13}]
    potarc::geo::rect d metal1 $dx1 0.0 $dx2 [expr {$w + 1.10}]
    potarc::geo::label d D metal1 $dx1 [expr {$w + 0.80}] $dx2 [expr {$w + 1.10}]
    return $d
}

# A guard ring around one small device, whose source is the ring's net
proc ring_sample {name ringproc kind args} {
    set core [device_shapes $kind]
    set box [around $core 1.0]
    set p [potarc::$ringproc -name ${name}_ring -dir $::dir -box $box {*}$args]
    top $name
    place ${name}_ring ring 0 0
    set d $core
    potarc::geo::rect d metal1 0.07 [lindex $box 1] 0.23 0.10
    potarc::geo::label d [dict get $p net] metal1 0.07 [lindex $box 1] 0.23 [expr {[lindex $box 1] + 0.30}]
    if {$kind eq "pmos"} {
        lassign [potarc::geo::bbox $core] x1 y1 x2 y2
        set e $potarc::rule::nwell_pdiff
        potarc::geo::rect d nwell [expr {$x1 - $e}] [expr {$y1 - $e}] [expr {$x2 + $e}] [expr {$y2 + $e}]
    }
    finish $name $d
}

mirror_sample mirror_n_min ring_ptap -type nmos -w 0.15 -l 0.45 -ratio 1:1
mirror_sample mirror_n_ref ring_ptap -type nmos -w 1.0 -l 2.0 -fingers 2 -rows 2 -ratio 1:4
mirror_sample mirror_p_stack ring_ntap -type pmos -w 0.5 -l 4.0 -fingers 2 -rows 2 -ratio 1:4 -stack 2
mirror_sample mirror_n_trim ring_ptap -type nmos -w 0.5 -l 9.0 -fingers 1 -rows 4 -ratio 1:4 -stack 6
inverter_sample inv_min -w 0.15 -l 0.45
inverter_sample inv_ring -w 0.5 -wp 1.0 -l 0.5 -ls 2.0 -fingers 2 -cap 6.0
ring_sample ptap_min ring_ptap nmos
ring_sample ntap_min ring_ntap pmos -fill 1
mirror_sample mirror_p_rows3 ring_ntap -type pmos -w 0.8 -l 1.0 -fingers 3 -rows 3 -ratio 1:2
inverter_sample inv_rows2 -w 0.5 -wp 1.0 -l 0.5 -ls 2.0 -fingers 2 -rows 2 -cap 6.0
