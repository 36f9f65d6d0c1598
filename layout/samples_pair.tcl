# Differential pair samples, each in a guard ring that ties the body

proc pair_sample {name ringproc args} {
    lassign [ringed $name pair_id $ringproc $args] p core box ring
    set d [relabel $core]

    # the body is a port of the sample only, labelled on the ring's lower side
    lassign $box x1 y1
    set x2 [expr {$x1 + 0.60}]
    set y0 [expr {$y1 - [dict get $ring width]}]
    potarc::geo::rect d metal1 $x1 $y0 $x2 $y1
    potarc::geo::label d [dict get $ring net] metal1 $x1 $y0 $x2 $y1
    finish $name $d
}

pair_sample pair_min ring_ptap -type nmos -w 0.15 -l 0.45
pair_sample pair_comp ring_ntap -type pmos -w 2.0 -l 1.0 -fingers 2 -rows 2
pair_sample pair_rows3 ring_ptap -type nmos -w 0.5 -l 0.5 -fingers 3 -rows 3
pair_sample pair_p_min ring_ntap -type pmos -w 0.15 -l 0.40 -fingers 2
