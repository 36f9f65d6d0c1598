#!/usr/bin/env tclsh
# Figures of the disabled bench from the lines its deck prints
#   tclsh benches/disabled_post.tcl ?LOG?
# LOG defaults to $SIGNOFF_DIR/run.log; the corner's supply is SIGNOFF_VDD.
#
#   disabled supply V vddc VC
#   disabled drop period_ns P drop_ns T out_at_drop V core_at_drop V
#       out_fall_ns T core_fall_ns T out_late V core_late V
#   disabled off code C mid K idd_na I n1 V n2 V n3 V n4 V
# The drop line is EN falling at drop_ns while OUT is high, with the last
# falls of OUT and OUT_CORE through mid-supply after it and their highest
# levels from two periods after it to the end. An off line is the supply
# current with EN low at a code, with ring node K at mid-supply (0: none).

source [file join [file dirname [info script]] ring_post.tcl]

namespace eval disabled_post {
    # OUT and OUT_CORE count as low below this share of their supply
    variable low_share 0.1
    variable codes {0 31}
    variable mids {0 1 2 3 4}
    variable drop_keys {period_ns drop_ns out_at_drop core_at_drop out_fall_ns core_fall_ns out_late core_late}
    variable off_keys {code mid idd_na n1 n2 n3 n4}
}

# the values of a line's keys, in their order, each a number
proc disabled_post::fields {words keys what} {
    if {[llength $words] != 2 * [llength $keys]} {
        error "$what line '[join $words]' does not hold [join $keys {, }]"
    }
    set values [dict create]
    foreach {key value} $words expected $keys {
        if {$key ne $expected} {error "$what line '[join $words]': '$key' where $expected is expected"}
        dict set values $key [ring_post::number $value "$what $key"]
    }
    return $values
}

proc disabled_post::figures {text} {
    variable low_share
    variable codes
    variable mids
    variable drop_keys
    variable off_keys
    set lines [ring_post::lines $text disabled]

    set supplies [lmap w $lines {expr {[lindex $w 0] eq "supply" ? $w : [continue]}}]
    if {[llength $supplies] != 1} {error "the log holds [llength $supplies] supply lines, not one"}
    set supply [fields [lindex $supplies 0] {supply vddc} supply]
    set vdd [dict get $supply supply]
    set vddc [dict get $supply vddc]
    if {[info exists ::env(SIGNOFF_VDD)] && abs([ring_post::number $::env(SIGNOFF_VDD) SIGNOFF_VDD] - $vdd) > 1e-6} {
        error "the deck ran at $vdd V, the corner is at $::env(SIGNOFF_VDD) V"
    }

    # EN dropped while OUT is high; both outputs low within the periods
    # that follow and low to the end
    set drops [lmap w $lines {expr {[lindex $w 0] eq "drop" ? [lrange $w 1 end] : [continue]}}]
    if {[llength $drops] != 1} {error "the log holds [llength $drops] drop lines, not one"}
    set d [fields [lindex $drops 0] $drop_keys drop]
    set period [dict get $d period_ns]
    if {$period <= 0} {error "the period before the drop is $period ns"}
    if {[dict get $d out_at_drop] <= $vdd / 2} {
        error "OUT was at [dict get $d out_at_drop] V when EN fell, not high"
    }
    set worst 0.0
    foreach {name fall late rail} [list OUT out_fall_ns out_late $vdd OUT_CORE core_fall_ns core_late $vddc] {
        # ngspice prints a whole value without a point, which Tcl divides as an integer
        set after [expr {double([dict get $d $fall]) - [dict get $d drop_ns]}]
        if {$after < 0} {error "$name last fell before EN did"}
        if {[dict get $d $late] > $low_share * $rail} {
            error "$name reached [dict get $d $late] V two periods or more after EN fell"
        }
        set worst [expr {max($worst, $after / $period)}]
    }

    # every code and node once
    set found [dict create]
    foreach w $lines {
        if {[lindex $w 0] ne "off"} continue
        set o [fields [lrange $w 1 end] $off_keys off]
        set name [list [expr {int([dict get $o code])}] [expr {int([dict get $o mid])}]]
        if {[lindex $name 0] ni $codes || [lindex $name 1] ni $mids} {
            error "an off point at code [lindex $name 0] with node [lindex $name 1] at mid-supply that the bench does not expect"
        }
        if {[dict exists $found $name]} {error "the off point at code [lindex $name 0] with node [lindex $name 1] at mid-supply appears twice"}
        dict set found $name [dict get $o idd_na]
    }
    set most -1e300
    foreach c $codes {
        foreach m $mids {
            if {![dict exists $found [list $c $m]]} {error "no off point at code $c with node $m at mid-supply"}
            set most [expr {max($most, [dict get $found [list $c $m]])}]
        }
    }
    return [join [list "idd_off_na = [format %.4g $most]" "low_periods = [format %.4g $worst]"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv log
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "disabled_post: no log given and SIGNOFF_DIR is not set"
            exit 2
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {[catch {open $log r} channel]} {
        puts stderr "disabled_post: $log cannot be read"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {[catch {disabled_post::figures $text} result]} {
        puts "disabled_post: $result"
        exit 1
    }
    puts $result
}
