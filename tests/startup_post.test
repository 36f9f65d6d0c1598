# Figures of the startup bench from logs of known content (benches/startup_post.tcl)

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
set post [file join $top benches startup_post.tcl]
source $post

set saved_vdd [array get env SIGNOFF_VDD]
unset -nocomplain env(SIGNOFF_VDD)

# A known source: EN rises at en, the first crossing follows d0 later, and
# period i is P (1 + a q^i), so the frequency settles exponentially with
# the crossing count. Crossings are printed to the 1e-9 us of the deck's
# own lines.
proc geometric {en d0 p a q count} {
    set rises [list [expr {$en + $d0}]]
    for {set i 0} {$i < $count} {incr i} {
        lappend rises [expr {[lindex $rises end] + $p * (1 + $a * $q ** $i)}]
    }
    lmap r $rises {format %.9f $r}
}

# a flat run of periods P with the period at index i changed by pct
proc flat {en d0 p count {i -1} {pct 0}} {
    set rises [list [expr {$en + $d0}]]
    for {set k 0} {$k < $count} {incr k} {
        set period [expr {$k == $i ? $p * (1 + $pct / 100.0) : $p}]
        lappend rises [expr {[lindex $rises end] + $period}]
    }
    lmap r $rises {format %.9f $r}
}

proc start_line {code after en end rises {step 396} {supply 3.3} {pulse 0.4} {gate -12.5}} {
    format "startup start code %d supply %s after %s en_us %s end_us %s step_ps %s pulse_us %s gate_mv %s rises %s" \
        $code $supply $after $en $end $step $pulse $gate [join $rises]
}

# a point whose step is a little under 1/div of its period, as the deck sets it
proc point_line {code f {supply 3.3} {div 250}} {
    format "startup point code %d supply %s f_mhz %.6g fa_mhz %.6g fb_mhz %.6g step_ps %.6g period_ps %.6g" \
        $code $supply $f $f $f [expr {1e6 / $f / (1.01 * $div)}] [expr {1e6 / $f}]
}

# IS of the 32 codes at 3.3 V, from the trim bench's case
set sweep {6.23955 6.32372 6.40892 6.49516 6.58247 6.67086 6.76036 6.85098 6.94275 7.03569 7.12981
    7.22515 7.32173 7.41957 7.51869 7.61913 7.7209 7.82404 7.92856 8.03451 8.14191 8.25078 8.36116
    8.47309 8.58658 8.70168 8.81842 8.93684 9.05697 9.17884 9.30251 9.428}

# A whole log: the supply line with IS at every code, the steps as
# fractions of the period, the points, the code nearest 10.0 MHz, then for
# each start a segment of 15 us of periods of 0.1 us after a crossing 0.3 us
# after EN, 10 MHz steady at every code unless given. The pick starts twice,
# the restart 0.2 us after the first segment ends, and codes 0 and 31 start
# once each unless the pick is that end. A start's step is 396 ps unless
# given, a little under 1/250 of the period. Starts are keyed settlepick,
# restart, settle0 and settle31.
proc pick_log {args} {
    set o [dict merge {pick 16 f0 10.0 f31 10.0 fpick 10.0 settlepick {} restart {} settle0 {} settle31 {}
                       gate {} pulse {} div 250 div_start 250 step 396} $args]
    set pick [dict get $o pick]
    set lines [list "startup supply 3.3 codes [llength $::sweep]" "startup step_div [dict get $o div]" \
        "\"startup is_ua [join $::sweep]\""]
    set codes [list 0 [dict get $o f0] 31 [dict get $o f31]]
    if {$pick ni {0 31}} {lappend codes $pick [dict get $o fpick]}
    foreach {code f} $codes {lappend lines [point_line $code $f 3.3 [dict get $o div]]}
    lappend lines "startup pick $pick" "startup step_div_start [dict get $o div_start]"

    set starts [list $pick disabled 0.1 settlepick $pick restart 15.3 restart]
    foreach {code key} {0 settle0 31 settle31} {
        if {$code != $pick} {lappend starts $code disabled 0.1 $key}
    }
    foreach {code after en key} $starts {
        set rises [dict get $o $key]
        if {$rises eq ""} {set rises [flat $en 0.3 0.1 145]}
        set gate -12.5
        set pulse 0.4
        if {[dict exists $o gate $key]} {set gate [dict get $o gate $key]}
        if {[dict exists $o pulse $key]} {set pulse [dict get $o pulse $key]}
        lappend lines [start_line $code $after $en [format %.1f [expr {$en + 15}]] $rises [dict get $o step] 3.3 $pulse $gate]
    }
    return "[join $lines \n]\n"
}

