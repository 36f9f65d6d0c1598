# The arithmetic of the oscillator benches on stub cells of known behaviour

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

# stub cells of each bench
set stubs {
    trim_dc  {bias_res.spice trim_mirror.spice sg13_hv_pmos.spice}
    bias_ir  {bias_res.spice trim_mirror.spice sg13_hv_pmos.spice}
    bias_off {bias_res_off.spice trim_mirror_off.spice}
    rppd_r1  {}
}

# stub settings, of which a test changes only what it checks
set settings {
    stub_cn 0.78 stub_vsg 0.87 stub_in 1.4e-6 stub_ip 1.42e-6
    stub_line 0 stub_tc1 0 stub_tc2 0 stub_copy_err 0
    stub_dev_a 0 stub_code_a 0 stub_dev_b 0 stub_code_b 0
    stub_off_cn 0.001 stub_off_cp 0.002 stub_off_fd 0.003 stub_off_iin 0.004
    stub_off_leak 1.5e-9 stub_off_out_leak 0.25e-9
}

# Run a bench on its stubs in a folder of its own and return the log.
# Options: -set {name value ...} changes stub settings, -deck runs another
# copy of the bench, -cells replaces the stub files, -line adds a line
# after the settings.
proc run_bench {bench args} {
    set options [dict merge [list -set {} -deck [file join $::benches $bench.sp] \
        -cells [dict get $::stubs $bench] -line ""] $args]
    if {[auto_execok ngspice] eq ""} {error "ngspice is not on the PATH"}
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set"}
    set spiceinit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit]
    if {![file exists $spiceinit]} {error "the kit's .spiceinit is missing: $spiceinit"}

    set channel [open [dict get $options -deck] r]
    set lines [split [read $channel] \n]
    close $channel

    # title first, then what the sign-off tool would add, then the bench
    set deck [list [lindex $lines 0] ".param vdd=3.3" \
        ".include [file join $::top potarc sizing params.spice]" \
        ".lib cornerRES.lib res_typ"]

    # The stub mirror switches on the code through step functions, which
    # Newton does not see, so a sweep point can stop up to reltol from the
    # exact ratio. A tight reltol keeps that far below the figures we check.
    lappend deck ".option reltol=1e-7"
    dict for {name value} [dict merge $::settings [dict get $options -set]] {
        lappend deck ".param $name=$value"
    }
    lappend deck [dict get $options -line]
    foreach cell [dict get $options -cells] {
        lappend deck ".include [file join $::cases $cell]"
    }
    lappend deck {*}[lrange $lines 1 end]

    set dir [file join [tcltest::temporaryDirectory] ringosc_[pid]_[incr ::run]]
    file mkdir $dir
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
        set status [catch {exec env PDK=ihp-sg13g2 timeout 60 ngspice -b run.sp 2>@1} log]
    } finally {
        cd $here
        file delete -force $dir
    }
    return "$log\nngspice status $status"
}

# every value of a figure in a log; none, or one that is not a number, is an error
proc figures {log name} {
    set values {}
    foreach {-> value} [regexp -all -line -inline "^$name = (.*)\$" $log] {
        if {![string is double -strict $value]} {
            error "the run gave no number for $name: '$value'"
        }
        lappend values $value
    }
    if {![llength $values]} {
        error "the run gave no $name ([lindex [split $log \n] end])"
    }
    return $values
}

# "ok" when every value is within a tolerance of its expected value
proc within {values expected tolerance} {
    if {[llength $values] == [llength $expected]} {
        set close 1
        foreach value $values hand $expected {
            if {abs($value - $hand) > $tolerance} {set close 0}
        }
        if {$close} {return ok}
    }
    return "got {$values}, expected {$expected} within $tolerance"
}

# the count of figure lines in a log
proc figure_lines {log} {
    regexp -all -line {^\w+ = \S} $log
}

# a limit of a row of signoff/ringosc.toml
proc row_limit {row key} {
    set channel [open [file join $::top signoff ringosc.toml] r]
    set text [read $channel]
    close $channel
    foreach block [split [string map {{[[spec]]} \x01} $text] \x01] {
        if {[regexp -line "^name = \"$row\"\$" $block]
            && [regexp -line "^$key = (\\S+)\$" $block -> value]} {
            return $value
        }
    }
    error "no $key of row $row"
}

