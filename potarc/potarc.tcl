# Potarc: Magic layout generators for IHP SG13G2 3.3 V devices

namespace eval potarc {
    variable home [file dirname [file normalize [info script]]]
    namespace eval check {}
}

foreach part {rules geom args centroid mirror_cc inv_starved rings pair_id res_array cap_array} {
    source [file join $potarc::home $part.tcl]
}

# Paint a shape list into a fresh cell and write it to dir/name.mag
proc potarc::write_cell {name dir draw} {
    # outside Magic, refuse before the folder or the old cell is touched
    if {[info commands ::magic::load] eq ""} {
        error "potarc: $name: Magic is not loaded, so the cell cannot be drawn; $dir is left as it was"
    }
    file mkdir $dir
    file delete [file join $dir $name.mag]
    magic::load $name -silent
    potarc::geo::paint $draw
    magic::select clear
    magic::save [file join $dir $name.mag]
}

package provide potarc 0.1
