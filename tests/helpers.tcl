# Shared setup of the potarc tests: sourced by every *.test file, which
# can then also run alone (tclsh tests/mirror_cc.test)

package require tcltest 2.5
namespace import -force ::tcltest::*

# the package of this checkout, found relative to the tests folder
set potarc_dir [file join [file dirname [file normalize [info script]]] .. potarc]
if {$potarc_dir ni $auto_path} {set auto_path [linsert $auto_path 0 $potarc_dir]}
package require potarc

# the check proc of each generator
set checker {
    mirror_cc   potarc::check::mirror_cc
    pair_id     potarc::check::pair_id
    inv_starved potarc::check::inv_starved
    ring_ptap   {potarc::check::ring ring_ptap}
    ring_ntap   {potarc::check::ring ring_ntap}
    res_array   potarc::check::res_array
    cap_array   potarc::check::cap_array
}

# Each test file sets ::legal to a legal argument list of its generator;
# [with -w 0.2] is that list with a value changed or added, [without -w]
# the list with an argument left out
proc with {args} {dict merge $::legal $args}
proc without {name} {dict remove $::legal $name}

# The parameter dict that the check proc returns for a legal list
proc accepted {gen arglist} {
    {*}[dict get $::checker $gen] $arglist
}

# An illegal list must be refused by the check proc and by the public
# proc with the same message, which is returned. The public proc is only
# called once the check proc has refused, so that it never gets to Magic.
proc refused {gen arglist} {
    if {![catch {{*}[dict get $::checker $gen] $arglist} checkSays]} {
        return "accepted by the check proc"
    }
    if {![catch {potarc::$gen {*}$arglist} publicSays]} {
        return "accepted by the public proc"
    }
    if {$publicSays ne $checkSays} {
        return "the check proc said '$checkSays' but the public proc said '$publicSays'"
    }
    return $checkSays
}

# A legal call of a public proc, which must fail outside Magic
proc refused_draw {gen args} {
    if {![catch {potarc::$gen {*}$args} said]} {return "drawn outside Magic"}
    return $said
}

# Nets of a shape list, traced through poly, poly contacts, metal1-3 and
# via1-2, never through diffusion or a resistor body

proc box_overlap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    list [expr {min($ax2, $bx2) - max($ax1, $bx1)}] [expr {min($ay2, $by2) - max($ay1, $by1)}]
}

proc find_root {parentVar i} {
    upvar 1 $parentVar parent
    while {[lindex $parent $i] != $i} {set i [lindex $parent $i]}
    return $i
}

# {shape net} for every conductor shape
proc conductor_nets {shapes} {
    set joins {poly {poly pc} pc {poly metal1} metal1 {metal1 pc via1}
               via1 {metal1 metal2} metal2 {metal2 via1 via2} via2 {metal2 metal3}
               metal3 {metal3 via2}}
    set wires [lsearch -all -inline -regexp -index 0 $shapes {^(poly|pc|metal[123]|via[12])$}]
    set count [llength $wires]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {lappend parent $i}
    for {set i 0} {$i < $count} {incr i} {
        set li [lindex $wires $i 0]
        set bi [lrange [lindex $wires $i] 1 4]
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set lj [lindex $wires $j 0]
            if {$lj ni [dict get $joins $li]} continue
            lassign [box_overlap $bi [lrange [lindex $wires $j] 1 4]] ox oy
            if {$li eq $lj} {
                set touch [expr {$ox >= -1e-9 && $oy >= -1e-9 && max($ox, $oy) > 1e-9}]
            } else {
                set touch [expr {$ox > 1e-9 && $oy > 1e-9}]
            }
            if {$touch} {lset parent [find_root parent $j] [find_root parent $i]}
        }
    }
    set nets {}
    for {set i 0} {$i < $count} {incr i} {
        lappend nets [list [lindex $wires $i] [find_root parent $i]]
    }
    return $nets
}

proc net_under {nets layer box} {
    foreach item $nets {
        lassign $item shape n
        if {[lindex $shape 0] ne $layer} continue
        lassign [box_overlap [lrange $shape 1 4] $box] ox oy
        if {$ox > 1e-9 && $oy > 1e-9} {return $n}
    }
    return ""
}