# A copy of a bench in a folder of its own with a patch applied; returns its path
proc patched {bench patch} {
    set dir [file join [tcltest::temporaryDirectory] ringosc_patch_[pid]_[incr ::run]]
    file mkdir $dir
    file copy [file join $::benches $bench.sp] $dir
    exec patch -s -d $dir -p1 -i [file join $::cases $patch]
    return [file join $dir $bench.sp]
}

# Hand values of the stub mirror, deviations given as {code pct ...}

proc stub_ratio {code deviations} {
    set base [dict get $::sizes sz_trim_base]
    set ratio [expr {double($base + $code) / ($base + 31 - $code)}]
    foreach {at pct} $deviations {
        if {$at == $code} {set ratio [expr {$ratio * (1 + $pct / 100.0)}]}
    }
    return $ratio
}

# smallest and largest step in %, and the largest raised to g
proc hand_steps {deviations} {
    set steps {}
    for {set code 0} {$code < 31} {incr code} {
        lappend steps [expr {([stub_ratio [expr {$code + 1}] $deviations] / [stub_ratio $code $deviations] - 1) * 100}]
    }
    set low [tcl::mathfunc::min {*}$steps]
    set high [tcl::mathfunc::max {*}$steps]
    set g [dict get $::sizes sz_g_max]
    list $low $high [expr {((1 + $high / 100) ** $g - 1) * 100}]
}

# R1 from its squares and contact ends at a temperature, as the kit has it
proc hand_r1 {temp} {
    set dt [expr {$temp - 27.0}]
    expr {260 * [dict get $::sizes sz_r1_l] / 0.512 * (1 + 170e-6 * $dt + 0.4e-6 * $dt * $dt)
          + 140 * (1 - 950e-6 * $dt)}
}

# 1. trim_dc

test trim_dc-1.1 "a single deviation reads as the highest ratio error, exact codes as the lowest" -body {
    set log [run_bench trim_dc -set {stub_code_a 17 stub_dev_a 0.5}]
    within [figures $log ratio_err_pct] {0.5 0} 1e-4
} -result ok

test trim_dc-1.2 "a negative deviation reads as the lowest ratio error" -body {
    set log [run_bench trim_dc -set {stub_code_a 17 stub_dev_a -0.5}]
    within [figures $log ratio_err_pct] {0 -0.5} 1e-4
} -result ok

test trim_dc-1.3 "the same deviation is found at an early code and at a late code" -body {
    set found {}
    foreach code {2 29} {
        lappend found {*}[figures [run_bench trim_dc -set [list stub_code_a $code stub_dev_a 0.6]] ratio_err_pct]
    }
    within $found {0.6 0 0.6 0} 1e-4
} -result ok

test trim_dc-1.4 "a rise early and a fall late read the same as a fall early and a rise late" -body {
    set found {}
    foreach {early late} {0.6 -0.6 -0.6 0.6} {
        set log [run_bench trim_dc -set [list stub_code_a 2 stub_dev_a $early stub_code_b 29 stub_dev_b $late]]
        lappend found {*}[figures $log ratio_err_pct]
    }
    within $found {0.6 -0.6 0.6 -0.6} 1e-4
} -result ok

test trim_dc-1.5 "deviations at codes 0 and 31, the ends of the sweep, are read" -body {
    set log [run_bench trim_dc -set {stub_code_a 0 stub_dev_a 0.3 stub_code_b 31 stub_dev_b -0.4}]
    within [figures $log ratio_err_pct] {0.3 -0.4} 1e-4
} -result ok

test trim_dc-1.6 "+1.01 % reads past the row's 1 % limit and +0.99 % inside it" -body {
    set limit [row_limit trim_ratio max]
    set found {}
    foreach pct {1.01 0.99} {
        set high [lindex [figures [run_bench trim_dc -set [list stub_code_a 12 stub_dev_a $pct]] ratio_err_pct] 0]
        lappend found [format %.4f $high] [expr {$high > $limit ? "past" : "inside"}]
    }
    set found
} -result {1.0100 past 0.9900 inside}

# smallest step, largest step and largest step raised to g, as read
proc read_steps {log} {
    list {*}[figures $log istep_min_pct] {*}[figures $log istep_max_pct] {*}[figures $log fstep_max_pct]
}

