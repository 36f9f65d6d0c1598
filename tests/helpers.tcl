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
