# Figures of the drift and line benches from logs of known content (benches/ring_post.tcl)

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
set post [file join $top benches ring_post.tcl]
source $post

set saved_env [array get env SIGNOFF_VDD]
lappend saved_env {*}[array get env SIGNOFF_TEMP]
unset -nocomplain env(SIGNOFF_VDD) env(SIGNOFF_TEMP)

# IS of the 32 codes at 27 C and 3.3 V, from a drift run on the stub
set sweep {6.18922 6.27229 6.35636 6.44146 6.52761 6.61481 6.70311 6.7925 6.88302 6.97468 7.06752
    7.16154 7.25677 7.35325 7.45098 7.55 7.65033 7.752 7.85503 7.95946 8.06531 8.1726 8.28138
    8.39167 8.5035 8.6169 8.73191 8.84857 8.96691 9.08696 9.20876 9.33235}

# a point whose windows agree and whose step is a little under 1/div of the period
proc point_line {label code supply f {div 250}} {
    format "%s point code %d supply %s f_mhz %.6g fa_mhz %.6g fb_mhz %.6g step_ps %.6g period_ps %.6g" \
        $label $code $supply $f $f $f [expr {1e6 / $f / (1.01 * $div)}] [expr {1e6 / $f}]
}

# A block as the decks print it: the temperature, the supply with the
# number of swept codes, the step, IS, then for each {code f out core}
# reading a point and, in a drift log, a duty line
proc block {label temp supply codes readings duty} {
    set lines [list "$label temp $temp" "$label supply $supply codes [llength $codes]" "$label step_div 250" \
        "\"$label is_ua [join [lmap code $codes {lindex $::sweep $code}]]\""]
    foreach reading $readings {
        lassign $reading code f out core
        lappend lines [point_line $label $code $supply $f]
        if {$duty} {lappend lines "$label duty code $code out_pct $out core_pct $core"}
    }
    return $lines
}

# A whole drift or line log. The walk reads code 14 at 9.9 MHz and code 15
# at 10 MHz, so it keeps code 15 at 10 MHz, which every block then reads.
# Supplies are written as ngspice prints them (3 for 3.0 V). The block that
# is the walk's own (room at 3.3 V, mid at 27 C) is left out.
proc sweep_log {bench args} {
    set o [dict merge {
        vdd 3.3 temp 27 walk {{14 9.9 50.2 49.8} {15 10 50.5 49.5}} pick 15 code 15
        f {cold 9.85 room 10 hot 10.12 low 9.97 mid 10 high 10.03}
        duty {cold {51 49} room {52 48} hot {53 47}}
    } $args]
    dict with o {}
    set with_duty [expr {$bench eq "drift"}]
    set lines [list "$bench corner supply $vdd temp $temp"]
    set all {}
    for {set c 0} {$c < 32} {incr c} {lappend all $c}
    lappend lines {*}[block cal 27 3.3 $all $walk $with_duty] "cal pick $pick"

    if {$bench eq "drift"} {
        set plan [list cold -40 $vdd room 27 $vdd hot 125 $vdd]
        set shared [expr {$vdd == 3.3 ? "room" : ""}]
    } else {
        set plan [list low $temp 3 mid $temp 3.3 high $temp 3.6]
        set shared [expr {$temp == 27 ? "mid" : ""}]
    }
    set codes [lsort -unique -integer [list 0 $code]]
    foreach {label at supply} $plan {
        if {$label eq $shared} continue
        set reading [list $code [dict get $f $label]]
        if {$with_duty} {lappend reading {*}[dict get $duty $label]}
        lappend lines {*}[block $label $at $supply $codes [list $reading] $with_duty]
    }
    return "[join $lines \n]\n"
}

# Replace pieces of a log, each found exactly once, so that an edit that
# matches nothing cannot leave a good log behind
proc edit {text args} {
    foreach {from to} $args {
        set count [regexp -all -- "***=$from" $text]
        if {$count != 1} {error "the edit finds '$from' $count times"}
        set text [string map [list $from $to] $text]
    }
    return $text
}

proc line_of {text pattern} {
    set found [regexp -all -line -inline "^$pattern.*\$" $text]
    if {[llength $found] != 1} {error "[llength $found] lines '$pattern' in the case"}
    lindex $found 0
}

proc drop_line {text pattern} {
    edit $text "[line_of $text $pattern]\n" ""
}

proc twice {text pattern} {
    set line [line_of $text $pattern]
    edit $text $line "$line\n$line"
}

