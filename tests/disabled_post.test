# Figures of the disabled bench from logs of known content (benches/disabled_post.tcl)

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
set post [file join $top benches disabled_post.tcl]
source $post

set saved_vdd [array get env SIGNOFF_VDD]
unset -nocomplain env(SIGNOFF_VDD)

# A log at 3.3 V and 1.2 V: EN falls at 800 ns, a quarter of a 100 ns
# period after a rising edge; OUT falls 3 ns later and OUT_CORE 4 ns
# later. With EN low the current is 0.5 nA, or the values given by
# {code mid value}.
proc good_log {args} {
    set o [dict merge {out_at_drop 3.29 core_at_drop 1.19 out_fall_ns 803 core_fall_ns 804
        out_late 1e-5 core_late 2e-6 currents {}} $args]
    set lines [list "disabled supply 3.3 vddc 1.2"]
    lappend lines [format "disabled drop period_ns 100 drop_ns 800 out_at_drop %s core_at_drop %s out_fall_ns %s core_fall_ns %s out_late %s core_late %s" \
        [dict get $o out_at_drop] [dict get $o core_at_drop] [dict get $o out_fall_ns] \
        [dict get $o core_fall_ns] [dict get $o out_late] [dict get $o core_late]]
    foreach code {0 31} {
        foreach mid {0 1 2 3 4} {
            set idd 0.5
            foreach {c m value} [dict get $o currents] {
                if {$c == $code && $m == $mid} {set idd $value}
            }
            lappend lines "disabled off code $code mid $mid idd_na $idd n1 3.3 n2 1e-06 n3 3.3 n4 1e-06"
        }
    }
    return "[join $lines \n]\n"
}

proc outcome {text} {
    catch {disabled_post::figures $text} result
    return $result
}

proc edit {text from to} {
    set count [regexp -all -- "***=$from" $text]
    if {$count != 1} {error "the edit finds '$from' $count times"}
    string map [list $from $to] $text
}

proc figure {output name} {
    lmap {-> value} [regexp -all -line -inline "^$name = (\\S+)\$" $output] {set value}
}

# OUT_CORE falls last, 4 ns after EN: 4 / 100 = 0.04 periods
test disabled_post-1.1 "the figures of a good log are those worked by hand" -body {
    split [disabled_post::figures [good_log currents {31 3 7.25}]] \n
} -result {{idd_off_na = 7.25} {low_periods = 0.04}}

test disabled_post-1.2 "the largest current and the later output are taken in both orders" -body {
    list [figure [outcome [good_log currents {0 2 9.5 31 4 3.5}]] idd_off_na] \
        [figure [outcome [good_log currents {0 2 3.5 31 4 9.5}]] idd_off_na] \
        [figure [outcome [good_log out_fall_ns 990 core_fall_ns 804]] low_periods] \
        [figure [outcome [good_log out_fall_ns 803 core_fall_ns 1001]] low_periods]
} -result {9.5 9.5 1.9 2.01}

test disabled_post-1.3 "OUT low when EN falls, an output that rises again or fell before EN fails" -body {
    list [outcome [good_log out_at_drop 1.6]] [outcome [good_log out_late 0.34]] \
        [figure [outcome [good_log out_late 0.32]] low_periods] [outcome [good_log core_late 0.13]] \
        [outcome [good_log out_fall_ns 790]]
} -result {{OUT was at 1.6 V when EN fell, not high} {OUT reached 0.34 V two periods or more after EN fell}\
    0.04 {OUT_CORE reached 0.13 V two periods or more after EN fell} {OUT last fell before EN did}}

test disabled_post-1.4 "every off point, left out in turn, fails" -body {
    set text [good_log]
    set found {}
    foreach code {0 31} {
        foreach mid {0 4} {
            set line "disabled off code $code mid $mid idd_na 0.5 n1 3.3 n2 1e-06 n3 3.3 n4 1e-06\n"
            lappend found [outcome [edit $text $line ""]]
        }
    }
    set found
} -result {{no off point at code 0 with node 0 at mid-supply} {no off point at code 0 with node 4 at mid-supply}\
    {no off point at code 31 with node 0 at mid-supply} {no off point at code 31 with node 4 at mid-supply}}

test disabled_post-1.5 "an off point repeated or not expected fails" -body {
    set text [good_log]
    set line "disabled off code 31 mid 2 idd_na 0.5 n1 3.3 n2 1e-06 n3 3.3 n4 1e-06"
    list [outcome [edit $text $line "$line\n$line"]] \
        [outcome [edit $text $line "$line\n[string map {"code 31 " "code 16 "} $line]"]] \
        [outcome [edit $text $line "$line\n[string map {"mid 2 " "mid 5 "} $line]"]]
} -result {{the off point at code 31 with node 2 at mid-supply appears twice}\
    {an off point at code 16 with node 2 at mid-supply that the bench does not expect}\
    {an off point at code 31 with node 5 at mid-supply that the bench does not expect}}

test disabled_post-1.6 "garbled, missing or repeated lines fail" -body {
    set text [good_log]
    set drop [lindex [regexp -line -inline {^disabled drop .*$} $text] 0]
    list [outcome [edit $text "idd_na 0.5 n1 3.3 n2 1e-06 n3 3.3 n4 1e-06\ndisabled off code 31 mid 4" "idd_na nan n1 3.3 n2 1e-06 n3 3.3 n4 1e-06\ndisabled off code 31 mid 4"]] \
        [outcome [edit $text "period_ns 100 " "period_ns  "]] \
        [outcome [edit $text "$drop\n" ""]] [outcome [edit $text $drop "$drop\n$drop"]] \
        [outcome ""] [outcome [edit $text "period_ns 100 " "period_ns 0 "]]
} -result {{off idd_na: 'nan' is not a number}\
    {drop period_ns: '' is not a number}\
    {the log holds 0 drop lines, not one} {the log holds 2 drop lines, not one}\
    {the log holds 0 supply lines, not one} {the period before the drop is 0 ns}}

test disabled_post-1.7 "a log of another supply than the corner's fails" -body {
    set env(SIGNOFF_VDD) 3.0
    outcome [good_log]
} -cleanup {
    unset -nocomplain env(SIGNOFF_VDD)
} -result {the deck ran at 3.3 V, the corner is at 3.0 V}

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

test disabled_post-2.1 "run as a program: a good log exits 0, a missing or garbled one exits 1" -setup {
    set dir [makeDirectory disabled_post_logs]
    set good [file join $dir good.log]
    set bad [file join $dir bad.log]
    set channel [open $good w]; puts $channel [good_log]; close $channel
    set channel [open $bad w]; puts $channel [good_log out_at_drop 0.2]; close $channel
} -body {
    set none [run_post [file join $dir none.log]]
    list [run_post $good] [list [lindex $none 0] [string map [list $dir/ ""] [lindex $none 1]]] [run_post $bad]
} -cleanup {
    removeDirectory disabled_post_logs
} -result {{0 {idd_off_na = 0.5
low_periods = 0.04}} {1 {disabled_post: none.log cannot be read}} {1 {disabled_post: OUT was at 0.2 V when EN fell, not high}}}

array set env $saved_vdd
cleanupTests