test trim_dc-2.1 "the exact ratio gives the hand steps" -body {
    within [read_steps [run_bench trim_dc]] [hand_steps {}] 1e-4
} -result ok

test trim_dc-2.2 "a deviation at one code moves two steps, as by hand" -body {
    within [read_steps [run_bench trim_dc -set {stub_code_a 10 stub_dev_a 0.5}]] [hand_steps {10 0.5}] 1e-4
} -result ok

test trim_dc-2.3 "a step that falls gives a negative smallest step" -body {
    set steps [read_steps [run_bench trim_dc -set {stub_code_a 15 stub_dev_a -2}]]
    list [expr {[lindex $steps 0] < 0}] [within $steps [hand_steps {15 -2}] 1e-4]
} -result {1 ok}

test trim_dc-2.4 "deviations at codes 0 and 31 move the first and the last step" -body {
    set log [run_bench trim_dc -set {stub_code_a 0 stub_dev_a -0.6 stub_code_b 31 stub_dev_b -0.3}]
    within [read_steps $log] [hand_steps {0 -0.6 31 -0.3}] 1e-4
} -result ok

test trim_dc-2.5 "the copy error of the bias cell, and the chain error with a deviation on top" -body {
    set log [run_bench trim_dc -set {stub_copy_err 2 stub_code_a 9 stub_dev_a 0.5}]
    within [list {*}[figures $log copy_err_pct] {*}[figures $log chain_err_pct]] {2 2.51 2} 1e-4
} -result ok

test trim_dc-2.6 "the output at codes 0 and 31 is the trim input times the ratio" -body {
    set log [run_bench trim_dc -set {stub_copy_err 2}]
    set input [expr {[dict get $sizes sz_copy_ratio] * 1.02 * ([dict get $settings stub_in] + [dict get $settings stub_ip]) * 1e6}]
    within [list {*}[figures $log is0_ua] {*}[figures $log is31_ua]] \
        [list [expr {$input * [stub_ratio 0 {}]}] [expr {$input * [stub_ratio 31 {}]}]] 1e-5
} -result ok

test trim_dc-3.1 "a sweep that stops at code 30 gives no figure" -setup {
    set deck [patched trim_dc sweep_short.patch]
} -body {
    set log [run_bench trim_dc -deck $deck]
    list [figure_lines $log] [regexp -line {^trim_dc: the sweep holds 31 codes, not 32$} $log]
} -cleanup {
    file delete -force [file dirname $deck]
} -result {0 1}

test trim_dc-3.2 "a sweep from code 31 down to 0 gives no figure" -setup {
    set deck [patched trim_dc sweep_reversed.patch]
} -body {
    set log [run_bench trim_dc -deck $deck]
    list [figure_lines $log] [regexp -line {^trim_dc: the swept codes are not 0 to 31 in order$} $log]
} -cleanup {
    file delete -force [file dirname $deck]
} -result {0 1}

test trim_dc-3.3 "a missing trim mirror gives no figure and fails" -body {
    figures [run_bench trim_dc -cells {bias_res.spice sg13_hv_pmos.spice}] ratio_err_pct
} -returnCodes error -match glob -result "the run gave no ratio_err_pct*"

# 2. bias_ir

# IN + IP of the stub at 3.3 V against the hand formula in %, at a
# temperature where the stub's drift factor is known
proc hand_ir_err {temp {drift 1}} {
    set vgs [dict get $::settings stub_cn]
    set vsg [dict get $::settings stub_vsg]
    set hand [expr {(2 * 3.3 - $vgs - $vsg) / [hand_r1 $temp]}]
    expr {(([dict get $::settings stub_in] + [dict get $::settings stub_ip]) * $drift / $hand - 1) * 100}
}

test bias_ir-1.1 "R1 of the bench at 27 C is R1 by hand" -body {
    within [figures [run_bench bias_ir] r1_mohm] [expr {[hand_r1 27] / 1e6}] 1e-5
} -result ok

test bias_ir-1.2 "the kit's rppd at R1's size is R1 by hand at -40, 27 and 125 C" -body {
    set log [run_bench rppd_r1 -deck [file join $cases rppd_r1.sp]]
    within [figures $log r1_ohm] [lmap temp {-40 27 125} {hand_r1 $temp}] 10
} -result ok

