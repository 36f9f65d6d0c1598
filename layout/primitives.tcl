# Sample instances of every primitive, each placed in a wired top cell

lappend auto_path [file join [pwd] potarc]
package require potarc

set dir build/mag
set samples {}
file mkdir $dir
magic::path search [concat $dir [magic::path search]]

# Place a written cell with its origin at x, y
proc place {cell name x y} {
    magic::box ${x}um ${y}um ${x}um ${y}um
    magic::getcell $cell child 0 0 parent ${x}um ${y}um
    magic::identify $name
}

# Open a fresh top cell
proc top {name} {
    file delete [file join $::dir $name.mag]
    magic::load $name -silent
}

proc finish {name draw} {
    potarc::geo::paint $draw
    magic::select clear
    magic::save [file join $::dir $name.mag]
    lappend ::samples $name
}

proc bbox {draw} {potarc::geo::bbox $draw}

# Guard ring box around a drawing, with a margin
proc around {draw margin} {
    lassign [bbox $draw] x1 y1 x2 y2
    return [lmap v [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] \
                        [expr {$x2 + $margin}] [expr {$y2 + $margin}]] {potarc::snap $v}]
}

# Labels of a drawing copied into the top cell
proc relabel {draw {keep {}}} {
    set d [potarc::geo::new]
    foreach item [dict get $draw labels] {
        if {[llength $keep] && [lindex $item 0] ni $keep} continue
        dict lappend d labels $item
    }
    return $d
}

# a failed sample must fail the build, which Magic's batch mode would not
set here [file dirname [info script]]
set parts [concat [list [file join $here samples.tcl]] [lsort [glob -nocomplain [file join $here samples_*.tcl]]]]
# GDS of every sample, for the pictures and for the resistor marks
proc write_gds {} {
    file mkdir build/gds
    foreach name $::samples {
        magic::load $name
        magic::gds write [file join build gds $name.gds]
    }
}

if {[catch {foreach part $parts {source $part}; write_gds} message]} {
    puts stderr "layout: $message"
    exit 1
}
quit -noprompt
