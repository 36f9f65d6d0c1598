#!/usr/bin/env tclsh
# Figures of the frequency benches from the points their decks print
#   tclsh benches/ring_post.tcl trim|ends|current|convergence|drift|line ?LOG?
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
proc ring_post::supply {lines codes {expected ""}} {
    set found {}
    foreach words $lines {
        if {[lindex $words 0] eq "supply"} {lappend found $words}
    }
    if {[llength $found] != 1} {error "the log holds [llength $found] supply lines, not one"}
    lassign [lindex $found 0] - vdd - count
    set vdd [number $vdd "supply"]
    if {$count ne $codes} {error "the sweep of IS holds $count codes, not $codes"}
    if {$expected ne ""} {
        if {abs($expected - $vdd) > 1e-6} {error "the deck ran at $vdd V, not at $expected V"}
    } elseif {[info exists ::env(SIGNOFF_VDD)] && abs([number $::env(SIGNOFF_VDD) SIGNOFF_VDD] - $vdd) > 1e-6} {
        error "the deck ran at $vdd V, the corner is at $::env(SIGNOFF_VDD) V"
    }
    return $vdd
}

# The temperature a block of the log ran at: the one expected, or where none
# is given the one signoff set
proc ring_post::temp_line {lines {expected ""}} {
    set temp [number [value $lines temp] "temperature"]
    if {$expected ne ""} {
        if {abs($temp - $expected) > 1e-6} {error "the reading ran at $temp C, not at $expected C"}
    } elseif {[info exists ::env(SIGNOFF_TEMP)] && abs([number $::env(SIGNOFF_TEMP) SIGNOFF_TEMP] - $temp) > 1e-6} {
        error "the deck ran at $temp C, signoff set $::env(SIGNOFF_TEMP) C"
    }
    return $temp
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
    temp_line $lines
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
# where the whole range lies on one side. f is a dict of MHz by code.
proc ring_post::nearest {f} {
    variable target_mhz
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
    return $pick
}

# The code that the deck chose must be the one its points give. The deck
# weighed the bracketing codes at full precision and the log holds six
# digits, so where the printed pair ties within that rounding the deck's
# code stands.
proc ring_post::deck_pick {lines f pick} {
    variable target_mhz
    set chosen [value $lines pick]
    if {$chosen eq $pick} {return $pick}
    if {[string is integer -strict $chosen] && abs($chosen - $pick) == 1 && [dict exists $f $chosen]} {
        set low [expr {min($chosen, $pick)}]
        set below [expr {$target_mhz - [dict get $f $low]}]
        set above [expr {[dict get $f [expr {$low + 1}]] - $target_mhz}]
        if {$below > 0 && $above >= 0 && abs($above - $below) <= 1e-5 * $target_mhz} {return $chosen}
    }
    error "the deck chose code $chosen, its points give code $pick"
}

proc ring_post::current {text} {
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
    set pick [deck_pick $lines $f [nearest $f]]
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

# The corner line of the drift and line decks: the supply and temperature
# that signoff set, to which the deck returns
proc ring_post::corner {text bench} {
    set words [value [lines $text $bench] corner]
    lassign $words key vdd key2 temp
    if {[llength $words] != 4 || $key ne "supply" || $key2 ne "temp"} {
        error "corner line '$bench corner [join $words]' is not '$bench corner supply V temp T'"
    }
    number $vdd "corner supply"
    number $temp "corner temperature"
    foreach {name value} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp] {
        if {[info exists ::env($name)] && abs([number $::env($name) $name] - $value) > 1e-6} {
            error "the deck names $value for the corner, signoff set $name $::env($name)"
        }
    }
    return [list $vdd $temp]
}

# Duty lines by code, each once, with both figures between 0 and 100 %
proc ring_post::duties {lines} {
    set duties [dict create]
    foreach words $lines {
        if {[lindex $words 0] ne "duty"} continue
        lassign $words - key code key_out out key_core core
        if {[llength $words] != 7 || $key ne "code" || $key_out ne "out_pct" || $key_core ne "core_pct"} {
            error "duty line '[join $words]' is not 'duty code C out_pct D core_pct D'"
        }
        number $code "duty code"
        foreach value [list $out $core] {
            if {[number $value "duty"] <= 0 || $value >= 100} {error "a duty cycle of $value % at code $code"}
        }
        if {[dict exists $duties $code]} {error "two duty lines at code $code"}
        dict set duties $code [list $out $core]
    }
    return $duties
}

# The walk to the code nearest 10.0 MHz at 27 C and 3.3 V, which the drift
# and line decks then read at their temperatures and supplies. Gives the
# pick, its point and, with duty, its duty cycles.
proc ring_post::calibration {text duty} {
    set lines [lines $text cal]
    temp_line $lines 27
    supply $lines 32 3.3
    set div [step_div $lines]
    sweep $lines
    set points [points $lines {}]
    if {![dict size $points]} {error "the walk holds no measured point"}
    set f {}
    dict for {name point} $points {
        if {[lindex $name 1] ne "3.30"} {error "a walk point at [lindex $name 1] V, the walk runs at 3.3 V"}
        check $name $point $div
        dict set f [lindex $name 0] [dict get $point f_mhz]
    }
    set pick [deck_pick $lines $f [nearest $f]]
    set result [dict create pick $pick f [dict get $f $pick] window [window $points $div]]
    if {$duty} {
        set duties [duties $lines]
        set read [lsort -integer [dict keys $f]]
        if {[lsort -integer [dict keys $duties]] ne $read} {
            error "the walk gives duty cycles at codes [join [lsort -integer [dict keys $duties]] {, }], its points are at codes [join $read {, }]"
        }
        dict set result duty [dict get $duties $pick]
    }
    return $result
}

# One reading of the fixed code at a temperature and a supply, under its
# label, from IS at codes 0 and pick
proc ring_post::fixed {text label temp vdd pick duty} {
    set lines [lines $text $label]
    if {![llength $lines]} {error "the log holds no reading at $temp C and $vdd V"}
    temp_line $lines $temp
    set codes [expr {$pick == 0 ? 1 : 2}]
    supply $lines $codes $vdd
    set div [step_div $lines]
    sweep $lines $codes
    set points [points $lines {}]
    set f [measured $points [list [list $pick [format %.2f $vdd]]] $div]
    set result [dict create f [dict get $f $pick] window [window $points $div]]
    if {$duty} {
        set duties [duties $lines]
        if {[dict keys $duties] ne [list $pick]} {
            error "the reading at $temp C gives duty cycles at codes [join [dict keys $duties] {, }], not at code $pick alone"
        }
        dict set result duty [dict get $duties $pick]
    }
    return $result
}

# Readings by label; where the walk's own point is the label's, the deck
# reads it once and the block must be absent
proc ring_post::readings {text plan shared cal vdd_of temp_of pick duty} {
    set readings [dict create]
    foreach label $plan {
        if {$label eq $shared} {
            if {[llength [lines $text $label]]} {
                error "the $label reading is the walk's own, yet the log holds another"
            }
            dict set readings $label $cal
        } else {
            dict set readings $label [fixed $text $label [dict get $temp_of $label] [dict get $vdd_of $label] $pick $duty]
        }
    }
    return $readings
}

# Drift: the fixed code at -40, 27 and 125 C at the corner's supply, as
# changes against 27 C; the largest fall and rise include 27 C itself, so
# they are never above and never below zero
proc ring_post::drift {text} {
    lassign [corner $text drift] vdd temp
    set cal [calibration $text 1]
    set pick [dict get $cal pick]
    set plan {cold room hot}
    set temps {cold -40 room 27 hot 125}
    set supplies [dict create cold $vdd room $vdd hot $vdd]
    set shared [expr {abs($vdd - 3.3) < 1e-6 ? "room" : ""}]
    set readings [readings $text $plan $shared $cal $supplies $temps $pick 1]
    set room [dict get $readings room f]
    set changes [lmap label $plan {expr {100.0 * (double([dict get $readings $label f]) / $room - 1)}}]
    set out {}
    lappend out "low_pct = [format %.4g [tcl::mathfunc::min {*}$changes]]"
    lappend out "high_pct = [format %.4g [tcl::mathfunc::max {*}$changes]]"
    lappend out "code_fixed = $pick"
    foreach label $plan {
        lappend out "f_${label}_mhz = [format %.6g [dict get $readings $label f]]"
    }
    foreach label $plan {
        lappend out "out_pct = [format %.4g [lindex [dict get $readings $label duty] 0]]"
    }
    foreach label $plan {
        lappend out "core_pct = [format %.4g [lindex [dict get $readings $label duty] 1]]"
    }
    set widest [tcl::mathfunc::max {*}[lmap label $plan {dict get $readings $label window}] [dict get $cal window]]
    lappend out "window_max_pct = [format %.4f [expr {100 * $widest}]]"
    return [join $out \n]
}

# Line sensitivity: the fixed code at 3.0, 3.3 and 3.6 V at the corner's
# temperature, the change from 3.0 V to 3.6 V over the 3.3 V frequency and
# over 0.6 V
proc ring_post::line {text} {
    lassign [corner $text line] vdd temp
    set cal [calibration $text 0]
    set pick [dict get $cal pick]
    set plan {low mid high}
    set supplies {low 3.0 mid 3.3 high 3.6}
    set temps [dict create low $temp mid $temp high $temp]
    set shared [expr {abs($temp - 27) < 1e-6 ? "mid" : ""}]
    set readings [readings $text $plan $shared $cal $supplies $temps $pick 0]
    set f [lmap label $plan {expr {double([dict get $readings $label f])}}]
    lassign $f low mid high
    set out {}
    lappend out "sens_pct_per_v = [format %.4g [expr {100.0 * ($high - $low) / $mid / (3.6 - 3.0)}]]"
    lappend out "code_fixed = $pick"
    foreach label $plan value $f {
        lappend out "f_${label}_mhz = [format %.6g $value]"
    }
    set widest [tcl::mathfunc::max {*}[lmap label $plan {dict get $readings $label window}] [dict get $cal window]]
    lappend out "window_max_pct = [format %.4f [expr {100 * $widest}]]"
    return [join $out \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    lassign $argv bench log
    if {$bench ni {trim ends current convergence drift line}} {
        puts stderr "ring_post: the bench must be trim, ends, current, convergence, drift or line"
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