# a log with fields of one line changed
proc set_fields {text pattern args} {
    set line [line_of $text $pattern]
    set changed $line
    foreach {key value} $args {
        if {![regsub " $key \\S*" $changed " $key $value" changed]} {error "no $key in '$line'"}
    }
    edit $text $line $changed
}

# every line of a block, quoted or not
proc without_block {text label} {
    regsub -all -line "^\"?$label .*\\n" $text "" cut
    if {$cut eq $text} {error "no $label block in the case"}
    return $cut
}

proc block_of {text label} {
    join [regexp -all -line -inline "^\"?$label .*\$" $text] \n
}

proc outcome {bench text} {
    catch {ring_post::$bench $text} result
    return $result
}

proc figure {output name} {
    lmap {-> value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {set value}
}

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

# 1. drift figures

# At 3.3 V the 27 C reading is the walk's code 15 at 10 MHz: 9.85 / 10 - 1
# = -1.5 % at -40 C and 10.12 / 10 - 1 = +1.2 % at 125 C. The duty cycles
# at 27 C are the walk's at code 15.
test sweep_post-1.1 "the figures of a 3.3 V drift log, 27 C from the walk, are those worked by hand" -body {
    split [ring_post::drift [sweep_log drift]] \n
} -result {{low_pct = -1.5} {high_pct = 1.2} {code_fixed = 15} {f_cold_mhz = 9.85} {f_room_mhz = 10}\
    {f_hot_mhz = 10.12} {out_pct = 51} {out_pct = 50.5} {out_pct = 53} {core_pct = 49} {core_pct = 49.5}\
    {core_pct = 47} {window_max_pct = 0.0000}}

# At 3.0 V the 27 C reading is its own block at 9.8 MHz: 9.604 / 9.8 - 1 =
# -2 % and 9.947 / 9.8 - 1 = +1.5 %
test sweep_post-1.2 "the figures of a 3.0 V drift log, 27 C from its own block, are those worked by hand" -body {
    split [ring_post::drift [sweep_log drift vdd 3 temp -40 f {cold 9.604 room 9.8 hot 9.947}]] \n
} -result {{low_pct = -2} {high_pct = 1.5} {code_fixed = 15} {f_cold_mhz = 9.604} {f_room_mhz = 9.8}\
    {f_hot_mhz = 9.947} {out_pct = 51} {out_pct = 52} {out_pct = 53} {core_pct = 49} {core_pct = 48}\
    {core_pct = 47} {window_max_pct = 0.0000}}

# -1.5 % and +1.2 % at either end; both ends below 27 C leave the rise at
# 0, both above leave the fall at 0
test sweep_post-1.3 "the fall and the rise are found at either end, in both orders" -body {
    lmap {cold hot} {9.85 10.12 10.12 9.85 9.85 9.9 9.9 9.85 10.12 10.05 10.05 10.12} {
        set output [ring_post::drift [sweep_log drift f [list cold $cold hot $hot]]]
        list [figure $output low_pct] [figure $output high_pct]
    }
} -result {{-1.5 1.2} {-1.5 1.2} {-1.5 0} {-1.5 0} {0 1.2} {0 1.2}}

# 9.199 / 10 - 1 = -8.01 %, 10.801 / 10 - 1 = +8.01 %, 9.201 and 10.799
# give -7.99 % and +7.99 %
test sweep_post-1.4 "a drift just past 8 % reads past it in either direction and at either end" -body {
    lmap {cold hot} {9.199 10.799 9.201 10.801 10.801 9.199} {
        set output [ring_post::drift [sweep_log drift f [list cold $cold hot $hot]]]
        list [figure $output low_pct] [figure $output high_pct]
    }
} -result {{-8.01 7.99} {-7.99 8.01} {-8.01 8.01}}

test sweep_post-1.5 "duty cycles just outside 45 % and 55 % read outside, at either output and any temperature" -body {
    set walk {{14 9.9 50 50} {15 10 55.01 44.99}}
    lmap log [list [sweep_log drift duty {cold {44.99 55.01} room {52 48} hot {55.01 44.99}}] \
                   [sweep_log drift walk $walk] [sweep_log drift vdd 3 temp -40 duty {cold {51 49} room {44.99 55.01} hot {53 47}}]] {
        set output [ring_post::drift $log]
        list [figure $output out_pct] [figure $output core_pct]
    }
} -result {{{44.99 50.5 55.01} {55.01 49.5 44.99}} {{51 55.01 53} {49 44.99 47}} {{51 44.99 53} {49 55.01 47}}}

# 10.003 and 10.004 against fa 10 are 0.03 % and 0.04 % apart
test sweep_post-1.6 "the widest window is read wherever it is, in the walk or a block, in both orders" -body {
    set text [sweep_log drift]
    set cold {cold point code 15 }
    set hot {hot point code 15 }
    set walk {cal point code 14 }
    lmap {one two} [list $cold $hot $hot $cold $walk $cold $cold $walk] {
        set changed [set_fields [set_fields $text $one fa_mhz 10 fb_mhz 10.004] $two fa_mhz 10 fb_mhz 10.003]
        figure [ring_post::drift $changed] window_max_pct
    }
} -result {0.0400 0.0400 0.0400 0.0400}

# Where code 0 stands alone above 10 MHz, the blocks sweep code 0 alone
test sweep_post-1.7 "a walk that keeps code 0 reads code 0 from a sweep of one code" -body {
    set log [sweep_log drift walk {{1 10.3 50 50} {0 10.2 50.5 49.5}} pick 0 code 0 f {cold 10 hot 10.4}]
    list [regexp -all -line {^cold supply 3.3 codes 1$} $log] [lrange [split [ring_post::drift $log] \n] 0 2] \
        [outcome drift [edit $log "cold supply 3.3 codes 1" "cold supply 3.3 codes 2"]]
} -result {1 {{low_pct = -1.961} {high_pct = 1.961} {code_fixed = 0}} {the sweep of IS holds 2 codes, not 1}}

# 2. line figures

# At 27 C the 3.3 V reading is the walk's, 10 MHz: 100 * (10.03 - 9.97) /
# 10 / 0.6 = 1 %/V
test sweep_post-2.1 "the figures of a 27 C line log, 3.3 V from the walk, are those worked by hand" -body {
    split [ring_post::line [sweep_log line]] \n
} -result {{sens_pct_per_v = 1} {code_fixed = 15} {f_low_mhz = 9.97} {f_mid_mhz = 10} {f_high_mhz = 10.03}\
    {window_max_pct = 0.0000}}

# At -40 C the 3.3 V reading is its own block: 100 * (9.947 - 9.653) / 9.8
# / 0.6 = 5 %/V, against 100 * 0.294 / 10 / 0.6 = 4.9 %/V were the walk's
# 10 MHz taken
test sweep_post-2.2 "the figures of a -40 C line log, 3.3 V from its own block, are those worked by hand" -body {
    split [ring_post::line [sweep_log line vdd 3 temp -40 f {low 9.653 mid 9.8 high 9.947}]] \n
} -result {{sens_pct_per_v = 5} {code_fixed = 15} {f_low_mhz = 9.653} {f_mid_mhz = 9.8} {f_high_mhz = 9.947}\
    {window_max_pct = 0.0000}}

# 100 * (10.0903 - 9.9097) / 10 / 0.6 = 3.01 %/V, and 0.1794 MHz apart
# gives 2.99 %/V
test sweep_post-2.3 "a line sensitivity just past 3 %/V reads past it in either sign" -body {
    lmap {low high} {9.9097 10.0903 10.0903 9.9097 9.9103 10.0897 10.0897 9.9103} {
        figure [ring_post::line [sweep_log line f [list low $low high $high]]] sens_pct_per_v
    }
} -result {3.01 -3.01 2.99 -2.99}

test sweep_post-2.4 "the widest window of a line log is read in the walk or a block" -body {
    set text [sweep_log line vdd 3 temp -40]
    lmap pattern {{cal point code 14 } {low point code 15 } {mid point code 15 } {high point code 15 }} {
        figure [ring_post::line [set_fields $text $pattern fa_mhz 10 fb_mhz 10.004]] window_max_pct
    }
} -result {0.0400 0.0400 0.0400 0.0400}

# 3. blocks

test sweep_post-3.1 "every block, left out in turn, fails" -body {
    set drift [sweep_log drift vdd 3 temp -40]
    set line [sweep_log line vdd 3.6 temp 125]
    concat [lmap label {cold room hot} {outcome drift [without_block $drift $label]}] \
        [lmap label {cold hot} {outcome drift [without_block [sweep_log drift] $label]}] \
        [lmap label {low mid high} {outcome line [without_block $line $label]}] \
        [lmap label {low high} {outcome line [without_block [sweep_log line] $label]}] \
        [list [outcome drift [without_block $drift cal]] [outcome line [without_block $line cal]]]
} -result {{the log holds no reading at -40 C and 3 V} {the log holds no reading at 27 C and 3 V}\
    {the log holds no reading at 125 C and 3 V} {the log holds no reading at -40 C and 3.3 V}\
    {the log holds no reading at 125 C and 3.3 V} {the log holds no reading at 125 C and 3.0 V}\
    {the log holds no reading at 125 C and 3.3 V} {the log holds no reading at 125 C and 3.6 V}\
    {the log holds no reading at 27 C and 3.0 V} {the log holds no reading at 27 C and 3.6 V}\
    {the log holds 0 temp lines, not one} {the log holds 0 temp lines, not one}}

test sweep_post-3.2 "a block printed twice, or a point printed twice, fails" -body {
    set text [sweep_log drift vdd 3 temp -40]
    set room [block_of $text room]
    set line [sweep_log line]
    list [outcome drift [edit $text $room "$room\n$room"]] [outcome drift [twice $text {hot point }]] \
        [outcome drift [twice $text {cal point code 14 }]] [outcome line [twice $line {low point }]] \
        [outcome line [edit $line [block_of $line high] "[block_of $line high]\n[block_of $line high]"]]
} -result {{the log holds 2 temp lines, not one} {point at code 15, 3.00 V appears twice}\
    {point at code 14, 3.30 V appears twice} {point at code 15, 3.00 V appears twice}\
    {the log holds 2 temp lines, not one}}

# The shared reading is the walk's own, so a second one would have been
# read from another operating point
test sweep_post-3.3 "a block that is the walk's own fails where the deck prints it" -body {
    set room [block_of [sweep_log drift vdd 3 temp -40] room]
    set room [string map {"supply 3 " "supply 3.3 "} $room]
    set mid [block_of [sweep_log line vdd 3 temp -40] mid]
    set mid [string map {"temp -40" "temp 27"} $mid]
    list [outcome drift "[sweep_log drift]$room\n"] [outcome line "[sweep_log line]$mid\n"]
} -result {{the room reading is the walk's own, yet the log holds another}\
    {the mid reading is the walk's own, yet the log holds another}}

test sweep_post-3.4 "a block or the walk at another temperature fails" -body {
    set drift [sweep_log drift vdd 3 temp -40]
    set line [sweep_log line vdd 3 temp -40]
    list [outcome drift [edit $drift "cold temp -40" "cold temp -39"]] \
        [outcome drift [edit $drift "hot temp 125" "hot temp 27"]] \
        [outcome drift [edit $drift "room temp 27" "room temp -40"]] \
        [outcome drift [edit $drift "cold temp -40" "cold temp 125" "hot temp 125" "hot temp -40"]] \
        [outcome line [edit $line "mid temp -40" "mid temp 27"]] \
        [outcome line [edit [sweep_log line vdd 3.6 temp 125] "high temp 125" "high temp 124.9"]] \
        [outcome drift [edit $drift "cal temp 27" "cal temp -40"]] \
        [outcome line [edit $line "cal temp 27" "cal temp 28"]]
} -result {{the reading ran at -39 C, not at -40 C} {the reading ran at 27 C, not at 125 C}\
    {the reading ran at -40 C, not at 27 C} {the reading ran at 125 C, not at -40 C}\
    {the reading ran at 27 C, not at -40 C} {the reading ran at 124.9 C, not at 125 C}\
    {the reading ran at -40 C, not at 27 C} {the reading ran at 28 C, not at 27 C}}

test sweep_post-3.5 "a block or the walk at another supply fails" -body {
    set drift [sweep_log drift vdd 3 temp -40]
    set line [sweep_log line vdd 3 temp -40]
    list [outcome drift [edit $drift "cold supply 3 " "cold supply 3.3 "]] \
        [outcome drift [set_fields $drift {hot point } supply 3.3]] \
        [outcome drift [set_fields [edit $drift "room supply 3 " "room supply 3.3 "] {room point } supply 3.3]] \
        [outcome line [set_fields [edit $line "low supply 3 " "low supply 3.3 "] {low point } supply 3.3]] \
        [outcome line [set_fields [edit $line "high supply 3.6 " "high supply 3.3 "] {high point } supply 3.3]] \
        [outcome drift [edit $drift "cal supply 3.3 " "cal supply 3 "]] \
        [outcome line [set_fields $line {cal point code 14 } supply 3]]
} -result {{the deck ran at 3.3 V, not at 3 V} {no point at code 15, 3.00 V} {the deck ran at 3.3 V, not at 3 V}\
    {the deck ran at 3.3 V, not at 3.0 V} {the deck ran at 3.3 V, not at 3.6 V} {the deck ran at 3 V, not at 3.3 V}\
    {a walk point at 3.00 V, the walk runs at 3.3 V}}

test sweep_post-3.6 "a block reading another code, or another code besides, fails" -body {
    set text [sweep_log drift]
    set cold [line_of $text {cold point }]
    list [outcome drift [set_fields $text {cold point } code 16]] \
        [outcome drift [edit $text $cold "$cold\n[point_line cold 16 3.3 10.1]"]] \
        [outcome line [edit [sweep_log line] "\"low is_ua 6.18922 7.55\"" "\"low is_ua 6.18922 7.55 7.65033\""]] \
        [outcome drift [edit $text "\"hot is_ua 6.18922 7.55\"" "\"hot is_ua 7.55\""]]
} -result {{no point at code 15, 3.30 V} {a point at code 16, 3.30 V that the bench does not expect}\
    {the current sweep holds 3 codes, not 2} {the current sweep holds 1 codes, not 2}}

test sweep_post-3.7 "a drift log read as a line log, or the reverse, fails" -body {
    list [outcome line [sweep_log drift]] [outcome drift [sweep_log line]]
} -result {{the log holds 0 corner lines, not one} {the log holds 0 corner lines, not one}}

# 4. the corner line

test sweep_post-4.1 "a corner line missing, repeated or garbled fails" -body {
    set text [sweep_log drift]
    set found [list [outcome drift [drop_line $text {drift corner }]] [outcome drift [twice $text {drift corner }]]]
    foreach line {"drift corner supply 3.3" "drift corner supply 3.3 temp" "drift corner vdd 3.3 temp 27"
                  "drift corner supply 3.3 temp 27 own 1" "drift corner supply 3.3 at 27"
                  "drift corner supply nan temp 27" "drift corner supply 3.3 temp 2x7" "drift corner"} {
        lappend found [outcome drift [edit $text "drift corner supply 3.3 temp 27" $line]]
    }
    lappend found [outcome line [edit [sweep_log line] "line corner supply 3.3 temp 27" "line corner supply 3.3 temp inf"]]
} -result {{the log holds 0 corner lines, not one} {the log holds 2 corner lines, not one}\
    {corner line 'drift corner supply 3.3' is not 'drift corner supply V temp T'}\
    {corner line 'drift corner supply 3.3 temp' is not 'drift corner supply V temp T'}\
    {corner line 'drift corner vdd 3.3 temp 27' is not 'drift corner supply V temp T'}\
    {corner line 'drift corner supply 3.3 temp 27 own 1' is not 'drift corner supply V temp T'}\
    {corner line 'drift corner supply 3.3 at 27' is not 'drift corner supply V temp T'}\
    {corner supply: 'nan' is not a number} {corner temperature: '2x7' is not a number}\
    {corner line 'drift corner ' is not 'drift corner supply V temp T'}\
    {corner temperature: 'inf' is not a number}}

# The blocks follow the corner line, so a corner line off the blocks fails
# on the first block
test sweep_post-4.2 "a corner line off the blocks' supply or temperature fails" -body {
    list [outcome drift [edit [sweep_log drift vdd 3 temp -40] "drift corner supply 3 " "drift corner supply 3.6 "]] \
        [outcome drift [edit [sweep_log drift] "drift corner supply 3.3 " "drift corner supply 3 "]] \
        [outcome line [edit [sweep_log line vdd 3 temp -40] "line corner supply 3 temp -40" "line corner supply 3 temp 125"]] \
        [outcome line [edit [sweep_log line] "line corner supply 3.3 temp 27" "line corner supply 3.3 temp -40"]]
} -result {{the deck ran at 3 V, not at 3.6 V} {the deck ran at 3.3 V, not at 3 V}\
    {the reading ran at -40 C, not at 125 C} {the reading ran at 27 C, not at -40 C}}

test sweep_post-4.3 "SIGNOFF_VDD and SIGNOFF_TEMP equal to the corner line pass, others fail" -body {
    set found {}
    foreach {bench vdd temp text} [list \
        drift 3.3 27 [sweep_log drift] drift 3.0 -40.0 [sweep_log drift vdd 3 temp -40] \
        line 3.6000005 125 [sweep_log line vdd 3.6 temp 125] \
        drift 3.0 27 [sweep_log drift] drift 3.3 -40 [sweep_log drift] drift 3.300002 27 [sweep_log drift] \
        line 3.3 27 [sweep_log line vdd 3 temp -40] line 3.0 27 [sweep_log line vdd 3 temp -40] \
        line 3.3 27.000002 [sweep_log line] drift 3.3V 27 [sweep_log drift]] {
        set env(SIGNOFF_VDD) $vdd
        set env(SIGNOFF_TEMP) $temp
        lappend found [lindex [split [outcome $bench $text] \n] 0]
    }
    set found
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD) env(SIGNOFF_TEMP)
} -result {{low_pct = -1.5} {low_pct = -1.5} {sens_pct_per_v = 1}\
    {the deck names 3.3 for the corner, signoff set SIGNOFF_VDD 3.0}\
    {the deck names 27 for the corner, signoff set SIGNOFF_TEMP -40}\
    {the deck names 3.3 for the corner, signoff set SIGNOFF_VDD 3.300002}\
    {the deck names 3 for the corner, signoff set SIGNOFF_VDD 3.3}\
    {the deck names -40 for the corner, signoff set SIGNOFF_TEMP 27}\
    {the deck names 27 for the corner, signoff set SIGNOFF_TEMP 27.000002}\
    {SIGNOFF_VDD: '3.3V' is not a number}}

