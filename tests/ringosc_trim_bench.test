# The frequency benches and their post-processing on a stub oscillator of known frequency

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
set benches [file join $top benches]
set cases [file join $top tests cases ringosc]

# sizing parameters used by the hand values
set sizes [dict create]
set channel [open [file join $top potarc sizing params.spice] r]
foreach {-> name value} [regexp -all -line -inline {^\.param (\w+)=(\S+)$} [read $channel]] {
    dict set sizes $name $value
}
close $channel

# stub settings, of which a test changes only what it checks
set settings {
    stub_base 136 stub_i0 1.9e-6 stub_f0 10e6 stub_g 1.1 stub_line 0.01
    stub_cdyn 0.6e-12 stub_iddc 1e-6 stub_tc 0 stub_duty_out 0 stub_duty_core 0
    stub_dev_a 0 stub_code_a 0 stub_dev_b 0 stub_code_b 0
}

# Run a bench on a stub under the header that signoff writes and the
# post script on its log, with the corner's supply and temperature in its
# environment as signoff sets them. Returns a dict of the log, the post
# script's output and its exit status.
proc run_bench {bench {changes {}} {vdd 3.3} {temp 27} {stub ""}} {
    if {$stub eq ""} {set stub [file join $::cases ringosc.spice]}
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the PATH"}
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set ngspice [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set spiceinit [file join $ngspice .spiceinit]
    if {![file exists $spiceinit]} {error "the kit's .spiceinit is missing: $spiceinit"}
    set models [file join $ngspice models]

    set deck [list "* $bench on the stub oscillator at tt, $temp C, $vdd V" \
        ".lib [file join $models cornerMOSlv.lib] mos_tt" \
        ".lib [file join $models cornerMOShv.lib] mos_tt" \
        ".lib [file join $models cornerRES.lib] res_typ" \
        ".lib [file join $models cornerCAP.lib] cap_typ" \
        ".temp $temp" ".param vdd=$vdd" \
        ".include [file join $::top potarc sizing params.spice]"]
    dict for {name value} [dict merge $::settings $changes] {
        lappend deck ".param $name=$value"
    }
    lappend deck ".include $stub"

    # ngspice reads the .inc files textually, $ROOT and all, so the deck and
    # every .inc point at patched copies in the run's own folder
    set dir [file join [tcltest::temporaryDirectory] trim_bench_[pid]_[incr ::decks]]
    file mkdir $dir
    set paths [list {$ROOT/benches/} $dir/ {$ROOT} $::top]
    foreach include [glob -directory $::benches *.inc] {
        set channel [open $include r]
        set text [read $channel]
        close $channel
        set channel [open [file join $dir [file tail $include]] w]
        puts -nonewline $channel [string map $paths $text]
        close $channel
    }

    # the bench's title becomes a comment, as in the crossings script
    set channel [open [file join $::benches $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    lappend deck "* [lindex $lines 0]" {*}[lmap line [lrange $lines 1 end] {
        string map $paths $line
    }]

    set mode [dict get {trim trim trim_ends ends current current convergence convergence drift drift line line} $bench]
    set here [pwd]
    try {
        set channel [open [file join $dir run.sp] w]
        puts $channel [join $deck \n]
        close $channel
        file copy $spiceinit $dir
        set channel [open [file join $dir .spiceinit] a]
        puts $channel "set num_threads=1"
        close $channel

        # ngspice reads .spiceinit from the current folder only
        cd $dir
        set status [catch {exec env PDK=ihp-sg13g2 timeout 120 ngspice -b run.sp 2>@1} log]
        set channel [open run.log w]
        puts $channel $log
        close $channel
        set failed [catch {
            exec env SIGNOFF_VDD=$vdd SIGNOFF_TEMP=$temp tclsh [file join $::benches ring_post.tcl] $mode run.log 2>@1
        } output]
    } finally {
        cd $here
        file delete -force $dir
    }
    dict create log "$log\nngspice status $status" post $output failed $failed
}

# Several tests read the same run, so every run is made once and shared
proc trim_run {{changes {}} {vdd 3.3} {temp 27} {bench trim}} {
    set key [list $bench $changes $vdd $temp]
    if {![info exists ::trim_runs($key)]} {
        set ::trim_runs($key) [run_bench $bench $changes $vdd $temp]
    }
    return $::trim_runs($key)
}

# every value of a figure in the post script's output, which must hold
# at least one and nothing but numbers
proc figures {outcome name} {
    set values {}
    foreach {-> value} [regexp -all -line -inline "^$name = (.*)\$" [dict get $outcome post]] {
        if {![string is double -strict $value]} {error "the post script gave no number for $name: '$value'"}
        lappend values $value
    }
    if {![llength $values]} {error "the post script gave no $name: [dict get $outcome post]"}
    return $values
}

# "ok" when every value is within a relative tolerance of its hand value
proc within {values expected tolerance} {
    if {[llength $values] == [llength $expected]} {
        set close 1
        foreach value $values hand $expected {
            if {abs(double($value) / $hand - 1) > $tolerance} {set close 0}
        }
        if {$close} {return ok}
    }
    return "got {$values}, expected {$expected} within [expr {100 * $tolerance}] %"
}

# the points a bench printed as sorted "code supply" pairs
proc measured {outcome bench} {
    set points {}
    foreach {-> code supply} [regexp -all -line -inline "^\"?$bench point code (\\S+) supply (\\S+) " [dict get $outcome log]] {
        lappend points [format "%d %.2f" $code $supply]
    }
    lsort -dictionary $points
}

# Hand values of the stub

proc hand_ratio {code {changes {}}} {
    set stub [dict merge $::settings $changes]
    set base [dict get $stub stub_base]
    set ratio [expr {double($base + $code) / ($base + 31 - $code)}]
    foreach side {a b} {
        if {$code == [dict get $stub stub_code_$side]} {
            set ratio [expr {$ratio * (1 + [dict get $stub stub_dev_$side] / 100.0)}]
        }
    }
    return $ratio
}

# the frequency in MHz at a code, a supply and a temperature
proc hand_f {code supply {changes {}} {temp 27}} {
    set stub [dict merge $::settings $changes]
    expr {[dict get $stub stub_f0] * [hand_ratio $code $changes] ** [dict get $stub stub_g]
          * (1 + [dict get $stub stub_line] * ($supply - 3.3))
          * (1 + [dict get $stub stub_tc] * ($temp - 27)) / 1e6}
}

# the supply current in uA: the reference, C V f and the draw from VDDC
proc hand_idd {code supply {changes {}}} {
    set stub [dict merge $::settings $changes]
    expr {([dict get $stub stub_i0] * [hand_ratio $code $changes]
           + [dict get $stub stub_cdyn] * $supply * [hand_f $code $supply $changes] * 1e6
           + [dict get $stub stub_iddc]) * 1e6}
}

# names of the figures in the post script's output, in order
proc figure_names {outcome} {
    lmap {-> name} [regexp -all -line -inline {^(\w+) = } [dict get $outcome post]] {set name}
}

# IS in uA of the swept codes as a deck printed it
proc printed_is {outcome {bench trim}} {
    if {![regexp -line "^\"?$bench is_ua (\[^\"\]*)\"?\$" [dict get $outcome log] -> values]} {
        error "the $bench deck printed no current sweep"
    }
    return $values
}

# IS in uA of the stub at the given codes, every code unless given, by hand
proc hand_is {{codes {}}} {
    if {![llength $codes]} {for {set code 0} {$code < 32} {incr code} {lappend codes $code}}
    lmap code $codes {
        expr {[dict get $::settings stub_i0] * [hand_ratio $code] * [dict get $::sizes sz_ref_scale] * 1e6}
    }
}

# the codes a deck read, in the order of its points
proc read_order {outcome bench} {
    lmap {-> code} [regexp -all -line -inline "^\"?$bench point code (\\d+) " [dict get $outcome log]] {set code}
}

# the step_ps of a code's point as the deck printed it
proc printed_step {outcome bench code} {
    if {![regexp -line "^\"?$bench point code $code supply .* step_ps (\\S+) " [dict get $outcome log] -> step]} {
        error "the $bench deck printed no point at code $code"
    }
    return $step
}

# The lower codes of the two largest steps of the printed sweep. Equal
# steps are a tie within the six printed digits, so a printed pair is
# taken where its step is that close to the second largest.
proc largest_pairs {outcome} {
    set is [printed_is $outcome]
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [list $code [expr {[lindex $is $code+1] / [lindex $is $code]}]]
    }
    set second [lindex [lsort -real -decreasing -index 1 $steps] 1 1]
    set chosen [regexp -all -line -inline {^"?trim pair (\d+)"?$} [dict get $outcome log]]
    set pairs [lmap {-> code} $chosen {set code}]
    if {[llength $pairs] == 2 && [lindex $pairs 0] != [lindex $pairs 1]} {
        set close 1
        foreach code $pairs {
            if {[lindex $steps $code 1] < $second - 4e-6} {set close 0}
        }
        if {$close} {return [lsort -integer $pairs]}
    }
    lsort -integer [lmap step [lrange [lsort -real -decreasing -index 1 $steps] 0 1] {lindex $step 0}]
}

# the points the trim deck must measure, by hand, all at its own supply
proc trim_points {pairs corner} {
    set codes [lsort -unique -integer [list 0 31 {*}$pairs {*}[lmap code $pairs {expr {$code + 1}}]]]
    lsort -dictionary [lmap code $codes {format "%d %.2f" $code $corner}]
}

# the largest frequency step in % over the pairs at a supply
proc hand_step {pairs supply {changes {}}} {
    tcl::mathfunc::max {*}[lmap code $pairs {
        expr {100 * ([hand_f [expr {$code + 1}] $supply $changes] / [hand_f $code $supply $changes] - 1)}
    }]
}

# a copy of the stub with its reference PMOS replaced by a resistor
proc stub_without_reference {} {
    set channel [open [file join $::cases ringosc.spice] r]
    set text [read $channel]
    close $channel
    set path [file join [tcltest::temporaryDirectory] ringosc_no_ref_[pid].spice]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^XMRP .*$} $text "RMRP IREF VDD 1meg"]
    close $channel
    return $path
}

