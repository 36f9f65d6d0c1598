# Figures of the trim, trim_ends and current benches from logs of known content (benches/ring_post.tcl)

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
set post [file join $top benches ring_post.tcl]
set cases [file join $top tests cases ringosc post]
source $post

# The corner's supply comes from the environment of a sign-off run. We
# clear it for the whole file and put it back at the end, so that a test
# run from a sign-off shell reads the logs the same way.
set saved_vdd [array get env SIGNOFF_VDD]
unset -nocomplain env(SIGNOFF_VDD)

proc case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# Replace pieces of a log, each found exactly once. An edit that matched
# nothing would leave a good log behind and let a failure test pass.
proc edit {text args} {
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {error "the edit finds '$from' $count times"}
        set text [string map [list $from $to] $text]
    }
    return $text
}

# the point line of a code at a supply as the deck printed it
proc point_of {text bench code supply} {
    if {![regexp -line "^$bench point code $code supply $supply .*\$" $text line]} {
        error "no $bench point at code $code, $supply V in the case"
    }
    return $line
}

# a log with fields of one point changed
proc with_point {text bench code supply args} {
    set line [point_of $text $bench $code $supply]
    set changed $line
    foreach {key value} $args {
        if {![regsub " $key \\S*" $changed " $key $value" changed]} {error "no $key in '$line'"}
    }
    edit $text $line $changed
}

proc without_point {text bench code supply} {
    edit $text "[point_of $text $bench $code $supply]\n" ""
}

proc repeat_point {text bench code supply} {
    set line [point_of $text $bench $code $supply]
    edit $text $line "$line\n$line"
}

# a point line of settled windows and a step a little under period/2000
proc point_line {bench code supply f {extra ""}} {
    format "%s point code %d supply %s f_mhz %.6g fa_mhz %.6g fb_mhz %.6g step_ps %.6g period_ps %.6g%s" \
        $bench $code $supply $f $f $f [expr {1e6 / $f / 2020}] [expr {1e6 / $f}] $extra
}

# the figures, or the message of the failure
proc outcome {bench text} {
    catch {ring_post::$bench $text} result
    return $result
}

# every value of a figure in the output
proc figure {output name} {
    lmap {-> value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {set value}
}

# Exit status and output of ring_post.tcl run as a program
proc run_post {args} {
    set failed [catch {exec [info nameofexecutable] $::post {*}$args 2>@1} output options]
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {return -options $options $output}
        set status $code
        # exec adds this line of its own to the output
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $status $output
}

# Sweeps

proc good_sweep {} {
    regexp {"trim is_ua ([^"]*)"} [case trim_3v3.txt] -> sweep
    return $sweep
}

# the good sweep with the step above each code raised by a percentage
proc bumped {args} {
    set sweep [good_sweep]
    foreach {code pct} $args {
        for {set above [expr {$code + 1}]} {$above < 32} {incr above} {
            lset sweep $above [expr {[lindex $sweep $above] * (1 + $pct / 100.0)}]
        }
    }
    lmap value $sweep {format %.6g $value}
}

# The 3.3 V log with another sweep, the pairs the deck printed and a
# corner point at each code those pairs call for, f following IS^1.167
proc trim_with_sweep {sweep printed} {
    if {[llength $sweep] != 32} {error "a case sweep of [llength $sweep] codes"}
    set text [case trim_3v3.txt]
    regsub -all -line {^trim pair .*\n} $text "" text
    regsub -all -line {^trim point code \d+ supply 3.3 .*\n} $text "" text
    set pairs [join [lmap code $printed {list trim pair $code}] \n]
    regsub {"trim is_ua [^"]*"} $text "\"trim is_ua [join $sweep]\"\n$pairs" text

    set codes [lsort -unique -integer [list 0 31 {*}$printed {*}[lmap code $printed {expr {$code + 1}}]]]
    set points [lmap code $codes {
        point_line trim $code 3.3 [expr {7.64951 * (double([lindex $sweep $code]) / [lindex $sweep 0]) ** 1.167}]
    }]
    edit $text "Note: Simulation" "[join $points \n]\nNote: Simulation"
}

# the current log with its points replaced by {code f_mhz idd_ua} each
proc current_with {points} {
    set text [case current_3v3.txt]
    regsub -all -line {^current point .*\n} $text "" text
    set lines [lmap point $points {
        lassign $point code f idd
        point_line current $code 3.3 $f " idd_ua $idd"
    }]
    edit $text "Note: Simulation" "[join $lines \n]\nNote: Simulation"
}

# 1. trim figures of good logs

# At 3.3 V the pairs are codes 0 and 30:
#   step at code 0   7.77007 / 7.64951 = 1.0157605
#   step at code 30  12.3833 / 12.1912 = 1.0157573
# The widest window is code 31, 1 - 12.3829 / 12.3837 = 6.460e-5.
test ring_post-1.1 "the figures of the 3.3 V log are those worked by hand" -body {
    split [ring_post::trim [case trim_3v3.txt]] \n
} -result {{fmin_mhz = 7.64951} {fmax_mhz = 12.3833} {step_max_pct = 1.57605} {window_max_pct = 0.0065}}