# 5. the walk and its pick

test sweep_post-5.1 "a pick line missing, repeated or naming another code than the points give fails" -body {
    set text [sweep_log drift]
    list [outcome drift [drop_line $text {cal pick }]] [outcome drift [twice $text {cal pick }]] \
        [outcome drift [edit $text "cal pick 15" "cal pick 14"]] [outcome line [edit [sweep_log line] "cal pick 15" "cal pick 16"]] \
        [outcome line [edit [sweep_log line] "cal pick 15" "cal pick -1"]] [outcome drift [edit $text "cal pick 15" "cal pick 1S"]]
} -result {{the log holds 0 pick lines, not one} {the log holds 2 pick lines, not one}\
    {the deck chose code 14, its points give code 15} {the deck chose code 16, its points give code 15}\
    {the deck chose code -1, its points give code 15} {the deck chose code 1S, its points give code 15}}

# 9.95 and 10.12 MHz put code 15 ahead of 10 MHz by 0.12 against 0.05
# below at code 14, so the points give code 14 and the blocks at code 15
# no longer follow
test sweep_post-5.2 "the pick follows the walk's points, and blocks at another code fail" -body {
    set walk {{14 9.95 50.2 49.8} {15 10.12 50.5 49.5}}
    list [outcome drift [sweep_log drift walk $walk]] [lrange [split [ring_post::drift [sweep_log drift walk $walk pick 14 code 14]] \n] 2 4]
} -result {{the deck chose code 15, its points give code 14} {{code_fixed = 14} {f_cold_mhz = 9.85} {f_room_mhz = 9.95}}}

