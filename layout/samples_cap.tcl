# MIM capacitor samples: the smallest legal unit, the ring's node
# capacitor and the relaxation oscillator's timing pair. A MIM sits on
# Metal5 over the field, so these need no guard ring.

foreach {name size} {
    cap_min  {-w 1.14 -l 1.145}
    cap_node {-w 5.0 -l 5.0}
    cap_1p   {-w 6.4 -l 6.4 -rows 4 -columns 4 -groups 2}
} {
    potarc::cap_array -name $name -dir $::dir {*}$size
    lappend ::samples $name
}
