# potarc::sizing: the ring's equations, the trim's weights and steps, the
# coverage check and the input files

source [file join [file dirname [info script]] helpers.tcl]
source [file join $potarc_dir sizing.tcl]

set cases [file join [file dirname [file normalize [info script]]] cases sizing]
set inputs [file join $potarc_dir sizing]
namespace import potarc::sizing::*

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# 1. equations

test sizing-1.1 "I = N*C*V*f: 5 stages, 50 fF, 3.6 V and 10 MHz give 9.0 uA" -body {
    format %.4f [expr {[frequency_current 5 50e-15 3.6 10e6] * 1e6}]
} -result 9.0000

test sizing-1.2 "sensitivity from two tabulated points: 10.0 to 9.9 MHz for VT 0.50 to 0.55 V is -0.1" -body {
    format %.4f [sensitivity 10.0 9.9 0.50 0.55]
} -result -0.1000

test sizing-1.3 "sensitivity of a fixed bias at 0.25 V overdrive, IS as (VG - VT)^2 at VT 0.578 V" -body {
    # ((0.24/0.25)^2 - 1)/(0.01/0.578) = -0.0784/0.017301, near -2*VT/(VG - VT) = -4.6
    set f0 [expr {0.25 ** 2}]
    set f1 [expr {0.24 ** 2}]
    format %.3f [sensitivity $f0 $f1 0.578 0.588]
} -result -4.532

test sizing-1.4 "two equal points give no sensitivity and fail" -body {
    sensitivity 10.0 9.9 0.5 0.5
} -returnCodes error -result "sizing: sensitivity needs a nonzero base and two different points"

foreach g {1.0 0.9} {
    test sizing-2.1.$g "g from a tabulated curve f = 3*IS^$g" -body {
        set is0 8.49
        set is1 8.61
        set f0 [expr {3.0 * $is0 ** $g}]
        set f1 [expr {3.0 * $is1 ** $g}]
        format %.6f [exponent $is0 $f0 $is1 $f1]
    } -result [format %.6f $g]
}

test sizing-2.2 "g from a curve with both exponents picks the larger at a point" -body {
    # code pairs with exponents 0.9, 1.0 and 0.95: the largest is 1.0
    set gs [list [exponent 8.0 [expr {8.0 ** 0.9}] 8.1 [expr {8.1 ** 0.9}]] \
                 [exponent 9.0 9.0 9.1 9.1] \
                 [exponent 10.0 [expr {10.0 ** 0.95}] 10.2 [expr {10.2 ** 0.95}]]]
    format %.3f [tcl::mathfunc::max {*}$gs]
} -result 1.000

test sizing-2.3 "equal currents give no exponent and fail" -body {
    exponent 8.0 9.0 8.0 9.1
} -returnCodes error -result "sizing: exponent needs two different positive currents and positive frequencies"

test sizing-2.4 "a negative frequency gives no exponent and fails" -body {
    exponent 8.0 -9.0 8.1 9.1
} -returnCodes error -result "sizing: exponent needs two different positive currents and positive frequencies"

# 3. trim: range, steps and mismatch

test sizing-3.1 "1 % a side: range 1.716" -body {
    format %.4f [trim_range 100 5]
} -result 1.7161

test sizing-3.2 "1 % a side: largest nominal step 1.78 % at g = 1" -body {
    lassign [largest_step 100 5 1.0 0.0] code nominal
    list $code [format %.3f $nominal]
} -result {0 1.777}

test sizing-3.3 "the step at code 30 equals the one at code 0 with equal bases" -body {
    expr {abs([step_pct 30 100 5 1.0] - [step_pct 0 100 5 1.0]) < 1e-12}
} -result 1

test sizing-3.4 "g = 1.1 scales the step at code 0 to 1.96 %" -body {
    # (1.01*131/130)^1.1 - 1 = 1.017769^1.1 - 1
    format %.3f [step_pct 0 100 5 1.1]
} -result 1.956

test sizing-3.5 "a step of 1.99 % is accepted" -body {
    step_ok 1.99 2.0
} -result 1

test sizing-3.6 "a step of 2.01 % is refused" -body {
    step_ok 2.01 2.0
} -result 0

test sizing-3.7 "units switched from code to code+1" -body {
    lmap code {0 1 3 7 15 16 30} {units_switched $code}
} -result {1 3 7 15 31 1 1}

test sizing-3.8 "the 15 to 16 carry at a unit sigma of 2 %: sqrt(62) units of a half step, 0.136 %" -body {
    # 2 % * sqrt(31/115^2 + 31/116^2); the design review rounds the half step to 0.87 % and gets 0.137 %
    format %.3f [step_sigma_pct 15 100 5 1.0 2.0]
} -result 0.136

test sizing-3.9 "with mismatch the largest step moves to the carry" -body {
    # (116/115)^2 - 1 = 1.7467 % and 3*0.13635 %
    lassign [largest_step 100 5 1.0 2.0] code nominal sigma worst
    list $code [format %.3f $worst]
} -result {15 2.156}