test bias_ir-1.3 "IN + IP against the hand formula with the stub's CN and CP" -body {
    within [figures [run_bench bias_ir] ir_err_pct] [hand_ir_err 27] 1e-4
} -result ok

# The drift terms make the line figure depend on the temperature it is taken at.
test bias_ir-1.4 "a current that rises 5 % of its 3.3 V, 27 C value a volt reads 5 %/V" -body {
    set log [run_bench bias_ir -set {stub_tc1 1e-4 stub_tc2 2e-6 stub_line 0.05}]
    within [figures $log ir_line_pct_per_v] 5 1e-3
} -result ok

test bias_ir-1.5 "the drift from 27 C to -40 and 125 C of a current with known coefficients" -body {
    set log [run_bench bias_ir -set {stub_tc1 1e-4 stub_tc2 2e-6 stub_line 0.05}]
    within [list {*}[figures $log ir_cold_pct] {*}[figures $log ir_hot_pct]] \
        [list [expr {(-67 * 1e-4 + 67 * 67 * 2e-6) * 100}] [expr {(98 * 1e-4 + 98 * 98 * 2e-6) * 100}]] 1e-3
} -result ok

# The temperature loop ends at 125 C, so a -40 C corner shows whether the
# bench puts the corner's temperature back before the supply loop.
test bias_ir-1.6 "at a -40 C corner, IN + IP, R1 and the line are taken at -40 C" -body {
    set log [run_bench bias_ir -set {stub_tc1 1e-4 stub_tc2 2e-6 stub_line 0.05} -line ".temp -40"]
    set drift [expr {1 - 67 * 1e-4 + 67 * 67 * 2e-6}]
    list [within [list {*}[figures $log ir_err_pct] {*}[figures $log r1_mohm]] \
              [list [hand_ir_err -40 $drift] [expr {[hand_r1 -40] / 1e6}]] 1e-4] \
        [within [figures $log ir_line_pct_per_v] [expr {5 / $drift}] 1e-3]
} -result {ok ok}

# 3. bias_off

test bias_off-1.1 "the supply current in nA at codes 0 and 31" -body {
    within [figures [run_bench bias_off] idd_off_na] {1.75 2.0} 1e-4
} -result ok

test bias_off-1.2 "the largest gate distance is read whichever gate holds it" -body {
    set found {}
    foreach gate {cn cp fd iin} {
        set others {0.001 0.002 0.003}
        set changes {}
        foreach name {cn cp fd iin} {
            if {$name eq $gate} {set value 0.004} else {set others [lassign $others value]}
            lappend changes stub_off_$name $value
        }
        lappend found {*}[figures [run_bench bias_off -set $changes] gate_off_mv]
    }
    within $found {4 4 4 4 4 4 4 4} 1e-4
} -result ok

test bias_off-1.3 "unequal distances in rising and in falling order give the largest" -body {
    set found {}
    foreach order {{0.001 0.002 0.003 0.0045} {0.0045 0.003 0.002 0.001}} {
        lassign $order cn cp fd iin
        set log [run_bench bias_off -set [list stub_off_cn $cn stub_off_cp $cp stub_off_fd $fd stub_off_iin $iin]]
        lappend found {*}[figures $log gate_off_mv]
    }
    within $found {4.5 4.5 4.5 4.5} 1e-4
} -result ok

test bias_off-1.4 "a gate beyond its rail counts by its distance" -body {
    within [figures [run_bench bias_off -set {stub_off_cn -0.006}] gate_off_mv] {6 6} 1e-4
} -result ok

test bias_off-1.5 "a bias cell without the fold node gives no figure and fails" -setup {
    set stub [file join [tcltest::temporaryDirectory] bias_res_no_fd_[pid].spice]
    set channel [open [file join $cases bias_res_off.spice] r]
    set text [read $channel]
    close $channel
    set channel [open $stub w]
    puts -nonewline $channel [regsub -line {^VFD .*$} $text ""]
    close $channel
} -body {
    figures [run_bench bias_off -cells [list $stub trim_mirror_off.spice]] gate_off_mv
} -cleanup {
    file delete $stub
} -returnCodes error -match glob -result "the run gave no number for gate_off_mv*"

cleanupTests