# 1. trim

test trim_bench-1.1 "the stub's current sweep is its hand IS, within the solver's tolerance" -body {
    within [printed_is [trim_run]] [hand_is] 1e-3
} -result ok

test trim_bench-1.2 "at 3.3 V exactly codes 0, 31 and the two largest steps' pairs, and nothing at 3.0 or 3.6 V" -body {
    set outcome [trim_run]
    set expected [trim_points [largest_pairs $outcome] 3.30]
    set points [measured $outcome trim]
    expr {$points eq $expected ? "ok" : "measured {$points}, expected {$expected}"}
} -result ok

test trim_bench-1.3 "the post script's range and step at 3.3 V are the hand values" -body {
    set outcome [trim_run]
    set pairs [largest_pairs $outcome]
    within [concat [figures $outcome fmin_mhz] [figures $outcome fmax_mhz] [figures $outcome step_max_pct]] \
        [list [hand_f 0 3.3] [hand_f 31 3.3] [hand_step $pairs 3.3]] 5e-4
} -result ok

test trim_bench-1.4 "the post script prints the range, the step and the window and nothing else" -body {
    set outcome [trim_run]
    list [dict get $outcome failed] [figure_names $outcome]
} -result {0 {fmin_mhz fmax_mhz step_max_pct window_max_pct}}

