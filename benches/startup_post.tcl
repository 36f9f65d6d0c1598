#!/usr/bin/env tclsh
# Figures of the startup bench from the starts and points its deck prints
#   tclsh benches/startup_post.tcl pick ?LOG?
# LOG defaults to $SIGNOFF_DIR/run.log; the corner's supply is SIGNOFF_VDD.
#
# A start line gives the time EN rose, the end of the segment that follows
# and the rising crossings of OUT inside it, all in us, and the largest time
# step in it:
#   startup start code C supply V after disabled|restart en_us T end_us T
#       step_ps S pulse_us P gate_mv G rises R1 R2 ...
# where P is the length of the start-up aid's boost and G the trim gate's
# voltage at its end less the segment's last, in mV.
# A point line is the frequency of the same code from its own operating point,
# in the trim bench's form (benches/ring_post.tcl).

source [file join [file dirname [info script]] ring_post.tcl]

namespace eval startup_post {
    # every period after the settle time lies within this of the final one
    variable band 0.01
    # the final period is the mean of the periods in the segment's last third
    variable final_share [expr {1.0 / 3}]
    variable final_min 20
    # the final frequency against the frequency from the code's own operating point
    variable agree_limit 0.005
    # the aid's window closes this long after EN rises, in us
    variable window_band {0.3 2.0}
    variable start_keys {code supply after en_us end_us step_ps pulse_us gate_mv rises}
    # the coarsest step a start may be read at, as a fraction of the final period
    variable start_div_least 250
}

# The settle time of one segment, in us from EN rising, with the final period
# and the count of periods after the last one outside the band.
proc startup_post::settle {en end rises} {
    variable band
    variable final_share
    variable final_min
    set length [expr {double($end) - $en}]
    if {$length <= 0} {error "the segment ends at $end us, before EN rises at $en us"}
    set last -1e300
    foreach rise $rises {
        if {$rise <= $last} {error "the crossings are not in rising order at $rise us"}
        if {$rise < $en || $rise > $end} {error "a crossing at $rise us lies outside the segment from $en to $end us"}
        set last $rise
    }
    if {[llength $rises] < 2} {error "the segment holds [llength $rises] crossings, so OUT did not oscillate"}

    # periods, each with the time it starts
    set periods {}
    for {set i 0} {$i < [llength $rises] - 1} {incr i} {
        lappend periods [list [lindex $rises $i] [expr {[lindex $rises $i+1] - [lindex $rises $i]}]]
    }
    set from [expr {$end - $final_share * $length}]
    set tail [lmap p $periods {expr {[lindex $p 0] >= $from ? [lindex $p 1] : [continue]}}]
    if {[llength $tail] < $final_min} {
        error "the segment's last third holds [llength $tail] periods, fewer than $final_min"
    }
    set final [expr {[tcl::mathop::+ {*}$tail] / double([llength $tail])}]

    # the settle time is the end of the last period outside the band, or the
    # first crossing where none is outside
    set settle [expr {[lindex $rises 0] - $en}]
    set inside [llength $periods]
    set i 0
    foreach p $periods {
        incr i
        if {abs([lindex $p 1] / $final - 1) > $band} {
            set settle [expr {[lindex $p 0] + [lindex $p 1] - $en}]
            set inside [expr {[llength $periods] - $i}]
        }
    }
    if {$length < 3 * $settle} {
        error "the segment lasts [format %.3f $length] us, less than three times the settle time of [format %.3f $settle] us"
    }
    if {$inside < $final_min} {
        error "only $inside periods follow the last one outside [expr {100 * $band}] %, fewer than $final_min"
    }
    return [dict create settle_us $settle final_us $final inside $inside]
}

# a start line in a message: its head and the first two crossings
proc startup_post::shown {words} {
    set head [lrange $words 0 19]
    if {[llength $words] > 20} {lappend head ...}
    join $head
}

# Start lines as a dict keyed by "code after"; a repeated or garbled line fails
proc startup_post::starts {lines vdd} {
    variable start_keys
    set starts [dict create]
    foreach words $lines {
        if {[lindex $words 0] ne "start"} continue
        # the pairs before the rises, then the word rises and the crossings
        set pairs [expr {[llength $start_keys] - 1}]
        set head [lrange $words 1 [expr {2 * $pairs}]]
        set rises [lrange $words [expr {2 * $pairs + 2}] end]
        set start [dict create]
        foreach {key value} $head expected [lrange $start_keys 0 end-1] {
            if {$key ne $expected} {error "start line '[shown $words]': '$key' where $expected is expected"}
            dict set start $key $value
        }
        if {[lindex $words [expr {2 * $pairs + 1}]] ne "rises"} {
            error "start line '[shown $words]' does not end in its list of rises"
        }
        foreach key {code supply en_us end_us step_ps pulse_us gate_mv} {
            ring_post::number [dict get $start $key] "start $key"
        }
        if {[dict get $start after] ni {disabled restart}} {
            error "start line '[shown $words]': after '[dict get $start after]' is neither disabled nor restart"
        }
        if {abs([dict get $start supply] - $vdd) > 1e-6} {
            error "a start at [dict get $start supply] V, the bench runs at $vdd V"
        }
        dict set start rises [lmap r $rises {ring_post::number $r "crossing"}]
        set code [dict get $start code]
        if {$code != int($code) || $code < 0 || $code > 31} {error "a start at code $code: not a code"}
        set name [list [expr {int($code)}] [dict get $start after]]
        if {[dict exists $starts $name]} {error "the start at code [lindex $name 0] after [lindex $name 1] appears twice"}
        dict set starts $name $start
    }
    return $starts
}

