#!/usr/bin/env tclsh
# Figures of the trim, trim_ends and current benches from the points their decks print
#   tclsh benches/ring_post.tcl trim|ends|current|convergence ?LOG?
# LOG defaults to $SIGNOFF_DIR/run.log; the corner's supply is SIGNOFF_VDD
# and its temperature SIGNOFF_TEMP

namespace eval ring_post {
    # two successive 10-period windows must agree this closely
    variable window_limit 5e-4
    variable target_mhz 10.0
    variable point_keys {f_mhz fa_mhz fb_mhz step_ps period_ps}
    # the coarsest step a frequency may be read at, as a fraction of its period
    variable step_div_least 250
}

proc ring_post::number {text what} {
    if {![string is double -strict $text] || [string match -nocase *n* $text]} {
        error "$what: '$text' is not a number"
    }
    return $text
}

# The deck's lines that start with the bench's name; ngspice quotes an
# echo that expands a vector, so quotes are dropped
proc ring_post::lines {text bench} {
    set list {}
    foreach line [split $text \n] {
        set line [string trim [string trim $line] \"]
        if {[lindex [split $line] 0] eq $bench} {lappend list [lrange [split $line] 1 end]}
    }
    return $list
}

# Points as a dict keyed by "code supply"; a repeated or garbled point fails
proc ring_post::points {lines extra} {
    variable point_keys
    set points [dict create]
    foreach words $lines {
        if {[lindex $words 0] ne "point"} continue
        set keys [concat code supply $point_keys $extra]
        if {[llength $words] != 2 * [llength $keys] + 1} {
            error "point line '[join $words]' does not hold [join $keys {, }]"
        }
        set point [dict create]
        foreach {key value} [lrange $words 1 end] expected $keys {
            if {$key ne $expected} {error "point line '[join $words]': $key where $expected is expected"}
            dict set point $key [number $value "point $key"]
        }
        set code [dict get $point code]
        if {$code != int($code) || $code < 0 || $code > 31} {error "point at code $code: not a code"}
        set name "[expr {int($code)}] [format %.2f [dict get $point supply]]"
        if {[dict exists $points $name]} {error "point at code [lindex $name 0], [lindex $name 1] V appears twice"}
        dict set points $name $point
    }
    return $points
}

# A point must be settled and measured at a fine enough step, the deck's
# step_div of its period
proc ring_post::check {name point div} {
    variable window_limit
    lassign $name code supply
    set where "code $code at $supply V"
    foreach key {f_mhz fa_mhz fb_mhz step_ps period_ps} {
        if {[dict get $point $key] <= 0} {error "$where: $key [dict get $point $key] is not above zero"}
    }
    # ngspice prints a whole value without a point, which Tcl divides as an integer
    set agree [expr {abs(double([dict get $point fb_mhz]) / [dict get $point fa_mhz] - 1.0)}]
    if {$agree > $window_limit} {
        error "$where: the two 10-period windows differ by [format %.3f [expr {100 * $agree}]] %, more than [expr {100 * $window_limit}] %, so the oscillator had not settled"
    }
    if {[dict get $point step_ps] > [dict get $point period_ps] / double($div) * (1 + 1e-6)} {
        error "$where: time step [dict get $point step_ps] ps is longer than 1/$div of the [dict get $point period_ps] ps period"
    }
    return $agree
}

# The supply line, with the number of codes that the sweep of IS holds
proc ring_post::supply {lines codes} {
    set found {}
    foreach words $lines {
        if {[lindex $words 0] eq "supply"} {lappend found $words}
    }
    if {[llength $found] != 1} {error "the log holds [llength $found] supply lines, not one"}
    lassign [lindex $found 0] - vdd - count
    set vdd [number $vdd "supply"]
    if {$count ne $codes} {error "the sweep of IS holds $count codes, not $codes"}
    if {[info exists ::env(SIGNOFF_VDD)] && abs([number $::env(SIGNOFF_VDD) SIGNOFF_VDD] - $vdd) > 1e-6} {
        error "the deck ran at $vdd V, the corner is at $::env(SIGNOFF_VDD) V"
    }
    return $vdd
}

# The one value a keyed line gives, which must be there once
proc ring_post::value {lines key} {
    set found {}
    foreach words $lines {
        if {[lindex $words 0] eq $key} {lappend found [lrange $words 1 end]}
    }
    if {[llength $found] != 1} {error "the log holds [llength $found] $key lines, not one"}
    return [lindex $found 0]
}

# The deck's step as a fraction of the period, no coarser than the rule
proc ring_post::step_div {lines {least ""} {key step_div}} {
    variable step_div_least
    if {$least eq ""} {set least $step_div_least}
    set div [value $lines $key]
    if {![string is integer -strict $div]} {error "$key '$div' is not a whole number"}
    if {$div < $least} {error "the deck reads at 1/$div of the period, coarser than 1/$least"}
    return $div
}

# IS at the swept codes, in code order: all 32, or the ends alone
proc ring_post::sweep {lines {codes 32}} {
    set found {}
    foreach words $lines {
        if {[lindex $words 0] eq "is_ua"} {lappend found [lrange $words 1 end]}
    }
    if {[llength $found] != 1} {error "the log holds [llength $found] current sweeps, not one"}
    set is [lindex $found 0]
    if {[llength $is] != $codes} {error "the current sweep holds [llength $is] codes, not $codes"}
    foreach value $is {
        if {[number $value "current sweep"] <= 0} {error "the current sweep holds $value uA"}
    }
    return [lmap value $is {expr {double($value)}}]
}

proc ring_post::steps {is} {
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [list $code [expr {[lindex $is $code+1] / [lindex $is $code]}]]
    }
    return $steps
}