test sweep_post-5.3 "a walk that never brackets 10.0 MHz fails, whatever the deck picked" -body {
    list [outcome drift [sweep_log drift walk {{14 9.9 50 50} {15 9.95 50 50}}]] \
        [outcome line [sweep_log line walk {{13 9.9} {15 10.1}}]] \
        [outcome line [sweep_log line walk {{15 10.1} {16 10.2}} pick 0]] \
        [outcome drift [sweep_log drift walk {}]]
} -result {{no two adjacent measured codes bracket 10.0 MHz} {no two adjacent measured codes bracket 10.0 MHz}\
    {no two adjacent measured codes bracket 10.0 MHz} {the walk holds no measured point}}

test sweep_post-5.4 "a walk of other than 32 codes of IS fails" -body {
    set text [sweep_log line]
    list [outcome line [edit $text "cal supply 3.3 codes 32" "cal supply 3.3 codes 2"]] \
        [outcome line [edit $text " 9.33235\"" "\""]]
} -result {{the sweep of IS holds 2 codes, not 32} {the current sweep holds 31 codes, not 32}}

# 6. duty lines

test sweep_post-6.1 "a duty line missing or repeated in a block, or at the walk's pick, fails" -body {
    set text [sweep_log drift vdd 3 temp -40]
    list [outcome drift [drop_line $text {cold duty }]] [outcome drift [twice $text {room duty }]] \
        [outcome drift [drop_line $text {cal duty code 15 }]] [outcome drift [twice $text {cal duty code 15 }]] \
        [outcome drift [twice $text {cal duty code 14 }]] \
        [outcome drift [edit $text "hot duty code 15" "hot duty code 14"]]
} -result {{the reading at -40 C gives duty cycles at codes , not at code 15 alone} {two duty lines at code 15}\
    {the walk gives duty cycles at codes 14, its points are at codes 14, 15} {two duty lines at code 15} {two duty lines at code 14}\
    {the reading at 125 C gives duty cycles at codes 14, not at code 15 alone}}