# One start judged: settled, measured at a fine enough step, and at the
# frequency that the code has from its own operating point
proc startup_post::judge {start point div} {
    variable agree_limit
    variable window_band
    set where "code [dict get $start code] after [dict get $start after]"
    lassign $window_band shortest longest
    set window [dict get $start pulse_us]
    if {$window < $shortest || $window > $longest} {
        error "$where: the start-up aid's window closed [format %.4g $window] us after EN rose, outside $shortest to $longest us"
    }
    if {[catch {settle [dict get $start en_us] [dict get $start end_us] [dict get $start rises]} result]} {
        error "$where: $result"
    }
    set final_ps [expr {1e6 * [dict get $result final_us]}]
    if {[dict get $start step_ps] > $final_ps / double($div) * (1 + 1e-6)} {
        error "$where: time step [dict get $start step_ps] ps is longer than 1/$div of the [format %.1f $final_ps] ps period"
    }
    set f_final [expr {1.0 / [dict get $result final_us]}]
    set f_steady [dict get $point f_mhz]
    set agree [expr {$f_final / $f_steady - 1}]
    if {abs($agree) > $agree_limit} {
        error "$where: the final frequency [format %.5g $f_final] MHz differs from the [format %.5g $f_steady] MHz of its own operating point by [format %+.3f [expr {100 * $agree}]] %, more than [expr {100 * $agree_limit}] %"
    }
    dict set result agree $agree
    return $result
}

# The figures of the bench's starts: the code nearest 10.0 MHz from the
# disabled state and again after 200 ns of EN low, then codes 0 and 31 from
# the disabled state. Where the pick is an end, the deck does not run that
# end again, and the pick's own start stands for it.
proc startup_post::figures {mode text} {
    variable start_div_least
    if {$mode ne "pick"} {error "the mode must be pick, not '$mode'"}
    set lines [ring_post::lines $text startup]
    set vdd [ring_post::supply $lines 32]
    set div [ring_post::step_div $lines]
    set start_div [ring_post::step_div $lines $start_div_least step_div_start]
    set picks {}
    foreach words $lines {
        if {[lindex $words 0] eq "pick"} {lappend picks [lindex $words 1]}
    }
    if {[llength $picks] != 1} {error "the log names [llength $picks] codes nearest 10.0 MHz, not one"}
    set pick [lindex $picks 0]
    if {![string is integer -strict $pick] || $pick < 0 || $pick > 31} {
        error "the code nearest 10.0 MHz, '$pick', is not a code"
    }
    set ends {{0 disabled} {31 disabled}}
    set expected [list [list $pick disabled] [list $pick restart]]
    foreach name $ends {
        if {$name ni $expected} {lappend expected $name}
    }
    set codes [lsort -unique -integer [list 0 31 $pick]]

    set starts [starts $lines $vdd]
    foreach name $expected {
        if {![dict exists $starts $name]} {error "no start at code [lindex $name 0] after [lindex $name 1]"}
    }
    foreach name [dict keys $starts] {
        if {$name ni $expected} {error "a start at code [lindex $name 0] after [lindex $name 1] that the bench does not expect"}
    }
    set points [ring_post::points $lines {}]
    ring_post::measured $points [lmap code $codes {list $code [format %.2f $vdd]}] $div

    set settle [dict create]
    set agree 0.0
    foreach name $expected {
        set code [lindex $name 0]
        set result [judge [dict get $starts $name] [dict get $points [list $code [format %.2f $vdd]]] $start_div]
        dict set settle $name [dict get $result settle_us]
        if {abs([dict get $result agree]) > abs($agree)} {set agree [dict get $result agree]}
    }

    set out {}
    lappend out "settle_us = [format %.4g [dict get $settle [list $pick disabled]]]"
    lappend out "settle_restart_us = [format %.4g [dict get $settle [list $pick restart]]]"
    lappend out "code_start = $pick"
    lappend out "settle_ends_us = [format %.4g [tcl::mathfunc::max {*}[lmap name $ends {dict get $settle $name}]]]"
    lappend out "settle_0_us = [format %.4g [dict get $settle {0 disabled}]]"
    lappend out "settle_31_us = [format %.4g [dict get $settle {31 disabled}]]"
    set shown [list [list $pick disabled] "" [list $pick restart] _restart {0 disabled} _0 {31 disabled} _31]
    foreach {name suffix} $shown {
        set start [dict get $starts $name]
        lappend out "pulse${suffix}_us = [format %.4g [dict get $start pulse_us]]"
        lappend out "pulse_gate${suffix}_mv = [format %.4g [dict get $start gate_mv]]"
    }

    # the trim gate where a window closes, least short of its final voltage
    foreach {figure names} [list gate_short_mv [list [list $pick disabled] [list $pick restart]] gate_short_ends_mv $ends] {
        set short [tcl::mathfunc::min {*}[lmap name $names {expr {-[dict get $starts $name gate_mv]}}]]
        lappend out "$figure = [format %.4g $short]"
    }

    # the largest disagreement, shown as zero below the print's resolution
    if {abs($agree) < 5e-7} {set agree 0.0}
    lappend out "final_agree_pct = [format %+.4f [expr {100 * $agree}]]"
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv mode log
    if {$mode ne "pick"} {
        puts stderr "startup_post: the mode must be pick"
        exit 2
    }
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "startup_post: no log given and SIGNOFF_DIR is not set"
            exit 2
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {[catch {open $log r} channel]} {
        puts stderr "startup_post: $log cannot be read"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {[catch {startup_post::figures $mode $text} result]} {
        puts "startup_post: $result"
        exit 1
    }
    puts $result
}