test sizing-3.10 "a unit stack's sigma from the kit's coefficients" -body {
    # gm/ID 7.46 /V, 0.5 x 60 um: VT term 7.46*7 mV/sqrt(30) = 0.953 %,
    # beta term 0.5 %/sqrt(30) = 0.091 %, width term 3 nm/0.5 um/sqrt(6) = 0.245 %
    format %.3f [unit_sigma 7.46 0.5 60.0 6 7.0e-3 0.5e-2 3.0e-3]
} -result 0.989

# 4. coverage, direct and as a product

# Correlated corners: each point's f(31) is 1.40 times its f(0), and the
# terms multiply to 1.4175 although the points span less than the range
set correlated {
    {slow 7.20 10.08} {typical 8.50 11.90} {fast 9.99 13.986}
}

test sizing-4.1 "direct coverage just inside: largest f(0) 9.99, smallest f(31) 10.08" -body {
    set c [coverage $correlated 10.0]
    list [dict get $c closes] [dict get $c f0_at] [dict get $c f31_at] \
        [format %.3f [dict get $c margin_low]] [format %.3f [dict get $c margin_high]]
} -result {1 fast slow 0.100 0.800}

test sizing-4.2 "direct coverage just past: f(0) at 10.01" -body {
    set points [lreplace $correlated 2 2 {fast 10.01 14.014}]
    set c [coverage $points 10.0]
    list [dict get $c closes] [format %.3f [dict get $c margin_low]]
} -result {0 -0.100}

test sizing-4.3 "direct coverage just past: f(31) at 9.99" -body {
    set points [lreplace $correlated 0 0 {slow 7.20 9.99}]
    dict get [coverage $points 10.0] closes
} -result 0

test sizing-4.4 "the product of terms fails where direct coverage passes" -body {
    set product [coverage_product {1.25 1.08 1.05} 1.40]
    list [format %.4f [dict get $product product]] [dict get $product closes] \
        [dict get [coverage $correlated 10.0] closes]
} -result {1.4175 0 1}

test sizing-4.5 "the common scale centres the window" -body {
    # k = 10/sqrt(9.99*10.08) = 0.996522
    set c [coverage $correlated 10.0]
    set k [dict get $c scale]
    list [format %.4f [expr {$k * 9.99}]] [format %.4f [expr {$k * 10.08}]] [format %.3f [dict get $c centred]]
} -result {9.9553 10.0449 0.449}

# 5. the worst item, with unequal values in both orders

test sizing-5.1 "greatest f(0), larger value first" -body {
    dict get [coverage {{a 9.9 12} {b 9.5 12}} 10.0] f0_at
} -result a

test sizing-5.2 "greatest f(0), larger value last" -body {
    dict get [coverage {{b 9.5 12} {a 9.9 12}} 10.0] f0_at
} -result a

test sizing-5.3 "least f(31), smaller value first" -body {
    dict get [coverage {{a 9 10.2} {b 9 11.0}} 10.0] f31_at
} -result a

test sizing-5.4 "least f(31), smaller value last" -body {
    dict get [coverage {{b 9 11.0} {a 9 10.2}} 10.0] f31_at
} -result a

test sizing-5.5 "greatest and least of a key in both orders" -body {
    set x {name x v 2.0}
    set y {name y v 3.0}
    lmap items [list [list $x $y] [list $y $x]] {
        list [dict get [worst $items v greatest] name] [dict get [worst $items v least] name]
    }
} -result {{y x} {y x}}

test sizing-5.6 "nothing to pick from fails" -body {
    worst {} v greatest
} -returnCodes error -result "sizing: nothing to pick the greatest v from"

test sizing-5.7 "the drift choice takes the least worse of drift/8 % and line/(3 %/V), candidate first" -body {
    # density 1: drift 1 %, line 0.83 %/V, score 0.278; density 2: drift 3 %, score 0.375
    lassign [potarc::sizing::choose_drift [read_table [file join $cases drift_first.txt]] 0.578 0.667] pick
    list [dict get $pick density] [format %.3f [dict get $pick score]] [format %.3f [dict get $pick line]]
} -result {1 0.278 0.833}

test sizing-5.8 "the drift choice, candidate last" -body {
    lassign [potarc::sizing::choose_drift [read_table [file join $cases drift_last.txt]] 0.578 0.667] pick
    dict get $pick density
} -result 1

# 6. input files

test sizing-6.1 "the committed specification reads with every key and its source" -body {
    set spec [read_facts [file join $inputs spec.txt] $potarc::sizing::spec_keys]
    list [dict get $spec frequency value] [dict get $spec temp_min value] [dict get $spec frequency source]
} -result {10.0e6 -40 {Ring oscillator specification, rows trim_range_low and trim_range_high}}