# The 3.0 V corners are at -40 C, their own temperature
test trim_bench-1.5 "at a 3.0 V corner exactly its own codes at 3.0 V, and nothing at 3.6 V" -body {
    set outcome [trim_run {} 3.0 -40]
    set expected [trim_points [largest_pairs $outcome] 3.00]
    set points [measured $outcome trim]
    expr {$points eq $expected ? "ok" : "measured {$points}, expected {$expected}"}
} -result ok

test trim_bench-1.6 "at a 3.0 V corner the range and the step are the hand values at 3.0 V" -body {
    set outcome [trim_run {} 3.0 -40]
    set pairs [largest_pairs $outcome]
    list [figure_names $outcome] \
        [within [concat [figures $outcome fmin_mhz] [figures $outcome fmax_mhz] [figures $outcome step_max_pct]] \
            [list [hand_f 0 3.0] [hand_f 31 3.0] [hand_step $pairs 3.0]] 5e-4]
} -result {{fmin_mhz fmax_mhz step_max_pct window_max_pct} ok}

# Two deviations raise the steps into codes 10 and 20 well above the
# others, the larger one first in one run and last in the other.
foreach {number order changes} {
    7 "the larger at the lower code" {stub_code_a 10 stub_dev_a 0.8 stub_code_b 20 stub_dev_b 0.4}
    8 "the larger at the higher code" {stub_code_a 10 stub_dev_a 0.4 stub_code_b 20 stub_dev_b 0.8}
} {
    test trim_bench-1.$number "two raised steps, $order, are measured with both their codes" -body {
        set outcome [trim_run $changes]
        list [measured $outcome trim] [regexp -all -line -inline {^"?trim pair \d+"?$} [dict get $outcome log]]
    } -result [list [trim_points {9 19} 3.30] \
        [expr {[dict get $changes stub_dev_a] > [dict get $changes stub_dev_b]
               ? {{trim pair 9} {trim pair 19}} : {{trim pair 19} {trim pair 9}}}]]

    test trim_bench-1.$number.1 "two raised steps, $order: the largest step is the hand value" -body {
        within [figures [trim_run $changes] step_max_pct] [hand_step {9 19} 3.3 $changes] 5e-4
    } -result ok
}

