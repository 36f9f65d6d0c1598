# Resistor array samples, each inside a substrate ring that its dummies
# and bodies are tied to

proc res_sample {name args} {
    lassign [ringed $name res_array ring_ptap $args] p core box
    set d [relabel $core]
    lassign [lrange [lsearch -inline -index 0 [dict get $core labels] VSS] 2 end] x1 y1 x2 y2
    potarc::geo::rect d metal1 [lindex $box 0] $y1 $x2 $y2
    finish $name $d
}

res_sample res_min -w 0.5 -l 0.5 -segments 1
res_sample res_r1n -w 0.5 -value 1.25M -segments 48
res_sample res_halves -w 0.5 -value 625k -segments 24 -groups 2
res_sample res_par -w 1.0 -l 2.0 -segments 4 -connect parallel
res_sample res_rhigh -type rhigh -w 0.5 -l 0.5 -segments 1