# At 3.0 V the larger step is at code 30:
#   step at code 0   7.09719 / 6.98712 = 1.0157533
#   step at code 30  11.3084 / 11.133  = 1.0157550
# The widest window is code 30, 1 - 11.1326 / 11.1334 = 7.186e-5.
test ring_post-1.2 "the figures of the 3.0 V log are those worked by hand" -body {
    split [ring_post::trim [case trim_3v0.txt]] \n
} -result {{fmin_mhz = 6.98712} {fmax_mhz = 11.3084} {step_max_pct = 1.5755} {window_max_pct = 0.0072}}

test ring_post-1.3 "points at 3.3 or 3.6 V in the 3.0 V log are not expected and fail" -body {
    set text [case trim_3v0.txt]
    set end [point_of $text trim 31 3]
    lmap {code supply} {0 3.3 31 3.3 0 3.6 31 3.6} {
        outcome trim [edit $text $end "$end\n[point_line trim $code $supply 9.5]"]
    }
} -result {{a point at code 0, 3.30 V that the bench does not expect}\
    {a point at code 31, 3.30 V that the bench does not expect}\
    {a point at code 0, 3.60 V that the bench does not expect}\
    {a point at code 31, 3.60 V that the bench does not expect}}

test ring_post-1.4 "run as a program on the 3.3 V log it prints the library's figures and exits 0" -body {
    lassign [run_post trim [file join $cases trim_3v3.txt]] status output
    list $status [expr {$output eq [ring_post::trim [case trim_3v3.txt]]}] [llength [split $output \n]]
} -result {0 1 4}