# The deck prints a duty line after every point of the walk
test sweep_post-6.2 "a walk point's duty line left out, or one at a code the walk did not read, fails" -body {
    set text [sweep_log drift]
    set duty [line_of $text {cal duty code 15 }]
    list [string match "low_pct = *" [outcome drift [drop_line $text {cal duty code 14 }]]] \
        [string match "low_pct = *" [outcome drift [edit $text $duty "$duty\ncal duty code 16 out_pct 50 core_pct 50"]]]
} -result {0 0}

test sweep_post-6.3 "a duty cycle of 0 or 100 %, or beyond, fails and one just inside passes" -body {
    set text [sweep_log drift]
    concat [lmap {key value} {out_pct 0 core_pct 100 out_pct -0.5 core_pct 100.5} {
        outcome drift [set_fields $text {hot duty } $key $value]
    }] [lmap {key value} {out_pct 0.01 core_pct 99.99} {
        lindex [figure [ring_post::drift [set_fields $text {hot duty } $key $value]] $key] end
    }] [list [outcome drift [set_fields $text {cal duty code 15 } core_pct 0]]]
} -result {{a duty cycle of 0 % at code 15} {a duty cycle of 100 % at code 15} {a duty cycle of -0.5 % at code 15}\
    {a duty cycle of 100.5 % at code 15} 0.01 99.99 {a duty cycle of 0 % at code 15}}