proc ring_post::largest_steps {is} {
    # a stable sort keeps the lower code first where two steps are equal
    set sorted [lsort -real -decreasing -index 1 [steps $is]]
    return [list [lindex $sorted 0 0] [lindex $sorted 1 0]]
}

# The deck chose its pairs at full precision, and the log holds six digits,
# so a pair is accepted whose step is within the print's rounding of the
# second largest, on either side of a tie
proc ring_post::pairs_agree {is printed} {
    if {[llength $printed] != 2 || [lindex $printed 0] == [lindex $printed 1]} {return 0}
    set sorted [lsort -real -decreasing -index 1 [steps $is]]
    set second [lindex $sorted 1 1]
    foreach code $printed {
        if {![string is integer -strict $code] || $code < 0 || $code > 30} {return 0}
        set step [lindex [steps $is] $code 1]
        if {$step < $second - 4e-6} {return 0}
    }
    return 1
}

# The run's temperature and whether it is the corner's own, where the deck
# reads the step pairs; the temperature must be the one signoff set
proc ring_post::own {lines} {
    set words [value $lines temp]
    lassign $words temp key own
    if {[llength $words] != 3 || $key ne "own"} {error "temp line 'temp [join $words]' is not 'temp T own 0|1'"}
    number $temp "temperature"
    if {$own ni {0 1}} {error "own '$own' is neither 0 nor 1"}
    if {[info exists ::env(SIGNOFF_TEMP)] && abs([number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP] - $temp) > 1e-6} {
        error "the deck ran at $temp C, signoff set $::env(SIGNOFF_TEMP) C"
    }
    return $own
}

# Codes 0 and 31, and at the corner's own temperature the pairs of the two
# largest current steps of the full sweep
proc ring_post::trim {text} {
    set lines [lines $text trim]
    set own [own $lines]
    set codes [expr {$own ? 32 : 2}]
    set vdd [supply $lines $codes]
    set div [step_div $lines]
    set is [sweep $lines $codes]
    set printed {}
    foreach words $lines {
        if {[lindex $words 0] eq "pair"} {lappend printed [lindex $words 1]}
    }
    set pairs {}
    if {$own} {
        if {![pairs_agree $is $printed]} {
            error "the deck chose the pairs at codes [join $printed {, }], the current sweep gives [join [largest_steps $is] {, }]"
        }
        set pairs [lsort -integer $printed]
    } elseif {[llength $printed]} {
        error "the deck chose pairs away from the corner's own temperature"
    }
    set points [points $lines {}]

    # every expected point once, and nothing else
    set corner [format %.2f $vdd]
    set expected [lsort -unique -integer [list 0 31 {*}$pairs {*}[lmap c $pairs {expr {$c + 1}}]]]
    set f [measured $points [lmap code $expected {list $code $corner}] $div]
    set at_corner [lmap code $expected {dict get $f $code}]
    set out {}
    lappend out "fmin_mhz = [format %.6g [tcl::mathfunc::min {*}$at_corner]]"
    lappend out "fmax_mhz = [format %.6g [tcl::mathfunc::max {*}$at_corner]]"
    if {$own} {
        set steps [lmap c $pairs {expr {100.0 * (double([dict get $f [expr {$c + 1}]]) / [dict get $f $c] - 1)}}]
        lappend out "step_max_pct = [format %.6g [tcl::mathfunc::max {*}$steps]]"
    }
    lappend out "window_max_pct = [format %.4f [expr {100 * [window $points $div]}]]"
    return [join $out \n]
}