# A dip at code 1 and a peak at code 30 put the slowest and the fastest
# code inside the range
test trim_bench-1.9 "the slowest and the fastest measured codes are found away from the ends" -body {
    set changes {stub_code_a 1 stub_dev_a -3 stub_code_b 30 stub_dev_b 3}
    set outcome [trim_run $changes]
    list [measured $outcome trim] [within [concat [figures $outcome fmin_mhz] [figures $outcome fmax_mhz]] \
        [list [hand_f 1 3.3 $changes] [hand_f 30 3.3 $changes]] 5e-4]
} -result [list [trim_points {1 29} 3.30] ok]

test trim_bench-1.10 "an output that never toggles gives no figure and fails" -body {
    set outcome [trim_run {stub_f0 0}]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -result {1 0}

test trim_bench-1.11 "a stub without the reference PMOS gives no figure and fails" -setup {
    set stub [stub_without_reference]
} -body {
    set outcome [run_bench trim {} 3.3 27 $stub]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -cleanup {
    file delete $stub
} -result {1 0}

# The deck reads the step pairs where the corner's supply meets its own
# temperature: 3.0 V with -40 C, 3.3 V with 27 C and 3.6 V with 125 C
test trim_bench-1.12 "the deck names its temperature and whether it is the corner's own" -body {
    lmap {vdd temp} {3.3 27 3.0 -40 3.6 125 3.3 -40 3.0 27 3.6 27} {
        regexp -all -line -inline {^"?trim temp .*$} [dict get [trim_run {} $vdd $temp] log]
    }
} -result {{{trim temp 27 own 1}} {{trim temp -40 own 1}} {{trim temp 125 own 1}}\
    {{trim temp -40 own 0}} {{trim temp 27 own 0}} {{trim temp 27 own 0}}}

test trim_bench-1.13 "at 3.3 V and -40 C only codes 0 and 31 are read, from IS at those codes, with no pair and no step" -body {
    set outcome [trim_run {} 3.3 -40]
    set log [dict get $outcome log]
    list [measured $outcome trim] [regexp -all -line -inline {^"?trim supply .*$} $log] \
        [within [printed_is $outcome] [hand_is {0 31}] 1e-3] [regexp -all -line {^"?trim pair } $log] \
        [dict get $outcome failed] [figure_names $outcome] \
        [within [concat [figures $outcome fmin_mhz] [figures $outcome fmax_mhz]] [list [hand_f 0 3.3] [hand_f 31 3.3]] 5e-4]
} -result {{{0 3.30} {31 3.30}} {{trim supply 3.3 codes 2}} ok 0 0 {fmin_mhz fmax_mhz window_max_pct} ok}

# 2. current

# A stub whose 10.0 MHz falls between a code and the next, a fraction of
# the way up from the lower one, with other settings as given
proc bracketing {code fraction {changes {}}} {
    set g [dict get [dict merge $::settings $changes] stub_g]
    set low [expr {[hand_ratio $code $changes] ** $g}]
    set high [expr {[hand_ratio [expr {$code + 1}] $changes] ** $g}]
    dict merge $changes [list stub_f0 [expr {10e6 / ($low + $fraction * ($high - $low))}]]
}

# The deck estimates every code from code 0's frequency and IS raised to
# the sizing study's g of 1.167. Against the stub's g of 1.1 every estimate
# is high, so the walk starts at or below 10.0 MHz. A stub with g = 1.25
# makes every estimate low, so the walk starts at or above it.
foreach {number code fraction pick side stub} {
    1 28 0.45 28 below {}
    2 28 0.55 29 below {}
    3 4 0.45 4 above {stub_g 1.25}
    4 4 0.55 5 above {stub_g 1.25}
} {
    set nearer [expr {$pick == $code ? "lower" : "upper"}]
    test current_bench-2.$number "10.0 MHz between codes $code and [expr {$code + 1}], nearer the $nearer, reached from $side" -body {
        set changes [bracketing $code $fraction $stub]
        set outcome [run_bench current $changes]
        set first [lindex [regexp -line -inline {^"?current point code (\d+) supply \S+ f_mhz (\S+)} [dict get $outcome log]] 2]
        list [figures $outcome code_cal] [within [concat [figures $outcome f_cal_mhz] [figures $outcome idd_ua]] \
            [list [hand_f $pick 3.3 $changes] [hand_idd $pick 3.3 $changes]] 5e-4] \
            [expr {$first < 10 ? "below" : "above"}]
    } -result [list $pick ok $side]
}

# Where the whole range lies on one side of 10.0 MHz, the code at that end
# is taken alone
foreach {number f0 pick where} {
    5 7.5e6 31 "below"
    6 12.8e6 0 "above"
} {
    test current_bench-2.$number "a range wholly $where 10.0 MHz gives code $pick" -body {
        set outcome [run_bench current [list stub_f0 $f0]]
        list [figures $outcome code_cal] [within [concat [figures $outcome f_cal_mhz] [figures $outcome idd_ua]] \
            [list [hand_f $pick 3.3 [list stub_f0 $f0]] [hand_idd $pick 3.3 [list stub_f0 $f0]]] 5e-4]
    } -result [list $pick ok]
}

test current_bench-2.7 "an output that never toggles gives no figure and fails" -body {
    set outcome [run_bench current {stub_f0 0}]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -result {1 0}

test current_bench-2.8 "a stub without the reference PMOS gives no figure and fails" -setup {
    set stub [stub_without_reference]
} -body {
    set outcome [run_bench current {} 3.3 27 $stub]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -cleanup {
    file delete $stub
} -result {1 0}

# 3. ends of the supply range

# Hand values at 3.0 V: f(0) = 10 MHz * (136/167)^1.1 * 0.997 = 7.95426 MHz
# and f(31) = 10 MHz * (167/136)^1.1 * 0.997 = 12.4966 MHz. At 3.6 V the
# factor is 1.003, giving 8.00213 MHz and 12.5718 MHz.
foreach {number vdd} {1 3.0 2 3.6} {
    test trim_ends-3.$number.1 "at $vdd V exactly codes 0 and 31 at $vdd V are measured" -body {
        measured [trim_run {} $vdd 27 trim_ends] ends
    } -result [list "0 [format %.2f $vdd]" "31 [format %.2f $vdd]"]

    test trim_ends-3.$number.2 "at $vdd V the post script's range is the hand f(0) and f(31)" -body {
        set outcome [trim_run {} $vdd 27 trim_ends]
        list [dict get $outcome failed] [figure_names $outcome] \
            [within [concat [figures $outcome fmin_mhz] [figures $outcome fmax_mhz]] \
                [list [hand_f 0 $vdd] [hand_f 31 $vdd]] 5e-4]
    } -result {0 {fmin_mhz fmax_mhz window_max_pct} ok}

    test trim_ends-3.$number.3 "at $vdd V the deck prints its supply, 2 codes and the hand IS of codes 0 and 31" -body {
        set outcome [trim_run {} $vdd 27 trim_ends]
        list [regexp -all -line -inline {^"?ends supply \S+ codes \S+"?$} [dict get $outcome log]] \
            [within [printed_is $outcome ends] [hand_is {0 31}] 1e-3] \
            [regexp -all -line {^"?trim } [dict get $outcome log]]
    } -result [list [list "ends supply [expr {$vdd == 3.0 ? 3 : $vdd}] codes 2"] ok 0]
}

# a hand check of the comment's numbers
test trim_ends-3.3 "the hand values of the ends are those in the comment" -body {
    lmap {code vdd} {0 3.0 31 3.0 0 3.6 31 3.6} {format %.6g [hand_f $code $vdd]}
} -result {7.95426 12.4966 8.00213 12.5718}

test trim_ends-3.4 "an output that never toggles gives no figure and fails" -body {
    set outcome [trim_run {stub_f0 0} 3.0 27 trim_ends]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -result {1 0}

# 4. time step convergence

test convergence-4.1 "on the stub, code 0 at the benches' step is within 0.01 % of its fine read and of the hand value" -body {
    set outcome [run_bench convergence]
    list [dict get $outcome failed] [figure_names $outcome] \
        [expr {abs([figures $outcome step_conv_pct]) <= 0.01}] \
        [within [concat [figures $outcome f_step_mhz] [figures $outcome f_fine_mhz]] [list [hand_f 0 3.3] [hand_f 0 3.3]] 5e-4]
} -result {0 {f_step_mhz f_fine_mhz step_conv_pct} 1 ok}

test convergence-4.2 "an output that never toggles gives no figure and fails" -body {
    set outcome [run_bench convergence {stub_f0 0}]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -result {1 0}

# 5. a code read alike whatever was read before it

# Code 31's step follows from code 0's short run and the IS of the two
# codes alone. The trim deck reads it after code 30 where the pairs are at
# codes 0 and 30, and after code 2 where steps raised at codes 1 and 2 put
# the pairs at codes 0 and 1. Two pairs always leave a code above 1 before
# it. The trim_ends deck reads it after code 0.
test code_read-5.1 "code 31 reads at the same step after code 30, 2 or 0, at 3.3 V and 27 C" -body {
    set low_pairs {stub_code_a 1 stub_dev_a 0.5 stub_code_b 2 stub_dev_b 1.2}
    set runs [list trim [trim_run] trim [trim_run $low_pairs] ends [trim_run {} 3.3 27 trim_ends]]
    set before {}
    set steps {}
    foreach {bench outcome} $runs {
        set order [read_order $outcome $bench]
        lappend before [lindex $order [lsearch -exact $order 31]-1]
        lappend steps [printed_step $outcome $bench 31]
    }
    # six printed digits: one unit of the last apart at most
    set unit [expr {10 ** (floor(log10([lindex $steps 0])) - 5)}]
    set spread [expr {[tcl::mathfunc::max {*}$steps] - [tcl::mathfunc::min {*}$steps]}]
    list $before [expr {$spread <= $unit * (1 + 1e-9) ? "equal" : "steps {$steps} differ by $spread ps"}]
} -result {{30 2 0} equal}

# 6. drift over temperature

# Hand values of the drift stub (stub_tc 2e-4, offsets 0.1 at OUT and -0.05
# at OUT_CORE). At 27 C and 3.3 V code 15 runs at 10 MHz * (151/152)^1.1 =
# 9.92766 MHz and code 16 at 10.0729 MHz, 0.0723 MHz below against 0.0729
# above, so the walk keeps code 15. Against 27 C the frequency moves by
# 2e-4 * -67 = -1.34 % at -40 C and by 2e-4 * 98 = +1.96 % at 125 C at any
# supply. Code 15 reads 9.79462, 9.92766 and 10.1222 MHz at 3.3 V, 9.76524,
# 9.89787 and 10.0919 MHz at 3.0 V and 9.82401, 9.95744 and 10.1526 MHz at
# 3.6 V. OUT is high for acos(-0.1)/pi = 53.188 % of the cycle and OUT_CORE
# for acos(0.05)/pi = 48.408 %. The reversed stub (stub_tc -3e-4, offsets
# swapped) moves by +2.01 % at -40 C and -2.94 % at 125 C, so there the
# fall is at 125 C, and OUT and OUT_CORE trade their duty cycles.
set drift_stub {stub_tc 2e-4 stub_duty_out 0.1 stub_duty_core -0.05}
set drift_reversed {stub_tc -3e-4 stub_duty_out -0.05 stub_duty_core 0.1}

# the code nearest 10.0 MHz at 27 C and 3.3 V by the current bench's rule
proc hand_pick {{changes {}}} {
    for {set code 0} {$code < 31} {incr code} {
        set low [hand_f $code 3.3 $changes]
        set high [hand_f [expr {$code + 1}] 3.3 $changes]
        if {$low < 10 && $high >= 10} {
            return [expr {$high - 10 < 10 - $low ? $code + 1 : $code}]
        }
    }
    expr {[hand_f 0 3.3 $changes] >= 10 ? 0 : 31}
}

# the change in % against 27 C at a temperature
proc hand_drift {temp changes} {
    expr {100 * [dict get [dict merge $::settings $changes] stub_tc] * ($temp - 27)}
}

# the share in % of the cycle that a stub output with offset d is high
proc hand_duty {offset} {
    expr {100 * acos(-$offset) / acos(-1)}
}

# the corner line and the temperature and supply lines of every block
proc blocks {outcome bench} {
    lmap {-> line} [regexp -all -line -inline \
        "^\"?($bench corner \[^\"\]*|\\w+ (?:temp|supply) \[^\"\]*)\"?\$" [dict get $outcome log]] {set line}
}

# the duty lines of the given labels as "label code"
proc duty_codes {outcome labels} {
    lmap {-> label code} [regexp -all -line -inline "^\"?([join $labels |]) duty code (\\d+) " \
        [dict get $outcome log]] {list $label $code}
}

# the walk's points, which must hold the pick and the code across 10.0 MHz from it
proc walk_brackets {outcome pick changes} {
    set other [expr {[hand_f $pick 3.3 $changes] < 10 ? $pick + 1 : $pick - 1}]
    set points [measured $outcome cal]
    expr {"$pick 3.30" in $points && "$other 3.30" in $points ? "ok" : "walk {$points} misses $pick or $other"}
}

set drift_names [list low_pct high_pct code_fixed f_cold_mhz f_room_mhz f_hot_mhz \
    out_pct out_pct out_pct core_pct core_pct core_pct window_max_pct]

foreach {number vdd temp printed} {
    1 3.3 27 {{drift corner supply 3.3 temp 27} {cal temp 27} {cal supply 3.3 codes 32}
              {cold temp -40} {cold supply 3.3 codes 2} {hot temp 125} {hot supply 3.3 codes 2}}
    2 3.0 -40 {{drift corner supply 3 temp -40} {cal temp 27} {cal supply 3.3 codes 32}
               {cold temp -40} {cold supply 3 codes 2} {room temp 27} {room supply 3 codes 2}
               {hot temp 125} {hot supply 3 codes 2}}
    3 3.6 125 {{drift corner supply 3.6 temp 125} {cal temp 27} {cal supply 3.3 codes 32}
               {cold temp -40} {cold supply 3.6 codes 2} {room temp 27} {room supply 3.6 codes 2}
               {hot temp 125} {hot supply 3.6 codes 2}}
} {
    set labels [expr {$vdd == 3.3 ? {cold hot} : {cold room hot}}]

    test drift_bench-6.$number.1 "at $vdd V and $temp C the walk runs at 27 C and 3.3 V, then [join $labels {, }] at $vdd V" -body {
        blocks [trim_run $drift_stub $vdd $temp drift] drift
    } -result [list {*}$printed]

    test drift_bench-6.$number.2 "at $vdd V and $temp C only the fixed code is read after the walk, with one duty line a block" -body {
        set outcome [trim_run $drift_stub $vdd $temp drift]
        set pick [hand_pick $drift_stub]
        list [walk_brackets $outcome $pick $drift_stub] \
            [lmap label $labels {measured $outcome $label}] [duty_codes $outcome $labels]
    } -result [list ok [lrepeat [llength $labels] [list "[hand_pick $drift_stub] [format %.2f $vdd]"]] \
        [lmap label $labels {list $label [hand_pick $drift_stub]}]]

    test drift_bench-6.$number.3 "at $vdd V and $temp C the drift, frequencies and duty cycles are the hand values" -body {
        set outcome [trim_run $drift_stub $vdd $temp drift]
        set pick [hand_pick $drift_stub]
        list [dict get $outcome failed] [figure_names $outcome] [figures $outcome code_fixed] \
            [within [concat [figures $outcome low_pct] [figures $outcome high_pct]] \
                [list [hand_drift -40 $drift_stub] [hand_drift 125 $drift_stub]] 2e-3] \
            [within [concat [figures $outcome f_cold_mhz] [figures $outcome f_room_mhz] [figures $outcome f_hot_mhz]] \
                [lmap t {-40 27 125} {hand_f $pick $vdd $drift_stub $t}] 5e-4] \
            [within [figures $outcome out_pct] [lrepeat 3 [hand_duty 0.1]] 1e-4] \
            [within [figures $outcome core_pct] [lrepeat 3 [hand_duty -0.05]] 1e-4]
    } -result [list 0 $drift_names [hand_pick $drift_stub] ok ok ok ok]
}

test drift_bench-6.4 "a negative stub_tc puts the fall at 125 C, and duty offsets swapped swap the duty cycles" -body {
    set outcome [trim_run $drift_reversed 3.0 -40 drift]
    set pick [hand_pick $drift_reversed]
    list [dict get $outcome failed] [figures $outcome code_fixed] \
        [within [concat [figures $outcome low_pct] [figures $outcome high_pct]] \
            [list [hand_drift 125 $drift_reversed] [hand_drift -40 $drift_reversed]] 2e-3] \
        [within [concat [figures $outcome f_cold_mhz] [figures $outcome f_room_mhz] [figures $outcome f_hot_mhz]] \
            [lmap t {-40 27 125} {hand_f $pick 3.0 $drift_reversed $t}] 5e-4] \
        [within [figures $outcome out_pct] [lrepeat 3 [hand_duty -0.05]] 1e-4] \
        [within [figures $outcome core_pct] [lrepeat 3 [hand_duty 0.1]] 1e-4]
} -result [list 0 [hand_pick $drift_reversed] ok ok ok ok]

test drift_bench-6.5 "the hand values of the drift stub are those in the comment" -body {
    list [lmap code {15 16} {format %.6g [hand_f $code 3.3 $drift_stub]}] [hand_pick $drift_stub] \
        [lmap vdd {3.3 3.0 3.6} {lmap t {-40 27 125} {format %.6g [hand_f 15 $vdd $drift_stub $t]}}] \
        [lmap changes [list $drift_stub $drift_reversed] {lmap t {-40 125} {format %.3g [hand_drift $t $changes]}}] \
        [lmap d {0.1 -0.05} {format %.3f [hand_duty $d]}]
} -result {{9.92766 10.0729} 15 {{9.79462 9.92766 10.1222} {9.76524 9.89787 10.0919} {9.82401 9.95744 10.1526}}\
    {{-1.34 1.96} {2.01 -2.94}} {53.188 48.408}}

test drift_bench-6.6 "an output that never toggles gives no figure and fails" -body {
    set outcome [trim_run {stub_f0 0} 3.3 27 drift]
    list [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -result {1 0}

# 7. line sensitivity

# The drift stub again: its frequency is linear in the supply, so from 3.0
# to 3.6 V it moves by exactly 100 * stub_line = 1 %/V of the 3.3 V value
# at any temperature, while stub_tc moves the three readings together.
# Code 15 reads 9.89787, 9.92766 and 9.95744 MHz at 27 C, 9.76524, 9.79462
# and 9.82401 MHz at -40 C, and 10.0919, 10.1222 and 10.1526 MHz at 125 C.
# The log prints six digits, 1e-4 MHz against a change of 0.06 MHz, so the
# sensitivity is compared within 0.2 %.
foreach {number vdd temp printed} {
    1 3.3 27 {{line corner supply 3.3 temp 27} {cal temp 27} {cal supply 3.3 codes 32}
              {low temp 27} {low supply 3 codes 2} {high temp 27} {high supply 3.6 codes 2}}
    2 3.0 -40 {{line corner supply 3 temp -40} {cal temp 27} {cal supply 3.3 codes 32}
               {low temp -40} {low supply 3 codes 2} {mid temp -40} {mid supply 3.3 codes 2}
               {high temp -40} {high supply 3.6 codes 2}}
    3 3.6 125 {{line corner supply 3.6 temp 125} {cal temp 27} {cal supply 3.3 codes 32}
               {low temp 125} {low supply 3 codes 2} {mid temp 125} {mid supply 3.3 codes 2}
               {high temp 125} {high supply 3.6 codes 2}}
} {
    set labels [expr {$temp == 27 ? {low high} : {low mid high}}]

    test line_bench-7.$number.1 "at $vdd V and $temp C the walk runs at 27 C and 3.3 V, then [join $labels {, }] at $temp C" -body {
        blocks [trim_run $drift_stub $vdd $temp line] line
    } -result [list {*}$printed]

    test line_bench-7.$number.2 "at $vdd V and $temp C only the fixed code is read after the walk, and no duty cycle" -body {
        set outcome [trim_run $drift_stub $vdd $temp line]
        set pick [hand_pick $drift_stub]
        list [walk_brackets $outcome $pick $drift_stub] \
            [lmap label $labels {measured $outcome $label}] [duty_codes $outcome {cal low mid high}]
    } -result [list ok [lmap label $labels {
        list "[hand_pick $drift_stub] [dict get {low 3.00 mid 3.30 high 3.60} $label]"
    }] {}]

    test line_bench-7.$number.3 "at $vdd V and $temp C the sensitivity is 100 times stub_line and the frequencies are the hand values" -body {
        set outcome [trim_run $drift_stub $vdd $temp line]
        set pick [hand_pick $drift_stub]
        list [dict get $outcome failed] [figure_names $outcome] [figures $outcome code_fixed] \
            [within [figures $outcome sens_pct_per_v] [expr {100 * [dict get $settings stub_line]}] 2e-3] \
            [within [concat [figures $outcome f_low_mhz] [figures $outcome f_mid_mhz] [figures $outcome f_high_mhz]] \
                [lmap supply {3.0 3.3 3.6} {hand_f $pick $supply $drift_stub $temp}] 5e-4]
    } -result [list 0 {sens_pct_per_v code_fixed f_low_mhz f_mid_mhz f_high_mhz window_max_pct} \
        [hand_pick $drift_stub] ok ok]
}

test line_bench-7.4 "the hand values of the line readings are those in the comment" -body {
    lmap temp {27 -40 125} {lmap vdd {3.0 3.3 3.6} {format %.6g [hand_f 15 $vdd $drift_stub $temp]}}
} -result {{9.89787 9.92766 9.95744} {9.76524 9.79462 9.82401} {10.0919 10.1222 10.1526}}

# With stub_g 8 against the deck's g of 1.167 every estimate above code 0
# is far low. 10.0 MHz falls between codes 2 and 3, yet the walk starts at
# code 16 (42.6 MHz) and its eight runs end at code 9 (20.3 MHz), so
# neither a bracket nor an end of the range is reached. Code 0 runs at
# 7.8 MHz and was never measured.
test line_bench-7.5 "a walk whose eight runs reach neither a bracket nor an end picks no code and reads no block" -body {
    set outcome [trim_run [bracketing 2 0.3 {stub_g 8}] 3.3 27 line]
    list [regexp -all -line -inline {^"?cal pick .*$} [dict get $outcome log]] \
        [lsearch -all -inline -regexp [blocks $outcome line] {^(low|mid|high) }] \
        [dict get $outcome failed] [regexp -all -line {^\w+ = \S} [dict get $outcome post]]
} -result {{{cal pick -1}} {} 1 0}

cleanupTests