test sweep_post-6.4 "a garbled duty line fails" -body {
    set text [sweep_log drift]
    set found {}
    foreach {from to} {"cold duty code 15 out_pct 51 core_pct 49" "cold duty code 15 out_pct 51"
                       "cold duty code 15 out_pct 51 core_pct 49" "cold duty code 15 core_pct 49 out_pct 51"
                       "cold duty code 15 out_pct 51 core_pct 49" "cold duty code 15 out_pct 51 core_pct 49 x"
                       "out_pct 51 " "out_pct nan " "core_pct 49\n" "core_pct 4g\n" "cold duty code 15 " "cold duty code l5 "} {
        lappend found [outcome drift [edit $text $from $to]]
    }
    set found
} -result {{duty line 'duty code 15 out_pct 51' is not 'duty code C out_pct D core_pct D'}\
    {duty line 'duty code 15 core_pct 49 out_pct 51' is not 'duty code C out_pct D core_pct D'}\
    {duty line 'duty code 15 out_pct 51 core_pct 49 x' is not 'duty code C out_pct D core_pct D'}\
    {duty: 'nan' is not a number} {duty: '4g' is not a number} {duty code: 'l5' is not a number}}

# 7. numbers, windows and steps

test sweep_post-7.1 "a garbled number in a point, a sweep, a supply or a temperature line fails" -body {
    set text [sweep_log drift vdd 3 temp -40]
    list [outcome drift [set_fields $text {room point } f_mhz nan]] [outcome drift [set_fields $text {cold point } fb_mhz 9.8x]] \
        [outcome drift [set_fields $text {cal point code 14 } step_ps -nan]] [outcome drift [set_fields $text {hot point } fa_mhz ""]] \
        [outcome drift [edit $text "\"hot is_ua 6.18922 7.55\"" "\"hot is_ua 6.18922 7.5S\""]] [outcome drift [edit $text "cold supply 3 " "cold supply 3V "]] \
        [outcome drift [edit $text "hot temp 125" "hot temp 12S"]] [outcome drift [edit $text "cal temp 27" "cal temp nan"]] \
        [outcome drift [edit $text "room temp 27" "room temp"]]
} -result {{point f_mhz: 'nan' is not a number} {point fb_mhz: '9.8x' is not a number}\
    {point step_ps: '-nan' is not a number} {point fa_mhz: '' is not a number}\
    {current sweep: '7.5S' is not a number} {supply: '3V' is not a number}\
    {temperature: '12S' is not a number} {temperature: 'nan' is not a number} {temperature: '' is not a number}}