# Codes 0 and 31 at the bench's own supply, which is an end of the range
proc ring_post::ends {text} {
    set lines [lines $text ends]
    set vdd [supply $lines 2]
    set div [step_div $lines]
    sweep $lines 2
    set points [points $lines {}]
    set f [measured $points [lmap code {0 31} {list $code [format %.2f $vdd]}] $div]
    set out {}
    lappend out "fmin_mhz = [format %.6g [dict get $f 0]]"
    lappend out "fmax_mhz = [format %.6g [dict get $f 31]]"
    lappend out "window_max_pct = [format %.4f [expr {100 * [window $points $div]}]]"
    return [join $out \n]
}

# The frequencies of exactly the expected points, by code, each checked
proc ring_post::measured {points names div} {
    foreach name $names {
        if {![dict exists $points $name]} {error "no point at code [lindex $name 0], [lindex $name 1] V"}
    }
    foreach name [dict keys $points] {
        if {$name ni $names} {error "a point at code [lindex $name 0], [lindex $name 1] V that the bench does not expect"}
    }
    set f {}
    dict for {name point} $points {
        check $name $point $div
        dict set f [lindex $name 0] [dict get $point f_mhz]
    }
    return $f
}

# the widest disagreement of the two windows over the points
proc ring_post::window {points div} {
    set widest 0.0
    dict for {name point} $points {
        set widest [expr {max($widest, [check $name $point $div])}]
    }
    return $widest
}

# The calibrated code is the nearer of two adjacent measured codes that
# bracket 10.0 MHz, the lower one on a tie; a code at either end stands alone
# where the whole range lies on one side
proc ring_post::current {text} {
    variable target_mhz
    set lines [lines $text current]
    set vdd [supply $lines 32]
    set div [step_div $lines]
    sweep $lines
    set points [points $lines idd_ua]
    if {![dict size $points]} {error "the log holds no measured point"}
    set f {}
    dict for {name point} $points {
        if {[lindex $name 1] ne [format %.2f $vdd]} {error "a point at [lindex $name 1] V, the bench runs at $vdd V"}
        check $name $point $div
        dict set f [lindex $name 0] [dict get $point f_mhz]
    }
    set pick ""
    dict for {code fc} $f {
        set next [expr {$code + 1}]
        if {$fc < $target_mhz && [dict exists $f $next] && [dict get $f $next] >= $target_mhz} {
            set below [expr {$target_mhz - $fc}]
            set above [expr {[dict get $f $next] - $target_mhz}]
            set pick [expr {$above < $below ? $next : $code}]
        }
    }
    if {$pick eq ""} {
        if {[dict exists $f 0] && [dict get $f 0] >= $target_mhz} {
            set pick 0
        } elseif {[dict exists $f 31] && [dict get $f 31] < $target_mhz} {
            set pick 31
        } else {
            error "no two adjacent measured codes bracket $target_mhz MHz"
        }
    }
    set point [dict get $points [list $pick [format %.2f $vdd]]]
    return [join [list \
        "idd_ua = [format %.6g [dict get $point idd_ua]]" \
        "code_cal = $pick" \
        "f_cal_mhz = [format %.6g [dict get $point f_mhz]]"] \n]
}

# Code 0 read at the benches' step against the same code at a finer step,
# in %; the fine read must be at least four times finer
proc ring_post::convergence {text} {
    set lines [lines $text conv]
    set fine_lines [lines $text conv_fine]
    set vdd [supply $lines 1]
    sweep $lines 1
    set div [step_div $lines]
    set fine_div [step_div $fine_lines [expr {4 * $div}]]
    set name [list 0 [format %.2f $vdd]]
    set f [dict get [measured [points $lines {}] [list $name] $div] 0]
    set fine [dict get [measured [points $fine_lines {}] [list $name] $fine_div] 0]
    return [join [list \
        "f_step_mhz = [format %.6g $f]" \
        "f_fine_mhz = [format %.6g $fine]" \
        "step_conv_pct = [format %.4g [expr {100.0 * (double($f) / $fine - 1)}]]"] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench log
    if {$bench ni {trim ends current convergence}} {
        puts stderr "ring_post: the bench must be trim, ends, current or convergence"
        exit 2
    }
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "ring_post: no log given and SIGNOFF_DIR is not set"
            exit 2
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {[catch {open $log r} channel]} {
        puts stderr "ring_post: $log cannot be read"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {[catch {ring_post::$bench $text} result]} {
        puts "ring_post: $bench: $result"
        exit 1
    }
    puts $result
}
