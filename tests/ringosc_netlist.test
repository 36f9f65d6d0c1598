# The oscillator's netlists as xschem writes them: every size from the
# sizing script's parameter file, every device the kit's

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
namespace eval sizes [list source [file join $top potarc sizing params.tcl]]
proc sz {name} {dict get $::sizes::params $name}

# Devices of a built netlist as {name model w l ng}, lengths in um; a
# missing netlist or a line that is no kit device is an error
proc devices {cell} {
    set path [file join $::top build xschem $cell.spice]
    if {![file exists $path]} {error "$cell: no netlist in build/xschem (make schematics)"}
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp -line "^\\.subckt $cell " $text]} {error "$cell: no subcircuit in its netlist"}
    set list {}
    foreach line [split $text \n] {
        if {$line eq "" || [string match {\**} $line] || [string match .* $line]} continue
        if {[regexp {^(X\S+) \S+ \S+ \S+ \S+ (sg13_hv_[np]mos) w=(\S+)u l=(\S+)u ng=(\d+) m=1$} $line -> name model w l ng]} {
            lappend list [list $name $model $w $l $ng]
        } elseif {[regexp {^(X\S+) \S+ \S+ \S+ (rppd) w=(\S+)u l=(\S+)u m=1 b=0$} $line -> name model w l]} {
            lappend list [list $name $model $w $l 1]
        } else {
            error "$cell: not a kit device line: $line"
        }
    }
    return $list
}

proc device {cell name} {
    foreach d [devices $cell] {
        if {[lindex $d 0] eq $name} {return [lrange $d 1 end]}
    }
    error "$cell: no device $name"
}

proc same {a b} {expr {abs($a - $b) < 1e-9}}

# the devices of a vector instance, such as XMUI3[5:0]
proc stack {cell prefix} {
    set list {}
    foreach d [devices $cell] {
        if {[string match "$prefix\\\[*\\\]" [lindex $d 0]]} {lappend list $d}
    }
    return $list
}

test ringosc_netlist-1.1 "the replicas, the copies and the fold have the sizing script's sizes" -body {
    list \
        [device bias_res XM2N] [device bias_res XM2P] [device bias_res XMCN] [device bias_res XMCP] \
        [device bias_res XMFD] [device bias_res XMFO]
} -result [list \
    [list sg13_hv_nmos [sz m2n_w] [sz m2n_l] 1] [list sg13_hv_pmos [sz m2p_w] [sz m2p_l] 1] \
    [list sg13_hv_nmos [sz copy_n_w] [sz m2n_l] 1] [list sg13_hv_pmos [sz copy_p_w] [sz m2p_l] 1] \
    [list sg13_hv_pmos [sz fold_w] [sz fold_l] 1] [list sg13_hv_pmos [sz fold_w] [sz fold_l] 1]]

test ringosc_netlist-1.2 "R1N and R1P are one rppd each of the one-device length" -body {
    list [device bias_res XR1N] [device bias_res XR1P]
} -result [list [list rppd [sz r1_w] [sz r1_l] 1] [list rppd [sz r1_w] [sz r1_l] 1]]

test ringosc_netlist-2.1 "each bit is a stack of six on each side, with the bit's weight in unit fingers" -body {
    set found {}
    foreach side {UI UO} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set stack [stack trim_mirror XM$side$bit]
            set units [expr {1 << $bit}]
            set right [llength [lsearch -all -inline -exact [lmap d $stack {lrange $d 1 end}] \
                [list sg13_hv_nmos [format %.1f [expr {[sz trim_w] * $units}]] [sz trim_l] $units]]]
            lappend found [expr {[llength $stack] == [sz trim_stack] && $right == [sz trim_stack]}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test ringosc_netlist-2.2 "each base is a stack of three of the base's fingers" -body {
    lmap side {BI BO} {
        set stack [stack trim_mirror XM$side]
        list [llength $stack] [lsort -unique [lmap d $stack {lrange $d 1 end}]]
    }
} -result [lrepeat 2 [list [sz trim_base_stack] [list [list sg13_hv_nmos \
    [format %.1f [expr {[sz trim_w] * [sz trim_base_fingers]}]] [sz trim_l] [sz trim_base_fingers]]]]]

test ringosc_netlist-3.1 "no device of either cell keeps the kit symbol's default size" -body {
    set defaults {}
    foreach cell {bias_res trim_mirror} {
        foreach d [devices $cell] {
            if {[same [lindex $d 2] 0.3] || [same [lindex $d 3] 0.45]} {lappend defaults "$cell [lindex $d 0]"}
        }
    }
    set defaults
} -result {}

test ringosc_netlist-3.2 "a netlist that is not there fails" -body {
    devices no_such_cell
} -returnCodes error -result "no_such_cell: no netlist in build/xschem (make schematics)"

cleanupTests