# 10.00501 and 9.99499 are 5.01e-4 from 10, just past the limit
test sweep_post-7.2 "windows just over 0.05 % apart fail in the walk or a block, just under pass" -body {
    set text [sweep_log line vdd 3 temp -40]
    set found {}
    foreach pattern {{cal point code 14 } {cal point code 15 } {mid point } {high point }} {
        foreach fb {10.00501 9.99499 10.00499} {
            set result [outcome line [set_fields $text $pattern fa_mhz 10 fb_mhz $fb]]
            lappend found [expr {[string match "*had not settled" $result] ? "fails" : [figure $result window_max_pct]}]
        }
    }
    set found
} -result {fails fails 0.0499 fails fails 0.0499 fails fails 0.0499 fails fails 0.0499}

# At 9.8 MHz the period is 102040.8 ps, 1/250 of it 408.163 ps
test sweep_post-7.3 "a step_div of 249, or a step just over 1/250 of the period, fails in the walk or a block" -body {
    set text [sweep_log drift vdd 3 temp -40]
    list [outcome drift [edit $text "cal step_div 250" "cal step_div 249"]] \
        [outcome drift [edit $text "room step_div 250" "room step_div 249"]] \
        [outcome drift [drop_line $text {hot step_div }]] \
        [outcome drift [set_fields $text {room point } step_ps 408.165 period_ps 102040.8]] \
        [lindex [split [outcome drift [set_fields $text {room point } step_ps 408.163 period_ps 102040.8]] \n] 0] \
        [outcome drift [set_fields $text {cal point code 14 } step_ps 404.05]]
} -result {{the deck reads at 1/249 of the period, coarser than 1/250} {the deck reads at 1/249 of the period, coarser than 1/250}\
    {the log holds 0 step_div lines, not one}\
    {code 15 at 3.00 V: time step 408.165 ps is longer than 1/250 of the 102040.8 ps period} {low_pct = -1.5}\
    {code 14 at 3.30 V: time step 404.05 ps is longer than 1/250 of the 101010 ps period}}