# Replace pieces of a log, each found exactly once
proc edit {text args} {
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {error "the edit finds '$from' $count times"}
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc line_of {text pattern} {
    if {![regexp -line "^startup $pattern.*\$" $text line]} {error "no line 'startup $pattern' in the case"}
    return $line
}

proc without {text pattern} {
    edit $text "[line_of $text $pattern]\n" ""
}

proc outcome {mode text} {
    catch {startup_post::figures $mode $text} result
    return $result
}

proc settle_of {en end rises} {
    catch {dict get [startup_post::settle $en $end $rises] settle_us} result
    return $result
}

proc figure {output name} {
    lmap {-> value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {set value}
}

# 1. the settle time of a known source

# P = 0.1 us, a = 0.3, q = 0.9, EN at 0.1 us and the first crossing at
# 0.15 us. Period k is outside 1 % while 0.3 * 0.9^k > 0.01, so up to
# k = 32 (0.01030; k = 33 gives 0.00927). The settle time is the end of
# period 32 less EN: 0.05 + 33 * 0.1 + 0.1 * 0.3 * (1 - 0.9^33) / 0.1
# = 0.05 + 3.3 + 0.3 * (1 - 0.030903) = 3.640729 us. The final period, the mean of
# the last third, is 0.1 us within 1e-5, which moves no period across 1 %.
test startup_post-1.1 "the settle time of a geometric approach is the hand figure" -body {
    format %.5f [settle_of 0.1 12.1 [geometric 0.1 0.05 0.1 0.3 0.9 115]]
} -result 3.64073

# The same approach from below (a = -0.3) leaves the same periods outside,
# up to k = 32, which now end 0.3 * (1 - 0.9^33) early: 0.05 + 3.3 -
# 0.290729 = 3.059271 us.
test startup_post-1.2 "an approach from below is judged by the same periods" -body {
    format %.5f [settle_of 0.1 12.1 [geometric 0.1 0.05 0.1 -0.3 0.9 115]]
} -result 3.05927

# One period of a flat run 1.001 % long or short is outside; 0.999 % is
# not. Period 20 starts at 0.3 + 20 * 0.1 us after EN, so its end is 2.4
# us after EN (2.4 us plus its excess); inside the band the settle time is
# the first crossing, 0.3 us after EN.
test startup_post-1.3 "a period just past 1 % on either side is outside, just inside is not" -body {
    lmap pct {1.001 -1.001 0.999 -0.999} {
        format %.5f [settle_of 0.1 12.1 [flat 0.1 0.3 0.1 115 20 $pct]]
    }
} -result {2.40100 2.39900 0.30000 0.30000}

test startup_post-1.4 "a segment shorter than three times the settle time fails" -body {
    # settle 3.64073 us: a segment of 10.9 us is 2.994 times, 11.0 us is 3.021 times
    set rises [geometric 0.1 0.05 0.1 0.3 0.9 120]
    set short [lmap r $rises {expr {$r <= 11.0 ? $r : [continue]}}]
    list [settle_of 0.1 11.0 $short] [format %.5f [settle_of 0.1 11.1 $short]]
} -result {{the segment lasts 10.900 us, less than three times the settle time of 3.641 us} 3.64073}

# Periods of 0.1 us start at 0.45 + 0.1 k us. With 56 periods and the
# segment ending at 6.06 us, the last third starts at 6.06 - 5.96 / 3 =
# 4.073 us and holds the periods from 4.15 to 5.95 us, 19 of them; with 57
# periods and the end at 6.16 us it starts at 4.14 us and holds 20.
test startup_post-1.5 "a last third of 19 periods fails, one of 20 passes" -body {
    list [settle_of 0.1 6.06 [flat 0.1 0.35 0.1 56]] [format %.5f [settle_of 0.1 6.16 [flat 0.1 0.35 0.1 57]]]
} -result {{the segment's last third holds 19 periods, fewer than 20} 0.35000}

test startup_post-1.6 "crossings out of order, outside the segment or too few fail" -body {
    list [settle_of 0.1 5 {0.2 0.4 0.3}] [settle_of 0.1 5 {0.05 0.2}] [settle_of 0.1 5 {0.2 5.2}] \
        [settle_of 0.1 5 {0.2}] [settle_of 5 5 {}]
} -result {{the crossings are not in rising order at 0.3 us}\
    {a crossing at 0.05 us lies outside the segment from 0.1 to 5 us}\
    {a crossing at 5.2 us lies outside the segment from 0.1 to 5 us}\
    {the segment holds 1 crossings, so OUT did not oscillate}\
    {the segment ends at 5 us, before EN rises at 5 us}}

# 2. the bench's figures

# Code 0 approaches as in 1.1 (3.64073 us). Code 31 takes a = 0.2: period
# k is outside while 0.2 * 0.9^k > 0.01, up to k = 28 (0.01047; k = 29
# gives 0.00942), so its settle time is 0.05 + 29 * 0.1 + 0.2 * (1 -
# 0.047101) = 2.95 + 0.190580 = 3.14058 us. The final frequency that agrees
# least is code 0's: its last third (periods 97 to 144, from 10.1 us) runs
# long by 0.3 * 0.9^97 * (1 - 0.9^48) / (0.1 * 48) = 2.26e-6 on average,
# so it reads 0.00023 % below 10 MHz; code 31's 1.51e-6 prints alike. The
# pick's flat starts settle at their first crossing, and the aid's figures
# are the log's.
test startup_post-2.1 "the ends' figures are those worked by hand, the worse end in both orders" -body {
    set slow [geometric 0.1 0.05 0.1 0.3 0.9 145]
    set fast [geometric 0.1 0.05 0.1 0.2 0.9 145]
    set a [startup_post::figures pick [pick_log settle0 $slow settle31 $fast]]
    set b [startup_post::figures pick [pick_log settle0 $fast settle31 $slow]]
    list [split $a \n] [figure $b settle_ends_us] [figure $b settle_0_us] [figure $b settle_31_us]
} -result {{{settle_us = 0.3} {settle_restart_us = 0.3} {code_start = 16} {settle_ends_us = 3.641}\
    {settle_0_us = 3.641} {settle_31_us = 3.141} {pulse_us = 0.4} {pulse_gate_mv = -12.5}\
    {pulse_restart_us = 0.4} {pulse_gate_restart_mv = -12.5} {pulse_0_us = 0.4} {pulse_gate_0_mv = -12.5}\
    {pulse_31_us = 0.4} {pulse_gate_31_mv = -12.5} {gate_short_mv = 12.5} {gate_short_ends_mv = 12.5}\
    {final_agree_pct = -0.0002}} 3.641 3.141 3.641}

test startup_post-2.2 "the pick's figures are those of its two starts" -body {
    set slow [geometric 0.1 0.05 0.1 0.3 0.9 145]
    set late [geometric 15.3 0.05 0.1 0.2 0.9 145]
    split [startup_post::figures pick [pick_log settlepick $slow restart $late]] \n
} -result {{settle_us = 3.641} {settle_restart_us = 3.141} {code_start = 16} {settle_ends_us = 0.3}\
    {settle_0_us = 0.3} {settle_31_us = 0.3} {pulse_us = 0.4} {pulse_gate_mv = -12.5}\
    {pulse_restart_us = 0.4} {pulse_gate_restart_mv = -12.5} {pulse_0_us = 0.4} {pulse_gate_0_mv = -12.5}\
    {pulse_31_us = 0.4} {pulse_gate_31_mv = -12.5} {gate_short_mv = 12.5} {gate_short_ends_mv = 12.5}\
    {final_agree_pct = -0.0002}}

# 10 MHz steady: 10 / 10.051 - 1 = -0.507 %, 10 / 9.949 - 1 = +0.513 %,
# 10 / 10.049 - 1 = -0.488 % and 10 / 9.951 - 1 = +0.492 %
test startup_post-2.3 "a final frequency just past 0.5 % of the steady one fails on either side" -body {
    lmap f {10.051 9.949 10.049 9.951} {
        set out [outcome pick [pick_log f31 $f]]
        if {[string match "code 31 after disabled: *" $out]} {
            regsub {.*by ([-+.0-9]+ %).*} $out {\1}
        } else {
            figure $out final_agree_pct
        }
    }
} -result {{-0.507 %} {+0.513 %} -0.4876 +0.4924}

# 100000 ps / 250 = 400 ps
test startup_post-2.4 "a time step just over 1/D3 of the final period fails" -body {
    set text [pick_log]
    set line [line_of $text {start code 31 }]
    list [outcome pick [edit $text $line [string map {"step_ps 396 " "step_ps 400.01 "} $line]]] \
        [figure [outcome pick [edit $text $line [string map {"step_ps 396 " "step_ps 399.99 "} $line]]] settle_ends_us]
} -result {{code 31 after disabled: time step 400.01 ps is longer than 1/250 of the 100000.0 ps period} 0.3}

test startup_post-2.5 "every expected start, left out in turn, fails, also where the pick is an end" -body {
    set text [pick_log]
    list [outcome pick [without $text {start code 0 }]] [outcome pick [without $text {start code 31 }]] \
        [outcome pick [without $text {start code 16 supply 3.3 after disabled}]] \
        [outcome pick [without $text {start code 16 supply 3.3 after restart}]] \
        [outcome pick [without [pick_log pick 0] {start code 0 supply 3.3 after disabled}]] \
        [outcome pick [without [pick_log pick 31] {start code 31 supply 3.3 after disabled}]]
} -result {{no start at code 0 after disabled} {no start at code 31 after disabled}\
    {no start at code 16 after disabled} {no start at code 16 after restart}\
    {no start at code 0 after disabled} {no start at code 31 after disabled}}

test startup_post-2.6 "every expected point, left out in turn, fails" -body {
    list {*}[lmap code {0 31 16} {outcome pick [without [pick_log] "point code $code "]}] \
        {*}[lmap code {0 31} {outcome pick [without [pick_log pick $code] "point code $code "]}]
} -result {{no point at code 0, 3.30 V} {no point at code 31, 3.30 V} {no point at code 16, 3.30 V}\
    {no point at code 0, 3.30 V} {no point at code 31, 3.30 V}}

# Where the pick is an end, the pick's start from the disabled state is that
# end's, so a second one is a repeat
test startup_post-2.7 "a start repeated or not expected fails" -body {
    set text [pick_log]
    set line [line_of $text {start code 31 }]
    set results [list [outcome pick [edit $text $line "$line\n$line"]] \
        [outcome pick [edit $text $line "$line\n[string map {"code 31 " "code 5 "} $line]"]] \
        [outcome pick [edit $text $line "$line\n[string map {"code 31 supply 3.3 after disabled" "code 31 supply 3.3 after restart"} $line]"]]]
    foreach end {0 31} {
        set text [pick_log pick $end]
        set line [line_of $text "start code $end supply 3.3 after disabled"]
        lappend results [outcome pick [edit $text $line "$line\n$line"]]
    }
    return $results
} -result {{the start at code 31 after disabled appears twice}\
    {a start at code 5 after disabled that the bench does not expect}\
    {a start at code 31 after restart that the bench does not expect}\
    {the start at code 0 after disabled appears twice}\
    {the start at code 31 after disabled appears twice}}

# The pick's first start approaches as code 0 in 2.1 (3.641 us) and the
# other end as code 31 there (3.141 us), then the other way round. The
# pick's restart is flat, and each start has its own aid figures, so the
# end's are seen to come from the pick's start.
test startup_post-2.8 "where the pick is an end, that end's figures are the pick's start, the worse end in both orders" -body {
    set slow [geometric 0.1 0.05 0.1 0.3 0.9 145]
    set fast [geometric 0.1 0.05 0.1 0.2 0.9 145]
    set aid {pulse {settlepick 0.5 restart 0.6 settle0 0.7 settle31 0.8}
             gate {settlepick -20 restart -30 settle0 -40 settle31 -50}}
    set results {}
    foreach {end other} {0 settle31 31 settle0} {
        foreach {first second} [list $slow $fast $fast $slow] {
            set out [outcome pick [pick_log pick $end settlepick $first $other $second {*}$aid]]
            lappend results [lmap name {code_start settle_us settle_ends_us settle_0_us settle_31_us
                pulse_0_us pulse_gate_0_mv pulse_31_us pulse_gate_31_mv gate_short_mv gate_short_ends_mv} {
                    list $name [figure $out $name]
                }]
        }
    }
    join $results \n
} -result [join {
    {{code_start 0} {settle_us 3.641} {settle_ends_us 3.641} {settle_0_us 3.641} {settle_31_us 3.141} {pulse_0_us 0.5} {pulse_gate_0_mv -20} {pulse_31_us 0.8} {pulse_gate_31_mv -50} {gate_short_mv 20} {gate_short_ends_mv 20}}
    {{code_start 0} {settle_us 3.141} {settle_ends_us 3.641} {settle_0_us 3.141} {settle_31_us 3.641} {pulse_0_us 0.5} {pulse_gate_0_mv -20} {pulse_31_us 0.8} {pulse_gate_31_mv -50} {gate_short_mv 20} {gate_short_ends_mv 20}}
    {{code_start 31} {settle_us 3.641} {settle_ends_us 3.641} {settle_0_us 3.141} {settle_31_us 3.641} {pulse_0_us 0.7} {pulse_gate_0_mv -40} {pulse_31_us 0.5} {pulse_gate_31_mv -20} {gate_short_mv 20} {gate_short_ends_mv 20}}
    {{code_start 31} {settle_us 3.141} {settle_ends_us 3.641} {settle_0_us 3.641} {settle_31_us 3.141} {pulse_0_us 0.7} {pulse_gate_0_mv -40} {pulse_31_us 0.5} {pulse_gate_31_mv -20} {gate_short_mv 20} {gate_short_ends_mv 20}}
} \n]

test startup_post-2.9 "a missing, repeated or garbled pick fails" -body {
    set text [pick_log]
    list [outcome pick [without $text pick]] [outcome pick [edit $text "startup pick 16" "startup pick 16\nstartup pick 16"]] \
        [outcome pick [edit $text "startup pick 16" "startup pick 16.5"]] [outcome pick [edit $text "startup pick 16" "startup pick 32"]]
} -result {{the log names 0 codes nearest 10.0 MHz, not one} {the log names 2 codes nearest 10.0 MHz, not one}\
    {the code nearest 10.0 MHz, '16.5', is not a code} {the code nearest 10.0 MHz, '32', is not a code}}

test startup_post-2.10 "garbled start lines fail" -body {
    set text [pick_log]
    set line [line_of $text {start code 31 }]
    lmap {from to} {
        "rises 0.400000000 " "rises nan "
        "rises 0.400000000 " "0.400000000 "
        "en_us 0.1 end_us" "end_us 0.1 en_us"
        "after disabled" "after sleeping"
        "supply 3.3 " "supply 3.6 "
        "code 31 " "code 31.5 "
        "step_ps 396 " "step_ps x "
    } {
        if {[string first $from $line] < 0} {error "no '$from' in the line"}
        outcome pick [edit $text $line [string map [list $from $to] $line]]
    }
} -result {{crossing: 'nan' is not a number}\
    {start line 'start code 31 supply 3.3 after disabled en_us 0.1 end_us 15.1 step_ps 396 pulse_us 0.4 gate_mv -12.5 0.400000000 0.500000000 0.600000000 ...' does not end in its list of rises}\
    {start line 'start code 31 supply 3.3 after disabled end_us 0.1 en_us 15.1 step_ps 396 pulse_us 0.4 gate_mv -12.5 rises 0.400000000 0.500000000 ...': 'end_us' where en_us is expected}\
    {start line 'start code 31 supply 3.3 after sleeping en_us 0.1 end_us 15.1 step_ps 396 pulse_us 0.4 gate_mv -12.5 rises 0.400000000 0.500000000 ...': after 'sleeping' is neither disabled nor restart}\
    {a start at 3.6 V, the bench runs at 3.3 V}\
    {a start at code 31.5: not a code}\
    {start step_ps: 'x' is not a number}}

test startup_post-2.11 "an empty log or one without its supply line fails" -body {
    list [outcome pick ""] [outcome pick [without [pick_log] supply]]
} -result {{the log holds 0 supply lines, not one} {the log holds 0 supply lines, not one}}

# The window must close 0.3 us to 2.0 us after EN; a failed measure in the
# deck would leave another segment's value or a negative one
test startup_post-2.12 "a window closing just outside 0.3 us to 2.0 us fails" -body {
    lmap pulse {0.29 2.01 0.31 1.99 -11.2} {
        set out [outcome pick [pick_log pulse [list restart $pulse]]]
        expr {[string match "code 16 after restart: *" $out] ? [string range $out 23 end] : [figure $out pulse_restart_us]}
    }
} -result {{the start-up aid's window closed 0.29 us after EN rose, outside 0.3 to 2.0 us}\
    {the start-up aid's window closed 2.01 us after EN rose, outside 0.3 to 2.0 us} 0.31 1.99\
    {the start-up aid's window closed -11.2 us after EN rose, outside 0.3 to 2.0 us}}

# Each figure takes its own pair of starts: the pick's two, then codes 0
# and 31, with the other pair's gates far short
test startup_post-2.13 "the start whose gate ends nearest its final voltage sets gate_short_mv and gate_short_ends_mv, in both orders" -body {
    set far {settle0 -60 settle31 -70}
    list [figure [outcome pick [pick_log gate [list settlepick -3.25 restart -40 {*}$far]]] gate_short_mv] \
        [figure [outcome pick [pick_log gate [list settlepick -40 restart -3.25 {*}$far]]] gate_short_mv] \
        [figure [outcome pick [pick_log gate {settlepick -60 restart -70 settle0 -40 settle31 2.5}]] gate_short_ends_mv] \
        [figure [outcome pick [pick_log gate {settlepick -60 restart -70 settle0 2.5 settle31 -40}]] gate_short_ends_mv]
} -result {3.25 3.25 -2.5 -2.5}

# The mode is read before the log, and ends, once a mode of its own, is no
# longer one
test startup_post-2.14 "a mode other than pick fails as such" -body {
    list [outcome both [pick_log]] [outcome ends [pick_log]]
} -result {{the mode must be pick, not 'both'} {the mode must be pick, not 'ends'}}

# Against 10 MHz steady, 10 / 10.02 - 1 = -0.1996 % and 10 / 9.99 - 1 =
# +0.1001 %. The pick's two starts share one point, and final periods
# of 0.1002 and 0.0999 us read 9.98004 and 10.01001 MHz, so -0.1996 % and
# +0.1001 %. The starts not named agree exactly.
test startup_post-2.15 "the final frequency that agrees least sets final_agree_pct, in both orders" -body {
    set long [flat 0.1 0.3 0.1002 145]
    set short [flat 0.1 0.3 0.0999 145]
    set long_restart [flat 15.3 0.3 0.1002 145]
    set short_restart [flat 15.3 0.3 0.0999 145]
    list [figure [outcome pick [pick_log f0 10.02 f31 9.99]] final_agree_pct] \
        [figure [outcome pick [pick_log f0 9.99 f31 10.02]] final_agree_pct] \
        [figure [outcome pick [pick_log settlepick $long restart $short_restart]] final_agree_pct] \
        [figure [outcome pick [pick_log settlepick $short restart $long_restart]] final_agree_pct] \
        [figure [outcome pick [pick_log f0 9.99 restart $long_restart]] final_agree_pct] \
        [figure [outcome pick [pick_log f0 10.02 restart $short_restart]] final_agree_pct]
} -result {-0.1996 -0.1996 -0.1996 -0.1996 -0.1996 -0.1996}

# Periods of 0.2 us from 0.3 us after EN until the settle time, then of
# 0.1 us to the end of a 15 us segment
proc slow_start {en settle} {
    set rises {}
    for {set t 0.3} {$t < $settle - 1e-9} {set t [expr {$t + 0.2}]} {lappend rises [expr {$en + $t}]}
    for {set t $settle} {$t <= 14.95} {set t [expr {$t + 0.1}]} {lappend rises [expr {$en + $t}]}
    lmap r $rises {format %.9f $r}
}

# A start that settles at 4.9 us has a 15 us segment, 3.06 times that, and
# 100 periods of 0.1 us after it. At 5.1 us three times is 15.3 us, longer
# than the segment.
test startup_post-2.16 "a start that settles at 4.9 us in its 15 us segment passes, one at 5.1 us fails" -body {
    set early [outcome pick [pick_log settlepick [slow_start 0.1 4.9]]]
    list [figure $early settle_us] [figure $early final_agree_pct] [outcome pick [pick_log settlepick [slow_start 0.1 5.1]]]
} -result {4.9 +0.0000 {code 16 after disabled: the segment lasts 15.000 us, less than three times the settle time of 5.100 us}}

test startup_post-2.17 "a missing, repeated or garbled step_div_start or step_div, or one of 249, fails" -body {
    set text [pick_log]
    set line "startup step_div_start 250"
    list [outcome pick [edit $text "$line\n" ""]] [outcome pick [edit $text $line "$line\n$line"]] \
        [outcome pick [edit $text $line "startup step_div_start 25O"]] \
        [outcome pick [edit $text $line "startup step_div_start 249"]] \
        [figure [outcome pick [edit $text $line "startup step_div_start 251"]] code_start] \
        [outcome pick [edit $text "startup step_div 250\n" ""]] \
        [outcome pick [edit $text "startup step_div 250\n" "startup step_div 249\n"]]
} -result {{the log holds 0 step_div_start lines, not one} {the log holds 2 step_div_start lines, not one}\
    {step_div_start '25O' is not a whole number} {the deck reads at 1/249 of the period, coarser than 1/250} 16\
    {the log holds 0 step_div lines, not one} {the deck reads at 1/249 of the period, coarser than 1/250}}

# A start is judged against its own step_div_start, never the points'
# step_div: at 1/500 the limit is 100000 ps / 500 = 200 ps, and a start at
# 396 ps passes where the points are read at 1/500. The pick's first start
# is judged first.
test startup_post-2.18 "a start step just over 1/D3 fails, whatever the points' step_div" -body {
    list [outcome pick [pick_log div_start 500]] [figure [outcome pick [pick_log div_start 500 step 200]] settle_ends_us] \
        [outcome pick [pick_log div_start 500 step 200.01]] [figure [outcome pick [pick_log div 500]] settle_ends_us]
} -result {{code 16 after disabled: time step 396 ps is longer than 1/500 of the 100000.0 ps period} 0.3\
    {code 16 after disabled: time step 200.01 ps is longer than 1/500 of the 100000.0 ps period} 0.3}

test startup_post-2.19 "the log must hold IS at exactly 32 codes" -body {
    list [outcome pick [edit [pick_log] "codes 32" "codes 31"]] [outcome pick [edit [pick_log] "codes 32" "codes 33"]] \
        [outcome pick [edit [pick_log] "codes 32" "codes 2"]]
} -result {{the sweep of IS holds 31 codes, not 32} {the sweep of IS holds 33 codes, not 32} {the sweep of IS holds 2 codes, not 32}}

# Exit status and output of startup_post.tcl run as a program
proc run_post {args} {
    set failed [catch {exec [info nameofexecutable] $::post {*}$args 2>@1} output options]
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {return -options $options $output}
        set status $code
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

test startup_post-3.1 "run as a program: a good log exits 0, a missing or garbled one exits 1" -setup {
    set dir [makeDirectory startup_post_logs]
    set good [file join $dir good.log]
    set bad [file join $dir bad.log]
    set channel [open $good w]; puts $channel [pick_log]; close $channel
    set channel [open $bad w]; puts $channel [without [pick_log] {start code 0 }]; close $channel
} -body {
    set none [run_post pick [file join $dir none.log]]
    list [lindex [run_post pick $good] 0] [list [lindex $none 0] [string map [list $dir/ ""] [lindex $none 1]]] \
        [run_post pick $bad] [run_post ends $good] [run_post $good]
} -cleanup {
    removeDirectory startup_post_logs
} -result {0 {1 {startup_post: none.log cannot be read}} {1 {startup_post: no start at code 0 after disabled}}\
    {2 {startup_post: the mode must be pick}} {2 {startup_post: the mode must be pick}}}

array set env $saved_vdd
cleanupTests