# SIGNOFF_VDD may differ from the log's supply by 1e-6 V
test ring_post-1.5 "SIGNOFF_VDD equal to the log's supply passes" -body {
    set found {}
    foreach {vdd name} {3.3 trim_3v3.txt 3.30 trim_3v3.txt 3.3000005 trim_3v3.txt 3.0 trim_3v0.txt} {
        set env(SIGNOFF_VDD) $vdd
        lappend found [lindex [split [outcome trim [case $name]] \n] 0]
    }
    set found
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result {{fmin_mhz = 7.64951} {fmin_mhz = 7.64951} {fmin_mhz = 7.64951} {fmin_mhz = 6.98712}}

# 2. expected points

test ring_post-2.1 "every expected point of the 3.3 V log, left out in turn, fails" -body {
    set text [case trim_3v3.txt]
    lmap code {0 1 30 31} {
        outcome trim [without_point $text trim $code 3.3]
    }
} -result {{no point at code 0, 3.30 V} {no point at code 1, 3.30 V} {no point at code 30, 3.30 V}\
    {no point at code 31, 3.30 V}}

test ring_post-2.2 "every expected point of the 3.0 V log, left out in turn, fails" -body {
    set text [case trim_3v0.txt]
    lmap code {0 1 30 31} {
        outcome trim [without_point $text trim $code 3]
    }
} -result {{no point at code 0, 3.00 V} {no point at code 1, 3.00 V} {no point at code 30, 3.00 V}\
    {no point at code 31, 3.00 V}}

test ring_post-2.3 "a point printed twice fails" -body {
    set text [case trim_3v3.txt]
    list [outcome trim [repeat_point $text trim 30 3.3]] [outcome trim [repeat_point $text trim 0 3.3]]
} -result {{point at code 30, 3.30 V appears twice} {point at code 0, 3.30 V appears twice}}

test ring_post-2.4 "a point the bench does not expect fails" -body {
    set text [case trim_3v3.txt]
    set end [point_of $text trim 31 3.3]
    lmap {code supply} {15 3.3 2 3.6 0 3.45} {
        outcome trim [edit $text $end "$end\n[point_line trim $code $supply 9.5]"]
    }
} -result {{a point at code 15, 3.30 V that the bench does not expect}\
    {a point at code 2, 3.60 V that the bench does not expect}\
    {a point at code 0, 3.45 V that the bench does not expect}}

# The trim deck measures at its own supply only. A point at 3.0 or 3.6 V
# is not expected, whether it holds that end's value or the corner's.
test ring_post-2.5 "codes 0 and 31 at 3.0 or 3.6 V in the 3.3 V log fail" -body {
    set text [case trim_3v3.txt]
    set end [point_of $text trim 31 3.3]
    lmap {code supply f} {0 3.0 7.31264 31 3.0 11.8402 0 3.6 7.95713 31 3.6 12.8817 0 3 7.64951 31 3.60 12.3833} {
        outcome trim [edit $text $end "$end\n[point_line trim $code $supply $f]"]
    }
} -result {{a point at code 0, 3.00 V that the bench does not expect}\
    {a point at code 31, 3.00 V that the bench does not expect}\
    {a point at code 0, 3.60 V that the bench does not expect}\
    {a point at code 31, 3.60 V that the bench does not expect}\
    {a point at code 0, 3.00 V that the bench does not expect}\
    {a point at code 31, 3.60 V that the bench does not expect}}

test ring_post-2.6 "a corner point moved to another supply fails" -body {
    set text [case trim_3v3.txt]
    list [outcome trim [with_point $text trim 0 3.3 supply 3.0]] [outcome trim [with_point $text trim 31 3.3 supply 3.6]]
} -result {{no point at code 0, 3.30 V} {no point at code 31, 3.30 V}}

test ring_post-2.7 "an ends log read as a trim log, or a trim log as an ends log, fails" -body {
    list [outcome trim [case ends_3v0.txt]] [outcome ends [case trim_3v0.txt]]
} -result {{the log holds 0 supply lines, not one} {the log holds 0 supply lines, not one}}

# 3. garbled numbers

test ring_post-3.1 "a value of a point that is nan, inf or garbled fails" -body {
    set text [case trim_3v3.txt]
    set found {}
    foreach value {nan inf -nan 7.6495l 7.64951e 7,64951} {
        lappend found [string match "*not a number" [outcome trim [with_point $text trim 0 3.3 f_mhz $value]]]
    }
    foreach key {fa_mhz fb_mhz step_ps period_ps} {
        lappend found [string match "*not a number" [outcome trim [with_point $text trim 31 3.3 $key nan]]]
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test ring_post-3.2 "a measurement that printed no value fails" -body {
    outcome trim [with_point [case trim_3v3.txt] trim 0 3.3 fb_mhz ""]
} -result {point fb_mhz: '' is not a number}

test ring_post-3.3 "a garbled value in the sweep or the supply line fails" -body {
    set text [case trim_3v3.txt]
    list [outcome trim [edit $text " 6.32372 " " nan "]] \
        [outcome trim [edit $text " 6.32372 " " 6.323x2 "]] \
        [outcome trim [edit $text "trim supply 3.3 " "trim supply 3.3V "]] \
        [outcome trim [edit $text "trim supply 3.3 " "trim supply nan "]]
} -result {{current sweep: 'nan' is not a number} {current sweep: '6.323x2' is not a number}\
    {supply: '3.3V' is not a number} {supply: 'nan' is not a number}}

test ring_post-3.4 "a code outside 0 to 31 or not whole fails" -body {
    set text [case trim_3v3.txt]
    lmap code {32 -1 1.5} {
        outcome trim [with_point $text trim 1 3.3 code $code]
    }
} -result {{point at code 32: not a code} {point at code -1: not a code} {point at code 1.5: not a code}}

test ring_post-3.5 "a time step of zero or below fails" -body {
    set text [case trim_3v3.txt]
    lmap step {0 -64.7069} {
        string match "code 0 at 3.30 V: *" [outcome trim [with_point $text trim 0 3.3 step_ps $step]]
    }
} -result {1 1}

test ring_post-3.6 "a frequency or period of zero or below fails" -body {
    set text [case trim_3v3.txt]
    lmap {key value} {f_mhz 0 fa_mhz -7.64959 fb_mhz 0 period_ps -130727} {
        outcome trim [with_point $text trim 0 3.3 $key $value]
    }
} -result {{code 0 at 3.30 V: f_mhz 0 is not above zero} {code 0 at 3.30 V: fa_mhz -7.64959 is not above zero}\
    {code 0 at 3.30 V: fb_mhz 0 is not above zero} {code 0 at 3.30 V: period_ps -130727 is not above zero}}

# 4. limits and the worst of several points

# 10.00501 / 10 and 9.99499 / 10 are 5.01e-4 from 1, just past the 5e-4
# limit; 10.00499 and 9.99501 are 4.99e-4 from it.
test ring_post-4.1 "windows just over 0.05 % apart fail and just under pass, either one the faster" -body {
    set text [case trim_3v3.txt]
    lmap fb {10.00501 10.00499 9.99499 9.99501} {
        set result [outcome trim [with_point $text trim 30 3.3 fa_mhz 10 fb_mhz $fb]]
        if {[string match "code 30 at 3.30 V: *had not settled" $result]} {
            set result fails
        } else {
            set result [figure $result window_max_pct]
        }
        set result
    }
} -result {fails 0.0499 fails 0.0499}

test ring_post-4.2 "the widest window is read wherever it is" -body {
    set text [case trim_3v3.txt]
    lmap {first last} {10.003 9.996 9.996 10.003} {
        set changed [with_point $text trim 0 3.3 fa_mhz 10 fb_mhz $first]
        figure [ring_post::trim [with_point $changed trim 31 3.3 fa_mhz 10 fb_mhz $last]] window_max_pct
    }
} -result {0.0400 0.0400}

# 130727 ps / 2000 = 65.3635 ps; 65.3636 ps is 1.5e-6 longer
test ring_post-4.3 "a time step of exactly period/2000 passes and one just longer fails" -body {
    set text [case trim_3v3.txt]
    lmap step {65.3635 65.3636} {
        outcome trim [with_point $text trim 0 3.3 step_ps $step]
    }
} -match glob -result {{fmin_mhz = 7.64951*} {code 0 at 3.30 V: time step 65.3636 ps is longer than a two-thousandth of the 130727 ps period}}

test ring_post-4.4 "the least and greatest corner frequencies are read at any of the expected codes" -body {
    set text [case trim_3v3.txt]
    set text [with_point $text trim 0 3.3 f_mhz 7.9]
    set text [with_point $text trim 1 3.3 f_mhz 7.5]
    set text [with_point $text trim 30 3.3 f_mhz 12.5]
    set output [ring_post::trim $text]
    list [figure $output fmin_mhz] [figure $output fmax_mhz]
} -result {7.5 12.5}

# 7.8 / 7.64951 = 1.0196732 beats 12.3833 / 12.1912 at code 30, and
# 12.45 / 12.1912 = 1.0212284 beats 7.77007 / 7.64951 at code 0
test ring_post-4.5 "the larger frequency step of the two pairs is read, at either pair" -body {
    set text [case trim_3v3.txt]
    list [figure [ring_post::trim [with_point $text trim 1 3.3 f_mhz 7.8]] step_max_pct] \
        [figure [ring_post::trim [with_point $text trim 31 3.3 f_mhz 12.45]] step_max_pct]
} -result {1.96732 2.12284}

# 12 and 13 MHz windows are 8.3 % apart
test ring_post-4.6 "windows printed as whole numbers are compared as real numbers" -body {
    outcome trim [with_point [case trim_3v3.txt] trim 30 3.3 fa_mhz 12 fb_mhz 13]
} -match glob -result "code 30 at 3.30 V: the two 10-period windows differ by 8.333 %*had not settled"

# 9 / 8 is a step of 12.5 %
test ring_post-4.7 "a frequency step between whole-number frequencies is read as a real number" -body {
    set text [with_point [case trim_3v3.txt] trim 0 3.3 f_mhz 8]
    figure [ring_post::trim [with_point $text trim 1 3.3 f_mhz 9]] step_max_pct
} -result 12.5

# 5. pairs of the largest IS steps

test ring_post-5.1 "pairs printed by the deck that the sweep does not give fail" -body {
    set text [case trim_3v3.txt]
    list [outcome trim [edit $text "trim pair 0\n" "trim pair 1\n"]] \
        [outcome trim [edit $text "trim pair 30\n" ""]] \
        [outcome trim [edit $text "trim pair 0\n" "trim pair 0\ntrim pair 29\n"]]
} -result {{the deck chose the pairs at codes 30, 1, the current sweep gives 30, 0}\
    {the deck chose the pairs at codes 0, the current sweep gives 30, 0}\
    {the deck chose the pairs at codes 30, 0, 29, the current sweep gives 30, 0}}

# The good sweep's largest steps are about 1.35 %; raising the step
# above code 7, 15 or 22 by 0.3 to 1 % puts it well ahead of the rest.
test ring_post-5.2 "the two largest IS steps are found in either order of size, not the third" -body {
    set found {}
    foreach {bumps pairs third} {
        {7 1.0 22 0.6 15 0.3} {7 22} 15
        {7 0.6 22 1.0 15 0.3} {22 7} 15
        {7 0.3 22 1.0 15 0.6} {22 15} 7
    } {
        set sweep [bumped {*}$bumps]
        lappend found [lindex [split [outcome trim [trim_with_sweep $sweep $pairs]] \n] 0] \
            [string match "the deck chose*" [outcome trim [trim_with_sweep $sweep [list [lindex $pairs 0] $third]]]]
    }
    set found
} -result {{fmin_mhz = 7.64951} 1 {fmin_mhz = 7.64951} 1 {fmin_mhz = 7.64951} 1}

test ring_post-5.3 "largest steps at adjacent codes expect the three codes they span" -body {
    set sweep [bumped 7 1.0 8 0.6]
    set text [trim_with_sweep $sweep {7 8}]
    list [regexp -all -line {^trim point code \d+ supply 3.3 } $text] [lindex [split [outcome trim $text] \n] 0] \
        [outcome trim [without_point $text trim 9 3.3]]
} -result {5 {fmin_mhz = 7.64951} {no point at code 9, 3.30 V}}

# Steps of exactly 5/4 (6.5 to 8.125, 4.5 to 5.625, 12.5 to 15.625) and
# 11/8 (8.5 to 11.6875), all others under 1.19
test ring_post-5.4 "a pair tied with the second largest step is accepted at either code" -body {
    set second_tied {5.05 5.1 5.2 5.4 5.6 5.8 6.5 8.125 8.2 8.3 8.4 8.45 8.5
                     11.6875 11.75 11.8 11.9 12.1 12.2 12.3 12.5
                     15.625 15.7 15.8 15.9 16.1 16.2 16.3 16.4 16.6 16.8 17.1}
    set three_tied {3.6 3.7 3.8 4.5 5.625 5.9 6.5 8.125 8.2 8.3 8.4 8.6 8.8 9.1 9.3 9.6 9.9
                    10.2 10.6 11.1 12.5 15.625 15.7 15.8 15.9 16.1 16.2 16.3 16.4 16.6 16.8 17.1}
    lmap {sweep pairs} [list $second_tied {12 6} $second_tied {12 20} $three_tied {3 6} $three_tied {3 20}] {
        lindex [split [outcome trim [trim_with_sweep $sweep $pairs]] \n] 0
    }
} -result {{fmin_mhz = 7.64951} {fmin_mhz = 7.64951} {fmin_mhz = 7.64951} {fmin_mhz = 7.64951}}

# ngspice prints 7.00000 as 7, and Tcl divides two such words as integers
# (11 / 8 = 1). Steps here are 5/4 at codes 6 and 20 and 11/8 at code 12.
test ring_post-5.5 "IS values printed as whole numbers give the same pairs" -body {
    set sweep {5 5.1 5.2 5.4 5.6 5.8 6 7.5 7.6 7.7 7.8 7.9 8 11 11.1 11.2 11.4 11.5 11.7 11.8 12
               15 15.2 15.4 15.6 15.8 16 16.2 16.4 16.6 16.8 17}
    lindex [split [outcome trim [trim_with_sweep $sweep {12 6}]] \n] 0
} -result {fmin_mhz = 7.64951}

# 6. sweep, supply and the log itself

test ring_post-6.1 "a sweep of 31 or 33 codes fails" -body {
    set text [case trim_3v3.txt]
    list [outcome trim [edit $text " 9.428\"" "\""]] [outcome trim [edit $text " 9.428\"" " 9.428 9.55\""]]
} -result {{the current sweep holds 31 codes, not 32} {the current sweep holds 33 codes, not 32}}

test ring_post-6.2 "no sweep, two sweeps, no supply line, two supply lines or 31 codes on it fail" -body {
    set text [case trim_3v3.txt]
    regexp -line {^"trim is_ua .*"$} $text sweep
    list [outcome trim [edit $text "$sweep\n" ""]] \
        [outcome trim [edit $text $sweep "$sweep\n$sweep"]] \
        [outcome trim [edit $text "trim supply 3.3 codes 32\n" ""]] \
        [outcome trim [edit $text "trim supply 3.3 codes 32" "trim supply 3.3 codes 32\ntrim supply 3.3 codes 32"]] \
        [outcome trim [edit $text "trim supply 3.3 codes 32" "trim supply 3.3 codes 31"]]
} -result {{the log holds 0 current sweeps, not one} {the log holds 2 current sweeps, not one}\
    {the log holds 0 supply lines, not one} {the log holds 2 supply lines, not one}\
    {the DC sweep holds 31 codes, not 32}}

test ring_post-6.3 "SIGNOFF_VDD other than the log's supply fails" -body {
    set found {}
    foreach {vdd name} {3.0 trim_3v3.txt 3.6 trim_3v3.txt 3.300002 trim_3v3.txt 3.3 trim_3v0.txt} {
        set env(SIGNOFF_VDD) $vdd
        lappend found [outcome trim [case $name]]
    }
    set found
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result {{the deck ran at 3.3 V, the corner is at 3.0 V} {the deck ran at 3.3 V, the corner is at 3.6 V}\
    {the deck ran at 3.3 V, the corner is at 3.300002 V} {the deck ran at 3 V, the corner is at 3.3 V}}

test ring_post-6.4 "an empty log fails" -body {
    list [outcome trim ""] [outcome current ""]
} -result {{the log holds 0 supply lines, not one} {the log holds 0 supply lines, not one}}

test ring_post-6.5 "run as a program, a missing or empty log exits 1 with a message" -setup {
    set empty [file join [tcltest::temporaryDirectory] ring_post_empty_[pid].log]
    close [open $empty w]
} -body {
    set missing [file join [tcltest::temporaryDirectory] ring_post_missing_[pid].log]
    list [run_post trim $missing] [run_post trim $empty]
} -cleanup {
    file delete $empty
} -match glob -result {{1 {ring_post: *ring_post_missing_*.log cannot be read}}\
    {1 {ring_post: trim: the log holds 0 supply lines, not one}}}

test ring_post-6.6 "run as a program, a broken log exits 1 and prints no figure" -setup {
    set damaged [file join [tcltest::temporaryDirectory] ring_post_damaged_[pid].log]
    set channel [open $damaged w]
    puts -nonewline $channel [without_point [case trim_3v3.txt] trim 31 3.3]
    close $channel
} -body {
    run_post trim $damaged
} -cleanup {
    file delete $damaged
} -result {1 {ring_post: trim: no point at code 31, 3.30 V}}

# 7. current bench

# 10 - 9.95462 = 0.04538 below against 10.1079 - 10 = 0.1079 above
test ring_post-7.1 "the nearer bracketing code is the lower one, with its own current" -body {
    split [ring_post::current [case current_3v3.txt]] \n
} -result {{idd_ua = 21.0987} {code_cal = 13} {f_cal_mhz = 9.95462}}

# 10 - 9.87 = 0.13 below against 0.1079 above
test ring_post-7.2 "the nearer bracketing code is the upper one, with its own current" -body {
    split [ring_post::current [with_point [case current_3v3.txt] current 13 3.3 f_mhz 9.87]] \n
} -result {{idd_ua = 21.3542} {code_cal = 14} {f_cal_mhz = 10.1079}}

test ring_post-7.3 "points in the order of a walk up from below give the same picks" -body {
    set text [case current_3v3.txt]
    set lines [regexp -all -line -inline {^current point .*$} $text]
    regsub -all -line {^current point .*\n} $text "" reversed
    set reversed [edit $reversed "Note: Simulation" "[join [lreverse $lines] \n]\nNote: Simulation"]
    list [figure [ring_post::current $reversed] code_cal] \
        [figure [ring_post::current [with_point $reversed current 13 3.3 f_mhz 9.87]] code_cal]
} -result {13 14}

# 9.875 and 10.125 are both exactly 0.125 from 10 in binary
test ring_post-7.4 "bracketing codes equally far from 10 MHz give the lower code" -body {
    set text [with_point [case current_3v3.txt] current 13 3.3 f_mhz 9.875]
    split [ring_post::current [with_point $text current 14 3.3 f_mhz 10.125]] \n
} -result {{idd_ua = 21.0987} {code_cal = 13} {f_cal_mhz = 9.875}}

test ring_post-7.5 "code 0 at or above 10 MHz stands alone, just under it does not" -body {
    list [outcome current [current_with {{2 10.31 20.61} {1 10.16 20.36} {0 10.02 20.11}}]] \
        [outcome current [current_with {{0 10 20.1}}]] \
        [outcome current [current_with {{0 9.99999 20.1}}]]
} -result {{idd_ua = 20.11
code_cal = 0
f_cal_mhz = 10.02} {idd_ua = 20.1
code_cal = 0
f_cal_mhz = 10} {no two adjacent measured codes bracket 10.0 MHz}}

test ring_post-7.6 "code 31 under 10 MHz stands alone, at 10 MHz it does not" -body {
    list [outcome current [current_with {{29 9.71 24.22} {30 9.82 24.47} {31 9.93 24.71}}]] \
        [outcome current [current_with {{31 9.99999 24.8}}]] \
        [outcome current [current_with {{31 10 24.8}}]]
} -result {{idd_ua = 24.71
code_cal = 31
f_cal_mhz = 9.93} {idd_ua = 24.8
code_cal = 31
f_cal_mhz = 9.99999} {no two adjacent measured codes bracket 10.0 MHz}}

test ring_post-7.7 "codes that do not bracket 10 MHz, or bracket it with a gap, fail" -body {
    set text [case current_3v3.txt]
    list [outcome current [without_point $text current 13 3.3]] \
        [outcome current [without_point $text current 14 3.3]] \
        [outcome current [with_point $text current 13 3.3 f_mhz 10.01]]
} -result {{no two adjacent measured codes bracket 10.0 MHz} {no two adjacent measured codes bracket 10.0 MHz}\
    {no two adjacent measured codes bracket 10.0 MHz}}

test ring_post-7.8 "a point at another supply fails" -body {
    outcome current [with_point [case current_3v3.txt] current 15 3.3 supply 3.6]
} -result {a point at 3.60 V, the bench runs at 3.3 V}

test ring_post-7.9 "an unsettled point fails, picked or not" -body {
    set text [case current_3v3.txt]
    list [outcome current [with_point $text current 16 3.3 fa_mhz 10.418 fb_mhz 10.4243]] \
        [outcome current [with_point $text current 13 3.3 fa_mhz 9.952 fb_mhz 9.9572]]
} -result {{code 16 at 3.30 V: the two 10-period windows differ by 0.060 %, more than 0.05 %, so the oscillator had not settled}\
    {code 13 at 3.30 V: the two 10-period windows differ by 0.052 %, more than 0.05 %, so the oscillator had not settled}}

test ring_post-7.10 "no point, a garbled current or SIGNOFF_VDD off the bench's supply fails" -body {
    set text [case current_3v3.txt]
    set found [list [outcome current [current_with {}]] [outcome current [with_point $text current 13 3.3 idd_ua nan]]]
    set env(SIGNOFF_VDD) 3.0
    lappend found [outcome current $text]
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result {{the log holds no measured point} {point idd_ua: 'nan' is not a number}\
    {the deck ran at 3.3 V, the corner is at 3.0 V}}

test ring_post-7.11 "run as a program on the current log it prints the figures and exits 0" -body {
    run_post current [file join $cases current_3v3.txt]
} -result {0 {idd_ua = 21.0987
code_cal = 13
f_cal_mhz = 9.95462}}

# 8. ends bench

# The 3.0 V log gives f(0) and f(31) as they were printed. The wider window
# is code 31, 1 - 11.3081 / 11.3087 = 5.306e-5, against 1.717e-5 at code 0.
test ring_post-8.1 "the figures of the 3.0 V ends log are those worked by hand" -body {
    split [ring_post::ends [case ends_3v0.txt]] \n
} -result {{fmin_mhz = 6.98712} {fmax_mhz = 11.3084} {window_max_pct = 0.0053}}

# the 3.0 V log moved to another supply, with its own values
proc ends_at {supply} {
    set text [case ends_3v0.txt]
    set text [edit $text "ends supply 3 codes 32" "ends supply $supply codes 32"]
    set text [with_point $text ends 0 3 supply $supply]
    with_point $text ends 31 3 supply $supply
}

test ring_post-8.2 "the log at 3.6 V and SIGNOFF_VDD equal to the log's supply pass" -body {
    set found [list [ring_post::ends [ends_at 3.6]]]
    foreach {vdd text} [list 3.0 [case ends_3v0.txt] 3 [case ends_3v0.txt] 3.0000005 [case ends_3v0.txt] \
                            3.6 [ends_at 3.6] 3.60 [ends_at 3.6]] {
        set env(SIGNOFF_VDD) $vdd
        lappend found [lindex [split [outcome ends $text] \n] 0]
    }
    set found
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result {{fmin_mhz = 6.98712
fmax_mhz = 11.3084
window_max_pct = 0.0053} {fmin_mhz = 6.98712} {fmin_mhz = 6.98712} {fmin_mhz = 6.98712}\
    {fmin_mhz = 6.98712} {fmin_mhz = 6.98712}}

test ring_post-8.3 "run as a program on the ends log it prints the library's figures and exits 0" -body {
    lassign [run_post ends [file join $cases ends_3v0.txt]] status output
    list $status [expr {$output eq [ring_post::ends [case ends_3v0.txt]]}] [llength [split $output \n]]
} -result {0 1 3}

test ring_post-8.4 "code 0 or 31 left out, or both, fails" -body {
    set text [case ends_3v0.txt]
    list [outcome ends [without_point $text ends 0 3]] [outcome ends [without_point $text ends 31 3]] \
        [outcome ends [without_point [without_point $text ends 0 3] ends 31 3]]
} -result {{no point at code 0, 3.00 V} {no point at code 31, 3.00 V} {no point at code 0, 3.00 V}}

test ring_post-8.5 "a point printed twice fails" -body {
    set text [case ends_3v0.txt]
    list [outcome ends [repeat_point $text ends 0 3]] [outcome ends [repeat_point $text ends 31 3]]
} -result {{point at code 0, 3.00 V appears twice} {point at code 31, 3.00 V appears twice}}

test ring_post-8.6 "a code other than 0 and 31 fails" -body {
    set text [case ends_3v0.txt]
    set end [point_of $text ends 31 3]
    lmap code {1 15 30} {
        outcome ends [edit $text $end "$end\n[point_line ends $code 3 9.5]"]
    }
} -result {{a point at code 1, 3.00 V that the bench does not expect}\
    {a point at code 15, 3.00 V that the bench does not expect}\
    {a point at code 30, 3.00 V that the bench does not expect}}

test ring_post-8.7 "a point at another supply fails, added or in place of the own one" -body {
    set text [case ends_3v0.txt]
    set end [point_of $text ends 31 3]
    list [outcome ends [edit $text $end "$end\n[point_line ends 0 3.3 7.64951]"]] \
        [outcome ends [edit $text $end "$end\n[point_line ends 31 3.6 12.3041]"]] \
        [outcome ends [edit $text $end "$end\n[point_line ends 31 3.01 11.31]"]] \
        [outcome ends [with_point $text ends 31 3 supply 3.6]] \
        [outcome ends [with_point $text ends 0 3 supply 3.3]]
} -result {{a point at code 0, 3.30 V that the bench does not expect}\
    {a point at code 31, 3.60 V that the bench does not expect}\
    {a point at code 31, 3.01 V that the bench does not expect}\
    {no point at code 31, 3.00 V} {no point at code 0, 3.00 V}}

# 10.00501 and 9.99499 are 5.01e-4 from 10, just past the limit
test ring_post-8.8 "windows just over 0.05 % apart fail and just under pass, at either code, either one the faster" -body {
    set text [case ends_3v0.txt]
    set found {}
    foreach code {0 31} {
        foreach fb {10.00501 10.00499 9.99499 9.99501} {
            set result [outcome ends [with_point $text ends $code 3 fa_mhz 10 fb_mhz $fb]]
            if {[string match "code $code at 3.00 V: *had not settled" $result]} {
                lappend found fails
            } else {
                lappend found [figure $result window_max_pct]
            }
        }
    }
    set found
} -result {fails 0.0499 fails 0.0499 fails 0.0499 fails 0.0499}

test ring_post-8.9 "the wider window is read at either code" -body {
    set text [case ends_3v0.txt]
    lmap {first last} {10.003 9.996 9.996 10.003} {
        set changed [with_point $text ends 0 3 fa_mhz 10 fb_mhz $first]
        figure [ring_post::ends [with_point $changed ends 31 3 fa_mhz 10 fb_mhz $last]] window_max_pct
    }
} -result {0.0400 0.0400}

# 143120 ps / 2000 = 71.56 ps; 71.5601 ps is 1.4e-6 longer
test ring_post-8.10 "a time step of exactly period/2000 passes and one just longer fails" -body {
    set text [case ends_3v0.txt]
    lmap step {71.56 71.5601} {
        outcome ends [with_point $text ends 0 3 step_ps $step]
    }
} -match glob -result {{fmin_mhz = 6.98712*} {code 0 at 3.00 V: time step 71.5601 ps is longer than a two-thousandth of the 143120 ps period}}

# The figures are named for code 0 and code 31, and are read by code, not
# as the least and greatest of the two
test ring_post-8.11 "fmin is f(0) and fmax is f(31), whichever is faster" -body {
    set text [case ends_3v0.txt]
    set text [with_point $text ends 0 3 f_mhz 11.5]
    set output [ring_post::ends [with_point $text ends 31 3 f_mhz 7]]
    list [figure $output fmin_mhz] [figure $output fmax_mhz]
} -result {11.5 7}

test ring_post-8.12 "a garbled number in a point, the sweep or the supply line fails" -body {
    set text [case ends_3v0.txt]
    set found {}
    foreach value {nan inf 6.9871z 6,98712 ""} {
        lappend found [outcome ends [with_point $text ends 0 3 f_mhz $value]]
    }
    foreach key {fa_mhz fb_mhz step_ps period_ps} {
        lappend found [outcome ends [with_point $text ends 31 3 $key -nan]]
    }
    lappend found [outcome ends [with_point $text ends 31 3 code 31.5]] \
        [outcome ends [edit $text " 6.19517 " " 6.19x17 "]] \
        [outcome ends [edit $text "ends supply 3 " "ends supply 3V "]] \
        [outcome ends [edit $text "ends supply 3 codes 32" "ends supply 3 codes 3l"]]
} -result {{point f_mhz: 'nan' is not a number} {point f_mhz: 'inf' is not a number}\
    {point f_mhz: '6.9871z' is not a number} {point f_mhz: '6,98712' is not a number}\
    {point f_mhz: '' is not a number} {point fa_mhz: '-nan' is not a number}\
    {point fb_mhz: '-nan' is not a number} {point step_ps: '-nan' is not a number}\
    {point period_ps: '-nan' is not a number} {point at code 31.5: not a code}\
    {current sweep: '6.19x17' is not a number} {supply: '3V' is not a number}\
    {the DC sweep holds 3l codes, not 32}}

test ring_post-8.13 "a sweep of 31 or 33 codes, or none, fails" -body {
    set text [case ends_3v0.txt]
    regexp -line {^"ends is_ua .*"$} $text sweep
    list [outcome ends [edit $text " 9.23456\"" "\""]] [outcome ends [edit $text " 9.23456\"" " 9.23456 9.35\""]] \
        [outcome ends [edit $text "$sweep\n" ""]]
} -result {{the current sweep holds 31 codes, not 32} {the current sweep holds 33 codes, not 32}\
    {the log holds 0 current sweeps, not one}}

test ring_post-8.14 "SIGNOFF_VDD other than the log's supply fails" -body {
    set found {}
    foreach {vdd text} [list 3.3 [case ends_3v0.txt] 3.6 [case ends_3v0.txt] 3.000002 [case ends_3v0.txt] \
                            2.9999 [case ends_3v0.txt] 3.0 [ends_at 3.6] 3.3 [ends_at 3.6]] {
        set env(SIGNOFF_VDD) $vdd
        lappend found [outcome ends $text]
    }
    set found
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result {{the deck ran at 3 V, the corner is at 3.3 V} {the deck ran at 3 V, the corner is at 3.6 V}\
    {the deck ran at 3 V, the corner is at 3.000002 V} {the deck ran at 3 V, the corner is at 2.9999 V}\
    {the deck ran at 3.6 V, the corner is at 3.0 V} {the deck ran at 3.6 V, the corner is at 3.3 V}}

test ring_post-8.15 "an empty log, or one with the sweep but no point, fails" -body {
    set text [case ends_3v0.txt]
    list [outcome ends ""] [outcome ends [without_point [without_point $text ends 0 3] ends 31 3]]
} -result {{the log holds 0 supply lines, not one} {no point at code 0, 3.00 V}}

test ring_post-8.16 "run as a program, an empty or broken ends log exits 1 and prints no figure" -setup {
    set empty [file join [tcltest::temporaryDirectory] ring_post_ends_empty_[pid].log]
    close [open $empty w]
    set damaged [file join [tcltest::temporaryDirectory] ring_post_ends_damaged_[pid].log]
    set channel [open $damaged w]
    puts -nonewline $channel [repeat_point [case ends_3v0.txt] ends 31 3]
    close $channel
} -body {
    list [run_post ends $empty] [run_post ends $damaged]
} -cleanup {
    file delete $empty $damaged
} -result {{1 {ring_post: ends: the log holds 0 supply lines, not one}}\
    {1 {ring_post: ends: point at code 31, 3.00 V appears twice}}}

test ring_post-8.17 "run as a program, a mode other than trim, ends or current exits 2" -body {
    list [run_post trim_ends [file join $cases ends_3v0.txt]] [run_post end [file join $cases ends_3v0.txt]]
} -result {{2 {ring_post: the bench must be trim, ends or current}} {2 {ring_post: the bench must be trim, ends or current}}}

array set env $saved_vdd
cleanupTests