# 8. as a program

test sweep_post-8.1 "run as a program, good logs print the library's figures and exit 0" -setup {
    set dir [makeDirectory sweep_post_logs]
    foreach {name bench options} {drift drift {vdd 3 temp -40} line line {vdd 3.6 temp 125}} {
        set channel [open [file join $dir $name.log] w]
        puts -nonewline $channel [sweep_log $bench {*}$options]
        close $channel
    }
} -body {
    set expected [list [ring_post::drift [sweep_log drift vdd 3 temp -40]] [ring_post::line [sweep_log line vdd 3.6 temp 125]]]
    set env(SIGNOFF_VDD) 3.0
    set env(SIGNOFF_TEMP) -40
    set drift [run_post drift [file join $dir drift.log]]
    set env(SIGNOFF_VDD) 3.6
    set env(SIGNOFF_TEMP) 125
    set line [run_post line [file join $dir line.log]]
    list [lindex $drift 0] [expr {[lindex $drift 1] eq [lindex $expected 0]}] \
        [lindex $line 0] [expr {[lindex $line 1] eq [lindex $expected 1]}] [llength [split [lindex $line 1] \n]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD) env(SIGNOFF_TEMP)
    removeDirectory sweep_post_logs
} -result {0 1 0 1 6}

test sweep_post-8.2 "run as a program, a missing, empty or broken log, or one off the corner, exits 1 with no figure" -setup {
    set dir [makeDirectory sweep_post_bad]
    close [open [file join $dir empty.log] w]
    set channel [open [file join $dir broken.log] w]
    puts -nonewline $channel [without_block [sweep_log line] high]
    close $channel
    set channel [open [file join $dir drift.log] w]
    puts -nonewline $channel [sweep_log drift]
    close $channel
} -body {
    set found {}
    foreach {bench name} {drift none.log line none.log drift empty.log line empty.log line broken.log} {
        lappend found [string map [list $dir/ ""] [run_post $bench [file join $dir $name]]]
    }
    set env(SIGNOFF_VDD) 3.6
    lappend found [run_post drift [file join $dir drift.log]]
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
    removeDirectory sweep_post_bad
} -result {{1 {ring_post: none.log cannot be read}} {1 {ring_post: none.log cannot be read}}\
    {1 {ring_post: drift: the log holds 0 corner lines, not one}}\
    {1 {ring_post: line: the log holds 0 corner lines, not one}}\
    {1 {ring_post: line: the log holds no reading at 27 C and 3.6 V}}\
    {1 {ring_post: drift: the deck names 3.3 for the corner, signoff set SIGNOFF_VDD 3.6}}}

array set env $saved_env
cleanupTests