test sizing-6.2 "the committed device facts read" -body {
    dict get [read_facts [file join $inputs devices.txt] $potarc::sizing::device_keys] rppd_rsh value
} -result 260

foreach {case keys message} {
    spec_missing spec_keys "sizing: spec_missing.txt: frequency is missing"
    spec_negative spec_keys "sizing: spec_negative.txt:4: vdd_min: -3.0 must be above zero"
    spec_garbled spec_keys "sizing: spec_garbled.txt:3: frequency: 'ten' is not a number"
    spec_unit spec_keys "sizing: spec_unit.txt:11: idd_max: unit 'uA' where 'A' is expected"
    spec_twice spec_keys "sizing: spec_twice.txt:13: frequency is given twice"
    spec_unknown spec_keys "sizing: spec_unknown.txt:13: speed is not a known input"
    spec_short spec_keys "sizing: spec_short.txt:13: 'vdd_typ' is not 'name value unit source'"
    devices_missing device_keys "sizing: devices_missing.txt: avt_n is missing"
} {
    test sizing-6.3.$case "$case fails with a message naming it" -body {
        read_facts [file join $cases $case.txt] [set potarc::sizing::$keys]
    } -returnCodes error -result $message
}

test sizing-6.4 "a file that does not exist fails" -body {
    read_facts [file join $cases nothing.txt] $potarc::sizing::spec_keys
} -returnCodes error -result "sizing: nothing.txt: cannot be read"

test sizing-6.5 "a study table with a garbled row fails" -body {
    read_table [file join $cases study_garbled.txt]
} -returnCodes error -result "sizing: study_garbled.txt:5: f_mhz 'fast' is not a number"

test sizing-6.6 "a study table without its params line fails" -body {
    read_table [file join $cases study_noparams.txt]
} -returnCodes error -result "sizing: study_noparams.txt: the params line, the columns or the rows are missing"

test sizing-6.7 "a study table with a short row fails" -body {
    read_table [file join $cases study_short.txt]
} -returnCodes error -result "sizing: study_short.txt:4: the row does not match the table's columns"

test sizing-6.8 "a step longer than a two-thousandth of the period fails, naming the point" -body {
    potarc::sizing::check_steps [read_table [file join $cases study_step.txt]] study_step.txt
} -returnCodes error -result "sizing: study_step.txt: the step of 52.67 ps is longer than a two-thousandth of the period 105.29 ns (corner ff, temp 125, vdd 3.6, code 0)"

test sizing-6.9 "steps of exactly and just below a two-thousandth of the period pass" -body {
    potarc::sizing::check_steps [read_table [file join $cases study_step_ok.txt]] study_step_ok.txt
} -result {}

# 7. the committed parameter file is what the script writes now

test sizing-7.1 "the sizing run writes the committed parameter files" -body {
    set out [file join [tcltest::temporaryDirectory] sizing_[pid]]
    set params [potarc::sizing::run $inputs]
    potarc::sizing::write_params $out $params "spec.txt, devices.txt and the study tables"
    set same {}
    foreach file {params.spice params.tcl} {
        set a [open [file join $inputs $file]]
        set b [open [file join $out $file]]
        lappend same [expr {[read $a] eq [read $b]}]
        close $a
        close $b
    }
    file delete -force $out
    set same
} -output * -match glob -result {1 1}

test sizing-7.2 "the parameter files say that the script generated them" -body {
    lmap file {params.spice params.tcl} {
        set channel [open [file join $inputs $file]]
        set first [gets $channel]
        close $channel
        string match "*generated by potarc/sizing.tcl*" $first
    }
} -result {1 1}

test sizing-7.3 "the committed study closes the window at every point with every step at most 2 % at three sigma" -body {
    potarc::sizing::run $inputs
    set v $potarc::sizing::verdict
    list [dict get $v closes] [expr {[dict get $v margin_low] > 0}] [expr {[dict get $v margin_high] > 0}] [dict get $v step_ok]
} -output * -match glob -result {1 1 1 1}

# 8. the script as a program

# Exit status and output of a sizing.tcl run as a program
proc run_sizing {script args} {
    set failed [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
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

test sizing-8.1 "without a study table the script fails, names the table and writes nothing" -setup {
    # The script reads the tables in the sizing folder next to itself, so
    # it runs from a copy of the package with the study table left out.
    set copy [makeDirectory sizing_no_study]
    set package [file join $copy potarc]
    file mkdir [file join $package sizing]
    foreach file [glob -directory $potarc_dir *.tcl] {file copy $file $package}
    foreach file [glob -directory $inputs *] {
        if {![string match study.*.txt [file tail $file]]} {
            file copy $file [file join $package sizing]
        }
    }
} -body {
    set out [file join $copy out]
    list {*}[run_sizing [file join $package sizing.tcl] $out] [file exists $out]
} -cleanup {
    removeDirectory sizing_no_study
} -result {1 {sizing: there is no study table in potarc/sizing; make study runs it} 0}

cleanupTests
