# Sizing of the ring oscillator, from the specification, the kit's facts and the study
#   tclsh potarc/sizing.tcl ?-next? ?OUTDIR?

namespace eval potarc::sizing {
    namespace export read_facts read_table frequency_current sensitivity exponent \
        trim_ratio trim_range step_pct units_switched step_sigma_pct largest_step \
        step_ok worst coverage coverage_product unit_sigma mim_side
    variable home [file join [file dirname [file normalize [info script]]] sizing]

    # Keys of the two input files: kind and unit. A signed value is allowed
    # only where the quantity can be negative.
    variable spec_keys {
        frequency positive Hz  vdd_min positive V  vdd_nom positive V
        vdd_max positive V  temp_min signed C  temp_nom signed C
        temp_max signed C  step_max positive %  idd_max positive A
        code_bits count -
    }
    variable device_keys {
        rppd_rsh positive ohm/sq  rppd_rsh_wcs positive ohm/sq
        rppd_rsh_bcs positive ohm/sq  rppd_tc1 signed 1/K
        cmim_density positive F/um2  cmim_wcs positive -  cmim_bcs positive -
        cmim_perimeter positive F/um
        vtn_cold positive V  vtn_nom positive V  vtn_hot positive V
        vtp_cold positive V  vtp_nom positive V  vtp_hot positive V
        avt_n positive V*um  abeta_n positive um  sigma_w_n positive um
        tox_n positive um
    }

    # Design choices, each used once below
    variable choice {
        is_budget    9.6e-6
        cdev         10e-15
        mim_share    0.70
        vov_trip     0.28
        ir_budget    3.9e-6
        ref_scale    4
        r1_w         0.5
        r1_segments  48
        sw_n_w 1.0  sw_n_l 0.5  sw_p_w 2.0  sw_p_l 0.5
        replica_wmin 0.5
        ref_n_w 1.0  ref_p_w 1.0
        fold_w 2.0  fold_l 4.0
        shift_w 2.0  shift_l 2.0
        trim_w 0.5  trim_stack 2  trim_base_stack 1  trim_l_step 0.5
        stack_vt_factor 1.10
        cover_margin 3.0
        step_reserve 0.1
        center_band  1.0
        startup_budget 2e-6
        out_allowance 1.0e-6
        eps0 8.854e-12
        eps_ox 3.9
    }

    # what the last run found: coverage and the largest step at 3 sigma
    variable verdict {}

    # Sizes before any study has run
    variable first {
        trim_base 100  trim_l 10.0  density 1  starve_l 2
    }
}

# Input files

# Read a file of "name value unit source" lines against its keys
proc potarc::sizing::read_facts {path triples} {
    set keys [dict create]
    foreach {name kind unit} $triples {dict set keys $name [list $kind $unit]}
    set where [file tail $path]
    if {[catch {open $path r} channel]} {
        error "sizing: $where: cannot be read"
    }
    set text [read $channel]
    close $channel
    set facts [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} continue
        if {![regexp {^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S.*)$} $line -> name value unit source]} {
            error "sizing: $where:$number: '$line' is not 'name value unit source'"
        }
        if {![dict exists $keys $name]} {
            error "sizing: $where:$number: $name is not a known input"
        }
        if {[dict exists $facts $name]} {
            error "sizing: $where:$number: $name is given twice"
        }
        lassign [dict get $keys $name] kind expected
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "sizing: $where:$number: $name: '$value' is not a number"
        }
        if {$kind ne "signed" && $value <= 0} {
            error "sizing: $where:$number: $name: $value must be above zero"
        }
        if {$kind eq "count" && ![string is integer -strict $value]} {
            error "sizing: $where:$number: $name: $value must be a whole number"
        }
        if {$unit ne $expected} {
            error "sizing: $where:$number: $name: unit '$unit' where '$expected' is expected"
        }
        dict set facts $name [dict create value $value unit $unit source $source]
    }
    foreach name [dict keys $keys] {
        if {![dict exists $facts $name]} {
            error "sizing: $where: $name is missing"
        }
    }
    return $facts
}

proc potarc::sizing::value {facts name} {
    dict get $facts $name value
}

# Equations

# I = N*C*V*f
proc potarc::sizing::frequency_current {stages capacitance swing frequency} {
    expr {$stages * $capacitance * $swing * $frequency}
}

# S = (df/f)/(dx/x) between two points, the thesis's sensitivity
proc potarc::sizing::sensitivity {f0 f1 x0 x1} {
    if {$f0 == 0 || $x0 == 0 || $x1 == $x0} {
        error "sizing: sensitivity needs a nonzero base and two different points"
    }
    expr {(($f1 - $f0) / $f0) / (($x1 - $x0) / $x0)}
}

# g = d ln f / d ln IS between two points
proc potarc::sizing::exponent {is0 f0 is1 f1} {
    if {$is0 <= 0 || $is1 <= 0 || $f0 <= 0 || $f1 <= 0 || $is0 == $is1} {
        error "sizing: exponent needs two different positive currents and positive frequencies"
    }
    expr {log(double($f1) / $f0) / log(double($is1) / $is0)}
}

# IS/(IN+IP) in unit currents for a code: base units plus the code on the
# output, base units plus the complement on the input
proc potarc::sizing::trim_ratio {code base bits} {
    set top [expr {(1 << $bits) - 1}]
    expr {double($base + $code) / ($base + $top - $code)}
}

proc potarc::sizing::trim_range {base bits} {
    set top [expr {(1 << $bits) - 1}]
    expr {[trim_ratio $top $base $bits] / [trim_ratio 0 $base $bits]}
}

# Frequency step in % from code to code+1 at exponent g
proc potarc::sizing::step_pct {code base bits g} {
    set r [expr {[trim_ratio [expr {$code + 1}] $base $bits] / [trim_ratio $code $base $bits]}]
    expr {100.0 * (pow($r, $g) - 1.0)}
}

# Units switched from code to code+1 on one side: the bit that sets and
# every lower bit that clears
proc potarc::sizing::units_switched {code} {
    set low 0
    while {($code >> $low) & 1} {incr low}
    expr {(1 << ($low + 1)) - 1}
}

# Sigma of the frequency step in %, for a unit sigma in %
proc potarc::sizing::step_sigma_pct {code base bits g sigma} {
    set top [expr {(1 << $bits) - 1}]
    set n [units_switched $code]
    set out [expr {double($n) / pow($base + $code, 2)}]
    set in [expr {double($n) / pow($base + $top - $code, 2)}]
    expr {$g * $sigma * sqrt($out + $in)}
}

# Largest step over every code, with three sigma of mismatch added:
# {code nominal sigma worst}
proc potarc::sizing::largest_step {base bits g sigma} {
    set top [expr {(1 << $bits) - 1}]
    set best {}
    for {set code 0} {$code < $top} {incr code} {
        set nominal [step_pct $code $base $bits $g]
        set spread [step_sigma_pct $code $base $bits $g $sigma]
        set worst [expr {$nominal + 3.0 * $spread}]
        if {$best eq "" || $worst > [lindex $best 3]} {
            set best [list $code $nominal $spread $worst]
        }
    }
    return $best
}

proc potarc::sizing::step_ok {step limit} {
    expr {$step <= $limit}
}

# The item with the largest (or least) value of key, the first on a tie
proc potarc::sizing::worst {items key which} {
    if {![llength $items]} {error "sizing: nothing to pick the $which $key from"}
    set pick [lindex $items 0]
    foreach item [lrange $items 1 end] {
        set v [dict get $item $key]
        set p [dict get $pick $key]
        if {($which eq "greatest" && $v > $p) || ($which eq "least" && $v < $p)} {
            set pick $item
        }
    }
    return $pick
}

# Direct coverage over points {name f0 f31}: the largest f(0) and the
# smallest f(31), their margins to the target in %, and the common scale
# that centres the window
proc potarc::sizing::coverage {points target} {
    set items [lmap point $points {
        lassign $point name f0 f31
        dict create name $name f0 $f0 f31 $f31
    }]
    set high [worst $items f0 greatest]
    set low [worst $items f31 least]
    set f0 [dict get $high f0]
    set f31 [dict get $low f31]
    set scale [expr {$target / sqrt($f0 * $f31)}]
    dict create f0 $f0 f0_at [dict get $high name] f31 $f31 f31_at [dict get $low name] \
        margin_low [expr {100.0 * ($target / $f0 - 1.0)}] \
        margin_high [expr {100.0 * ($f31 / $target - 1.0)}] \
        scale $scale \
        centred [expr {100.0 * (sqrt($f31 / $f0) - 1.0)}] \
        closes [expr {$f0 < $target && $f31 > $target}]
}

# Product of independent spread terms against a range, as a cross-check
proc potarc::sizing::coverage_product {terms range} {
    set product 1.0
    foreach term $terms {set product [expr {$product * $term}]}
    dict create product $product closes [expr {$product < $range}]
}

# Unit current sigma in % of a stack, from the kit's mismatch coefficients.
# The threshold term is weighted by vt_factor, because the drain-end device
# of a stack counts about three times as much as the source-end one.
proc potarc::sizing::unit_sigma {gm_id w ltotal stack avt abeta sigma_w {vt_factor 1.0}} {
    set area [expr {$w * $ltotal}]
    set vt [expr {$vt_factor * $gm_id * $avt / sqrt($area)}]
    set beta [expr {$abeta / sqrt($area)}]
    set width [expr {$sigma_w / $w / sqrt($stack)}]
    expr {100.0 * sqrt($vt * $vt + $beta * $beta + $width * $width)}
}

# Side of a square cap_cmim for a capacitance, with its perimeter term
proc potarc::sizing::mim_side {capacitance density perimeter} {
    set a $density
    set b [expr {4.0 * $perimeter}]
    expr {(-$b + sqrt($b * $b + 4.0 * $a * $capacitance)) / (2.0 * $a)}
}

# Replica W and L for a W/L: the switch's length while the replica's
# width and its copy's width both stay at the minimum or above
proc potarc::sizing::replica_size {wl lswitch wmin copy_ratio} {
    set wmin [expr {max($wmin, $wmin / $copy_ratio)}]
    if {$wl * $lswitch >= $wmin} {
        return [list [format %.3f [expr {$wl * $lswitch}]] $lswitch]
    }
    list [format %.3f $wmin] [format %.3f [expr {$wmin / $wl}]]
}

# Study tables

# Read a study table: its params line and one dict a row
proc potarc::sizing::read_table {path} {
    set where [file tail $path]
    if {[catch {open $path r} channel]} {
        error "sizing: $where: cannot be read"
    }
    set text [read $channel]
    close $channel
    set params ""
    set unit ""
    set columns ""
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} continue
        if {[regexp {^# params (.*)$} $line -> list]} {
            set params [join $list]
            continue
        }
        if {[regexp {^# unit (.*)$} $line -> list]} {
            set unit $list
            continue
        }
        if {[regexp {^# (corner|density) } $line]} {
            set columns [lrange $line 1 end]
            continue
        }
        if {[string index $line 0] eq "#"} continue
        if {$columns eq "" || [llength $line] != [llength $columns]} {
            error "sizing: $where:$number: the row does not match the table's columns"
        }
        set row [dict create]
        foreach column $columns field $line {
            if {$column ni {corner mos res cap} && ![string is double -strict $field]} {
                error "sizing: $where:$number: $column '$field' is not a number"
            }
            dict set row $column $field
        }
        lappend rows $row
    }
    if {$params eq "" || $columns eq "" || ![llength $rows]} {
        error "sizing: $where: the params line, the columns or the rows are missing"
    }
    set table [dict create params $params unit $unit rows $rows]
    if {"f_mhz" in $columns && "step_ps" in $columns} {check_steps $table $where}
    return $table
}

# Every frequency of a table must come from time steps of at most a
# two-thousandth of its period; read_table applies it to every table
proc potarc::sizing::check_steps {table name} {
    foreach row [dict get $table rows] {
        # period in ps
        set period [expr {1e6 / [dict get $row f_mhz]}]
        if {[dict get $row step_ps] * 2000.0 > $period} {
            set at [lmap key {corner density temp vdd code} {
                expr {[dict exists $row $key] ? "$key [dict get $row $key]" : [continue]}
            }]
            error "sizing: $name: the step of [dict get $row step_ps] ps is longer than a two-thousandth of the period [format %.2f [expr {$period / 1000.0}]] ns ([join $at {, }])"
        }
    }
}

# The one table of a kind in the folder, study.REV.txt or drift.REV.txt
proc potarc::sizing::find_table {dir kind} {
    set found [glob -nocomplain -directory $dir $kind.*.txt]
    if {[llength $found] > 1} {
        error "sizing: more than one $kind table: [lmap f $found {file tail $f}]"
    }
    return [lindex $found 0]
}

proc potarc::sizing::rows {table args} {
    set out {}
    foreach row [dict get $table rows] {
        set keep 1
        foreach {key value} $args {
            if {[dict get $row $key] != $value && [dict get $row $key] ne $value} {set keep 0}
        }
        if {$keep} {lappend out $row}
    }
    return $out
}

proc potarc::sizing::one {table args} {
    set found [rows $table {*}$args]
    if {[llength $found] != 1} {
        error "sizing: the study table has [llength $found] rows for $args, not one"
    }
    lindex $found 0
}

# Study points of the main table as {corner temp vdd}
proc potarc::sizing::points {table} {
    set seen {}
    foreach row [dict get $table rows] {
        set key [list [dict get $row corner] [dict get $row temp] [dict get $row vdd]]
        if {$key ni $seen} {lappend seen $key}
    }
    return $seen
}

# g at a point: the largest of the pairs 0-1, 15-16 and 30-31
proc potarc::sizing::point_exponent {table corner temp vdd} {
    set gs {}
    foreach {a b} {0 1 15 16 30 31} {
        set ra [one $table corner $corner temp $temp vdd $vdd code $a]
        set rb [one $table corner $corner temp $temp vdd $vdd code $b]
        lappend gs [exponent [dict get $ra is_ua] [dict get $ra f_mhz] [dict get $rb is_ua] [dict get $rb f_mhz]]
    }
    return $gs
}

# Drift and line choice: the candidate whose worse of drift over its
# limit and line sensitivity over its limit is least
proc potarc::sizing::choose_drift {table vtn vtp {drift_limit 8.0} {line_limit 3.0}} {
    set candidates {}
    foreach row [rows $table temp 27 vdd 3.3 dvtn 0 dvtp 0] {
        set density [dict get $row density]
        set lstarve [dict get $row starve_l]
        set f27 [dict get $row f_mhz]
        set at [list density $density starve_l $lstarve]
        set drifts {}
        foreach temp {-40 125} {
            set r [one $table {*}$at temp $temp vdd 3.3 dvtn 0 dvtp 0]
            lappend drifts [expr {100.0 * ([dict get $r f_mhz] / $f27 - 1.0)}]
        }
        set f30 [dict get [one $table {*}$at temp 27 vdd 3.0 dvtn 0 dvtp 0] f_mhz]
        set f36 [dict get [one $table {*}$at temp 27 vdd 3.6 dvtn 0 dvtp 0] f_mhz]
        set line [expr {100.0 * ($f36 - $f30) / 0.6 / $f27}]
        set rn [one $table {*}$at temp 27 vdd 3.3 dvtn 0.05 dvtp 0]
        set rp [one $table {*}$at temp 27 vdd 3.3 dvtn 0 dvtp 0.05]
        set drift [expr {max(abs([lindex $drifts 0]), abs([lindex $drifts 1]))}]
        lappend candidates [dict create density $density starve_l $lstarve f27 $f27 \
            cold [lindex $drifts 0] hot [lindex $drifts 1] drift $drift line $line \
            score [expr {max($drift / $drift_limit, abs($line) / $line_limit)}] \
            sn [sensitivity $f27 [dict get $rn f_mhz] $vtn [expr {$vtn + 0.05}]] \
            sp [sensitivity $f27 [dict get $rp f_mhz] $vtp [expr {$vtp + 0.05}]]]
    }
    list [worst $candidates score least] $candidates
}

# Output

proc potarc::sizing::say {text} {
    puts $text
}

proc potarc::sizing::fmt {value {digits 4}} {
    format %.${digits}g $value
}

# Write the parameter file in SPICE and in Tcl, both saying who wrote them
proc potarc::sizing::write_params {dir params sources} {
    file mkdir $dir
    set head "generated by potarc/sizing.tcl from $sources; do not edit"
    set spice [list "* $head"]
    foreach name [lsort [dict keys $params]] {
        set v [dict get $params $name]
        lappend spice ".param sz_$name=$v"
    }
    set tcl [list "# $head" "set params \[dict create \\"]
    foreach name [lsort [dict keys $params]] {
        lappend tcl "    $name [dict get $params $name] \\"
    }
    lappend tcl "\]"
    foreach {file lines} [list params.spice $spice params.tcl $tcl] {
        set channel [open [file join $dir $file] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

# Sizing steps

# Each step unpacks the sizing so far into its locals with dict with and
# returns the sizing with what it has added or changed.

# The sizing with the caller's variables of these names put in
proc potarc::sizing::extend {sizing names} {
    foreach name $names {dict set sizing $name [uplevel 1 [list set $name]]}
    return $sizing
}

# Specification, kit facts, design choices and the study tables
proc potarc::sizing::inputs {dir} {
    variable spec_keys
    variable device_keys
    variable choice

    set spec [read_facts [file join $dir spec.txt] $spec_keys]
    set dev [read_facts [file join $dir devices.txt] $device_keys]
    set sizing [dict create dir $dir]
    foreach facts [list $spec $dev] {
        foreach name [dict keys $facts] {dict set sizing $name [value $facts $name]}
    }
    set sizing [dict merge $sizing $choice]
    dict set sizing top [expr {(1 << [dict get $sizing code_bits]) - 1}]

    set drift_file [find_table $dir drift]
    set study_file [find_table $dir study]
    dict set sizing drift [expr {$drift_file eq "" ? "" : [read_table $drift_file]}]
    dict set sizing study [expr {$study_file eq "" ? "" : [read_table $study_file]}]
    return $sizing
}

# Ring
proc potarc::sizing::size_ring {sizing} {
    dict with sizing {}

    say "== Ring"
    set vsw [expr {2.0 * $vdd_nom - $vtn_nom - $vtp_nom - 2.0 * $vov_trip}]
    say "VSW = 2*VDD - VTRIP,N - VTRIP,P = 2*$vdd_nom - ($vtn_nom + $vov_trip) - ($vtp_nom + $vov_trip) = [fmt $vsw] V"
    set stages 0
    for {set n 3} {$n <= 9} {incr n 2} {
        set cn [expr {$is_budget / ($n * $vsw * $frequency)}]
        set share [expr {($cn - $cdev) / $cn}]
        say "  N = $n: CN = IS/(N*VSW*f) = [fmt [expr {$cn * 1e15}]] fF, cap_cmim share (CN - Cdev)/CN = [fmt [expr {100 * $share}] 3] %"
        if {$share >= $mim_share} {set stages $n}
    }
    if {$stages == 0} {error "sizing: no stage count leaves the cap_cmim share at [expr {100 * $mim_share}] %"}
    set cn [expr {$is_budget / ($stages * $vsw * $frequency)}]
    set is [frequency_current $stages $cn $vsw $frequency]
    say "stages N = $stages, the largest odd count with the cap_cmim share at least [expr {int(100 * $mim_share)}] %"
    say "CN = [fmt [expr {$cn * 1e15}]] fF"
    say "IS = N*CN*VSW*f = $stages*[fmt [expr {$cn * 1e15}]] fF*[fmt $vsw] V*[fmt [expr {$frequency / 1e6}]] MHz = [fmt [expr {$is * 1e6}]] uA"
    set mim [expr {$cn - $cdev}]
    set cn_side [mim_side [expr {$mim * 1e15}] [expr {$cmim_density * 1e15}] [expr {$cmim_perimeter * 1e15}]]
    set cn_side [expr {floor($cn_side / 0.005) * 0.005}]
    say "cap_cmim = CN - Cdev = [fmt [expr {$mim * 1e15}]] fF: square side [format %.3f $cn_side] um from density*s^2 + 4*perimeter*s"
    extend $sizing {vsw stages is cn_side}
}

# Replicas: R1, its segments and the replicas' W/L
proc potarc::sizing::size_replicas {sizing} {
    variable first
    dict with sizing {}

    say "\n== Replicas"
    set ir [expr {$ir_budget}]
    set r1 [expr {$vsw / $ir}]
    say "IN + IP = (2*VDD - VGS(M2N) - VSG(M2P))/R1, with VGS = VTRIP at the switching density: R1 = VSW/(IN + IP) = [fmt $vsw] V/[fmt [expr {$ir * 1e6}]] uA = [fmt [expr {$r1 / 1e6}]] MOhm"
    set scale_note "from the equation"

    # The copy ratio and the replicas' density are set at the equation's R1,
    # so that a later common scaling of R1 moves IS, IN and IP together
    set in_eq [expr {($vdd_nom - $vtn_nom - $vov_trip) / $r1}]
    set ip_eq [expr {($vdd_nom - $vtp_nom - $vov_trip) / $r1}]
    set copy_ratio [expr {$is / $ref_scale / ($in_eq + $ip_eq)}]
    if {$study eq "" && $drift ne ""} {
        # before the main study, centre tt on the drift study's chosen candidate
        lassign [choose_drift $drift $vtn_nom $vtp_nom] pick
        set f16 [dict get $pick f27]
        set r1 [expr {[dict get $drift params r1_ohms] * $f16 / ($frequency / 1e6)}]
        set scale_note "scaled by f(16)/10 MHz = [fmt [expr {$f16 / ($frequency / 1e6)}]] from the drift study at tt"
    }
    if {$study ne ""} {
        set r1_table [dict get $study params r1_ohms]
        set r1 $r1_table
        set scale_note "as the study ran it"
    }

    # common scaling, applied to R1 when the window is off centre
    set g_all {}
    set cover ""
    set base [dict get $first trim_base]
    if {$study ne ""} {
        set base [dict get $study params trim_base]
        set points {}
        foreach point [points $study] {
            lassign $point corner temp vdd
            set f0 [dict get [one $study corner $corner temp $temp vdd $vdd code 0] f_mhz]
            set f31 [dict get [one $study corner $corner temp $temp vdd $vdd code 31] f_mhz]
            lappend points [list "$corner $temp C $vdd V" $f0 $f31]
            lappend g_all {*}[point_exponent $study $corner $temp $vdd]
        }
        set target [expr {$frequency / 1e6}]
        set cover [coverage $points $target]
        set g [tcl::mathfunc::max {*}$g_all]
        set k [dict get $cover scale]
        if {abs($k - 1.0) * 100.0 > $center_band} {
            set r1 [expr {$r1 * pow($k, -1.0 / $g)}]
            set scale_note "scaled by k^(-1/g) = [fmt [expr {pow($k, -1.0 / $g)}]] to centre the window"
        }
    }
    set seg_l [potarc::check::segment_length rppd $r1_w $r1_segments series $r1]
    set seg_l [format %.2f $seg_l]
    set r1 [potarc::res_value rppd $r1_w $seg_l $r1_segments series]
    say "R1N = R1P = [fmt [expr {$r1 / 1e6}] 5] MOhm ($scale_note): $r1_segments rppd segments of $r1_w x $seg_l um"
    set vgsn [expr {$vtn_nom + $vov_trip}]
    set vsgp [expr {$vtp_nom + $vov_trip}]
    set in [expr {($vdd_nom - $vgsn) / $r1}]
    set ip [expr {($vdd_nom - $vsgp) / $r1}]
    say "IN = (VDD - VGS)/R1 = [fmt [expr {$in * 1e6}]] uA, IP = (VDD - VSG)/R1 = [fmt [expr {$ip * 1e6}]] uA"
    set m2n_wl [expr {$sw_n_w / $sw_n_l * $in_eq / $is}]
    set m2p_wl [expr {$sw_p_w / $sw_p_l * $ip_eq / $is}]
    say "M2N W/L = (W/L)sw,N * IN/IS = [fmt $m2n_wl], M2P W/L = (W/L)sw,P * IP/IS = [fmt $m2p_wl], with IN and IP at the equation's R1 (the switches' density at their trip points)"
    extend $sizing {r1 copy_ratio g_all cover base seg_l in ip m2n_wl m2p_wl}
}

# Density and starving length from the drift study, then the replicas
proc potarc::sizing::size_replica_devices {sizing} {
    variable first
    dict with sizing {}

    set density [dict get $first density]
    set starve_l [dict get $first starve_l]
    if {$drift ne ""} {
        lassign [choose_drift $drift $vtn_nom $vtp_nom] pick candidates
        say "drift study (tt, code 16), candidates as density factor and starving L: drift at -40 and 125 C against 27 C, line from 3.0 to 3.6 V, S for NMOS and PMOS thresholds"
        foreach c $candidates {
            say "  [dict get $c density] x, L [dict get $c starve_l] um: [format %+.2f [dict get $c cold]] % / [format %+.2f [dict get $c hot]] %, line [format %+.2f [dict get $c line]] %/V, S(VTN) [format %+.3f [dict get $c sn]], S(VTP) [format %+.3f [dict get $c sp]]"
        }
        set density [dict get $pick density]
        set starve_l [dict get $pick starve_l]
        say "chosen: density factor $density, starving L $starve_l um (least of the larger of drift/8 % and line/(3 %/V): drift [format %.2f [dict get $pick drift]] %, line [format %+.2f [dict get $pick line]] %/V)"
    }
    set m2n_wl [expr {$m2n_wl * $density}]
    set m2p_wl [expr {$m2p_wl * $density}]
    lassign [replica_size $m2n_wl $sw_n_l $replica_wmin $copy_ratio] m2n_w m2n_l
    lassign [replica_size $m2p_wl $sw_p_l $replica_wmin $copy_ratio] m2p_w m2p_l
    say "M2N $m2n_w/$m2n_l um, M2P $m2p_w/$m2p_l um: L is the switch's while W stays at least $replica_wmin um and the copy's W at least $replica_wmin um"
    extend $sizing {density starve_l m2n_wl m2p_wl m2n_w m2n_l m2p_w m2p_l}
}

# References and summing
proc potarc::sizing::size_references {sizing} {
    dict with sizing {}

    say "\n== References and summing"
    say "reference scaling IS/$ref_scale = [fmt [expr {$is / $ref_scale * 1e6}]] uA; copy ratio (IS/$ref_scale)/(IN + IP) = [fmt $copy_ratio] at the equation's R1, so the trim's mid-code ratio is 1 there"
    set copy_n_w [format %.3f [expr {$m2n_w * $copy_ratio}]]
    set copy_p_w [format %.3f [expr {$m2p_w * $copy_ratio}]]
    say "N copy $copy_n_w/$m2n_l um into the fold $fold_w/$fold_l um, P copy $copy_p_w/$m2p_l um"
    say "references: N $ref_n_w/$starve_l um, P $ref_p_w/$starve_l um; starving devices $ref_scale times as wide"
    extend $sizing {copy_n_w copy_p_w}
}

# Trim: g and the base count
proc potarc::sizing::size_trim {sizing} {
    variable first
    dict with sizing {}

    say "\n== Trim"
    set iin [expr {($in + $ip) * $copy_ratio}]
    set trim_l [dict get $first trim_l]
    if {$study ne ""} {set trim_l [dict get $study params trim_l]}
    say "IS = $ref_scale*copy*(IN + IP)*(A + code)/(B + $top - code), A = B base units, one unit a code step on each side"

    set sigma ""
    set g 1.0
    if {$study ne ""} {
        set g [tcl::mathfunc::max {*}$g_all]
        set gmin [tcl::mathfunc::min {*}$g_all]
        say "g = d ln f/d ln IS from codes 0-1, 15-16 and 30-31 at every point: [fmt $gmin 3] to [fmt $g 3]"

        # base from the centred coverage, predicted with g
        set best ""
        for {set a 60} {$a <= 200} {incr a 2} {
            set pts {}
            foreach point [points $study] {
                lassign $point corner temp vdd
                set r0 [one $study corner $corner temp $temp vdd $vdd code 0]
                set r31 [one $study corner $corner temp $temp vdd $vdd code 31]
                set gp [point_exponent $study $corner $temp $vdd]
                set f0 [expr {[dict get $r0 f_mhz] * pow([trim_ratio 0 $a $code_bits] / [trim_ratio 0 $base $code_bits], [lindex $gp 0])}]
                set f31 [expr {[dict get $r31 f_mhz] * pow([trim_ratio $top $a $code_bits] / [trim_ratio $top $base $code_bits], [lindex $gp 2])}]
                lappend pts [list $point $f0 $f31]
            }
            if {[dict get [coverage $pts [expr {$frequency / 1e6}]] centred] >= $cover_margin} {set best $a}
        }
        # the table's base stays while its own centred margin is within 2 %
        # above the aim, so that the study settles
        set own [dict get $cover centred]
        if {$own >= $cover_margin && $own <= $cover_margin + 2.0} {
            say "base A = B = $base kept: its centred coverage margin [format %.2f $own] % is within 2 % above the aim of $cover_margin %"
        } elseif {$best eq ""} {
            say "no even base count from 60 to 200 leaves $cover_margin % of centred coverage margin"
        } else {
            say "base A = B = $best: the largest even count whose centred coverage margin stays at least $cover_margin %, predicted with g"
            set base $best
        }
    }
    extend $sizing {iin trim_l sigma g base}
}

# Trim unit: its sigma, its length and the largest step
proc potarc::sizing::size_trim_unit {sizing} {
    variable verdict
    dict with sizing {}
    if {$study eq ""} {return $sizing}

    # unit sigma the step allows, then the unit's length for it
    set allowed ""
    for {set code 0} {$code < $top} {incr code} {
        set room [expr {$step_max - $step_reserve - [step_pct $code $base $code_bits $g]}]
        set per [expr {3.0 * [step_sigma_pct $code $base $code_bits $g 1.0]}]
        set s [expr {$room / $per}]
        if {$allowed eq "" || $s < $allowed} {set allowed $s}
    }
    say "unit sigma allowed: the least over codes of (step_max - $step_reserve % - step)/(3*g*sqrt(n/(A+code)^2 + n/(B+$top-code)^2)) = [fmt $allowed 3] %"
    if {![dict exists $study unit gm_id]} {error "sizing: the study table has no unit gm/ID line"}
    set gm_id [dict get $study unit gm_id]
    set l_table [expr {$trim_l * [dict get $study params trim_stack]}]
    set sigma_table [unit_sigma $gm_id $trim_w $l_table $trim_stack $avt_n $abeta_n $sigma_w_n $stack_vt_factor]
    say "unit stack [dict get $study params trim_stack] x $trim_w/$trim_l um at gm/ID [fmt $gm_id 3] /V (tt, 27 C): sigma = sqrt(($stack_vt_factor*gm/ID*AVT)^2 + Abeta^2)/sqrt(W*L) (+) sigma_W/(W*sqrt(k)) = [fmt $sigma_table 3] %"
    # Strong inversion: gm/ID goes as 1/sqrt(I*L), so sigma nearly as
    # 1/L. The table's length is kept while it meets the allowed sigma
    # without being more than 30 % better than needed.
    set iu_table [dict get $study params iu]
    set iu_next [expr {$iin / ($base + $top / 2.0)}]
    set same [expr {abs($iu_next / $iu_table - 1.0) < 1e-3 && [dict get $study params trim_stack] == $trim_stack}]
    if {$same && $sigma_table <= $allowed && $sigma_table >= 0.7 * $allowed} {
        set sigma $sigma_table
    } else {
        set sigma ""
        for {set lnew 2.0} {$lnew <= 40.0} {set lnew [expr {$lnew + $trim_l_step}]} {
            set gm [expr {$gm_id * sqrt($l_table * $iu_table / ($lnew * $trim_stack * $iu_next))}]
            set s [unit_sigma $gm $trim_w [expr {$lnew * $trim_stack}] $trim_stack $avt_n $abeta_n $sigma_w_n $stack_vt_factor]
            if {$s <= 0.95 * $allowed} {
                set sigma $s
                break
            }
        }
        if {$sigma eq ""} {
            say "NO UNIT LENGTH UP TO 40 UM MEETS THE ALLOWED SIGMA"
            set lnew 40.0
            set sigma $s
        }
        say "next unit: $trim_stack x $trim_w/[format %.1f $lnew] um, predicted sigma [fmt $sigma 3] % at [fmt [expr {$iu_next * 1e9}]] nA"
        set trim_l [format %.1f $lnew]
    }
    lassign [largest_step $base $code_bits $g $sigma] code nominal spread worst_step
    dict set verdict step $worst_step
    dict set verdict step_ok [step_ok $worst_step $step_max]
    say "largest step: code $code to [expr {$code + 1}], [format %.3f $nominal] % nominal + 3*[format %.3f $spread] % = [format %.3f $worst_step] % (limit $step_max %, [expr {[step_ok $worst_step $step_max] ? "met" : "NOT MET"}])"
    set carry [expr {$top / 2}]
    say "  at the carry $carry to [expr {$carry + 1}]: sqrt([expr {2 * [units_switched $carry]}]) unit sigmas of a half step: [format %.3f [step_sigma_pct $carry $base $code_bits $g $sigma]] %"
    extend $sizing {trim_l sigma}
}

# Trim range, unit current and gate area
proc potarc::sizing::size_trim_area {sizing} {
    dict with sizing {}

    say "range (1 + $top/A)*(1 + $top/B) = [fmt [trim_range $base $code_bits] 5] at A = B = $base"
    set iu [expr {$iin / ($base + $top / 2.0)}]
    say "unit current Iu = (IN + IP)*copy/(B + $top/2) = [fmt [expr {$iu * 1e9}]] nA"
    set ltotal [expr {$trim_l * $trim_stack}]
    set unit_area [expr {$trim_w * $ltotal}]
    # each base is fingers of the unit's width in a shorter stack
    set base_fingers [expr {$base * $trim_base_stack / $trim_stack}]
    if {$base * $trim_base_stack % $trim_stack} {
        error "sizing: a base of $base units is not a whole number of fingers in a stack of $trim_base_stack"
    }
    set base_area [expr {$base_fingers * $trim_w * $trim_l * $trim_base_stack}]
    set gate_area [expr {2 * ($top * $unit_area + $base_area)}]
    say "unit gate area W*k*L = $trim_w*$trim_stack*$trim_l = [fmt $unit_area] um2"
    say "each base: A*kb/k = $base_fingers fingers of $trim_w/$trim_l um in a stack of $trim_base_stack, [fmt $base_area] um2"
    say "trim gate area 2*($top units + base) = [fmt $gate_area] um2"
    say "trim output level shift: a diode-connected $shift_w/$shift_l um NMOS above the output stacks, so that their drains sit near the input's gate voltage"
    extend $sizing {iu base_fingers gate_area}
}

# The sizes that the study runs at
proc potarc::sizing::parameters {sizing} {
    dict with sizing {}

    set params [dict create \
        stages $stages cn_w [format %.3f $cn_side] cn_l [format %.3f $cn_side] \
        r1_w $r1_w r1_seg_l $seg_l r1_segments $r1_segments r1_ohms [format %.1f $r1] \
        m2n_w $m2n_w m2n_l $m2n_l m2p_w $m2p_w m2p_l $m2p_l \
        m2n_wl [format %.4f [expr {$m2n_wl / $density}]] m2p_wl [format %.4f [expr {$m2p_wl / $density}]] \
        replica_wmin $replica_wmin copy_ratio [format %.4f $copy_ratio] \
        copy_n_w $copy_n_w copy_p_w $copy_p_w fold_w $fold_w fold_l $fold_l \
        ref_scale $ref_scale ref_n_w $ref_n_w ref_p_w $ref_p_w starve_l $starve_l \
        sw_n_w $sw_n_w sw_n_l $sw_n_l sw_p_w $sw_p_w sw_p_l $sw_p_l \
        trim_base $base trim_w $trim_w trim_l $trim_l trim_stack $trim_stack \
        trim_base_stack $trim_base_stack trim_base_fingers $base_fingers iu [format %.4g $iu] \
        shift_w $shift_w shift_l $shift_l]
    return $params
}

# Values that only the schematics and benches use. The study does not
# model them, so they stay out of the comparison with its table, and a
# stale table still gets them so that the schematics build meanwhile.
proc potarc::sizing::schematic_values {sizing} {
    dict with sizing {}

    say "\n== Schematic"
    set r1_l [format %.2f [potarc::check::segment_length rppd $r1_w 1 series $r1]]
    say "R1 drawn in the schematic as one rppd of the same value: $r1_w x $r1_l um, which LVS merges with the layout's $r1_segments segments ([fmt [expr {$r1_segments * $seg_l}] 6] um)"
    say "largest g of the study, for the step benches: [format %.3f $g]"
    set schematic [dict create r1_l $r1_l g_max [format %.3f $g]]
    return $schematic
}

# Sizes at which the study table did not run
proc potarc::sizing::stale_params {study params} {
    set stale {}
    if {$study eq ""} {return $stale}

    dict for {name v} $params {
        if {![dict exists $study params $name]} {
            lappend stale "$name (not in the table)"
        } elseif {[dict get $study params $name] ne $v} {
            lappend stale "$name [dict get $study params $name] -> $v"
        }
    }
    return $stale
}

# Coverage, with the product of terms as a cross-check
proc potarc::sizing::report_coverage {sizing} {
    variable verdict
    dict with sizing {}

    say "\n== Coverage at every corner, temperature and supply (codes 0 and 31)"
    foreach point [points $study] {
        lassign $point corner temp vdd
        set f0 [dict get [one $study corner $corner temp $temp vdd $vdd code 0] f_mhz]
        set f31 [dict get [one $study corner $corner temp $temp vdd $vdd code 31] f_mhz]
        set gp [point_exponent $study $corner $temp $vdd]
        say [format "  %-3s %4s C %s V: f(0) %7.4f MHz, margin %+6.2f %%; f(31) %7.4f MHz, margin %+6.2f %%; g %s" \
            $corner $temp $vdd $f0 [expr {100.0 * ($frequency / 1e6 / $f0 - 1)}] $f31 [expr {100.0 * ($f31 / ($frequency / 1e6) - 1)}] [join [lmap x $gp {format %.3f $x}] /]]
    }
    say "largest f(0) [format %.4f [dict get $cover f0]] MHz at [dict get $cover f0_at], margin [format %+.2f [dict get $cover margin_low]] %"
    say "smallest f(31) [format %.4f [dict get $cover f31]] MHz at [dict get $cover f31_at], margin [format %+.2f [dict get $cover margin_high]] %"
    say "common scale to centre the window k = 10 MHz/sqrt(f0*f31) = [format %.4f [dict get $cover scale]]; centred margin [format %+.2f [dict get $cover centred]] % a side"
    say [expr {[dict get $cover closes] ? "The trim window closes at every point." : "THE TRIM WINDOW DOES NOT CLOSE."}]
    dict set verdict closes [dict get $cover closes]
    dict set verdict margin_low [dict get $cover margin_low]
    dict set verdict margin_high [dict get $cover margin_high]

    # product of terms, a cross-check only
    set rc [expr {(double($rppd_rsh_wcs) / $rppd_rsh_bcs) * (double($cmim_wcs) / $cmim_bcs)}]
    set spread0 [expr {[dict get $cover f0] / [tcl::mathfunc::min {*}[lmap r [rows $study code 0] {dict get $r f_mhz}]]}]
    set tterm 1.0
    set vterm 1.0
    set mterm 1.0
    foreach corner {ss tt ff sf fs} {
        set ft [lmap t {-40 27 125} {dict get [one $study corner $corner temp $t vdd $vdd_nom code 0] f_mhz}]
        set tterm [expr {max($tterm, [tcl::mathfunc::max {*}$ft] / [tcl::mathfunc::min {*}$ft])}]
        set fv [lmap v {3.0 3.3 3.6} {dict get [one $study corner $corner temp 27 vdd $v code 0] f_mhz}]
        set vterm [expr {max($vterm, [tcl::mathfunc::max {*}$fv] / [tcl::mathfunc::min {*}$fv])}]
    }
    set fm [lmap c {tt sf fs} {dict get [one $study corner $c temp 27 vdd $vdd_nom code 0] f_mhz}]
    set mterm [expr {[tcl::mathfunc::max {*}$fm] / [tcl::mathfunc::min {*}$fm]}]
    set product [coverage_product [list $rc $tterm $mterm $vterm] [trim_range [dict get $study params trim_base] $code_bits]]
    say "cross-check: R*C [fmt $rc] x temperature [fmt $tterm] x MOS [fmt $mterm] x supply [fmt $vterm] = [fmt [dict get $product product]] against the simulated spread at code 0 of [fmt $spread0] and a range of [fmt [trim_range [dict get $study params trim_base] $code_bits]]"
}

# Drift and line
proc potarc::sizing::report_drift_line {sizing} {
    dict with sizing {}

    say "\n== Drift and line at fixed codes"
    set drifts {}
    set lines {}
    foreach corner {ss tt ff sf fs} {
        foreach code {0 16 31} {
            foreach vdd {3.0 3.3 3.6} {
                set f27 [dict get [one $study corner $corner temp 27 vdd $vdd code $code] f_mhz]
                foreach temp {-40 125} {
                    set f [dict get [one $study corner $corner temp $temp vdd $vdd code $code] f_mhz]
                    lappend drifts [dict create at "$corner code $code $vdd V $temp C" v [expr {100.0 * ($f / $f27 - 1)}]]
                }
            }
            foreach temp {-40 27 125} {
                set f30 [dict get [one $study corner $corner temp $temp vdd 3.0 code $code] f_mhz]
                set f33 [dict get [one $study corner $corner temp $temp vdd 3.3 code $code] f_mhz]
                set f36 [dict get [one $study corner $corner temp $temp vdd 3.6 code $code] f_mhz]
                lappend lines [dict create at "$corner code $code $temp C" v [expr {100.0 * ($f36 - $f30) / 0.6 / $f33}]]
            }
        }
    }
    foreach {label list} [list drift $drifts "line (%/V)" $lines] {
        set lo [worst $list v least]
        set hi [worst $list v greatest]
        say "$label: [format %+.2f [dict get $lo v]] at [dict get $lo at], [format %+.2f [dict get $hi v]] at [dict get $hi at]"
    }
}

# Crossings, where the crossing table is there
proc potarc::sizing::report_crossings {sizing} {
    dict with sizing {}

    set cross_file [find_table $dir cross]
    if {$cross_file ne ""} {
        set cross [read_table $cross_file]
        set same [expr {[dict get $cross params] eq [dict get $study params]}]
        say "\n== Crossings of passives against transistors at 3.0 V ([file tail $cross_file], [expr {$same ? "at these sizes" : "AT OTHER SIZES"}])"
        foreach point [points $cross] {
            lassign $point corner temp vdd
            set row [one $cross corner $corner temp $temp vdd $vdd code 0]
            set f0 [dict get $row f_mhz]
            set f31 [dict get [one $cross corner $corner temp $temp vdd $vdd code 31] f_mhz]
            say [format "  %-3s (%s %s %s) %4s C: f(0) %7.4f MHz, margin %+6.2f %%; f(31) %7.4f MHz, margin %+6.2f %%" \
                $corner [dict get $row mos] [dict get $row res] [dict get $row cap] $temp $f0 [expr {100.0 * ($frequency / 1e6 / $f0 - 1)}] $f31 [expr {100.0 * ($f31 / ($frequency / 1e6) - 1)}]]
        }
    }
}

# Start-up
proc potarc::sizing::report_startup {sizing} {
    dict with sizing {}

    say "\n== Start-up from the trim array's gate charge"
    set cox [expr {$eps0 * $eps_ox / ($tox_n * 1e-6) * 1e-12}]
    set cold [one $study corner ss temp -40 vdd $vdd_min code 0]
    set vgate [dict get $cold vgate]
    set charge [expr {$cox * $gate_area * $vgate}]
    set icharge [expr {[dict get $cold iin_ua] * 1e-6}]
    set tstart [expr {$charge / $icharge}]
    say "Cox = eps0*eps_ox/tox = [fmt [expr {$cox * 1e15}] 3] fF/um2; Q = Cox*area*V(gate) = [fmt [expr {$cox * 1e15}] 3] fF/um2*[fmt $gate_area] um2*[fmt $vgate 3] V = [fmt [expr {$charge * 1e12}] 3] pC"
    say "t = Q/(IN + IP)*copy at slow_cold = [fmt [expr {$charge * 1e12}] 3] pC/[fmt [expr {$icharge * 1e6}] 3] uA = [fmt [expr {$tstart * 1e6}] 3] us (budget [expr {$startup_budget * 1e6}] us[expr {$tstart > $startup_budget ? ", so EN needs a precharge pulse" : ""}])"
}

# Supply current
proc potarc::sizing::report_supply {sizing} {
    dict with sizing {}

    say "\n== Supply current at 3.3 V and 10 MHz, with [fmt [expr {$out_allowance * 1e6}]] uA for the level shift on VDDC"
    foreach {name corner temp} {tt tt 27 slow_cold ss -40 fast_hot ff 125} {
        # the two studied codes around 10 MHz, or the nearest end
        set sorted [lsort -real -index 1 [lmap r [rows $study corner $corner temp $temp vdd $vdd_nom] {list $r [dict get $r f_mhz]}]]
        set below [lindex $sorted 0 0]
        set above [lindex $sorted end 0]
        foreach pair $sorted {
            if {[lindex $pair 1] <= $frequency / 1e6} {set below [lindex $pair 0]}
        }
        foreach pair [lreverse $sorted] {
            if {[lindex $pair 1] >= $frequency / 1e6} {set above [lindex $pair 0]}
        }
        set fa [dict get $below f_mhz]
        set fb [dict get $above f_mhz]
        set t [expr {$fb == $fa ? 0.0 : max(0.0, min(1.0, ($frequency / 1e6 - $fa) / ($fb - $fa)))}]
        set idd [expr {[dict get $below idd_ua] + $t * ([dict get $above idd_ua] - [dict get $below idd_ua])}]
        set ring [expr {[dict get $below iring_ua] + $t * ([dict get $above iring_ua] - [dict get $below iring_ua])}]
        set total [expr {$idd + $out_allowance * 1e6}]
        say [format "  %-9s ring %5.2f uA, bias and references %5.2f uA, total %5.2f uA (limit %.0f uA)" $name $ring [expr {$idd - $ring}] $total [expr {$idd_max * 1e6}]]
    }
}

# The whole sizing, returning the params; says each value with its equation
proc potarc::sizing::run {dir} {
    variable verdict
    set verdict [dict create]

    set sizing [inputs $dir]
    set sizing [size_ring $sizing]
    set sizing [size_replicas $sizing]
    set sizing [size_replica_devices $sizing]
    set sizing [size_references $sizing]
    set sizing [size_trim $sizing]
    set sizing [size_trim_unit $sizing]
    set sizing [size_trim_area $sizing]
    set params [parameters $sizing]
    set schematic [schematic_values $sizing]

    set study [dict get $sizing study]
    set stale [stale_params $study $params]
    if {[llength $stale]} {
        say "\nTHE STUDY TABLE RAN AT OTHER SIZES: [join $stale {, }]"
        return -code error -errorcode {SIZING STALE} [list [dict merge $params $schematic] "sizing: the study table ran at other sizes ([join $stale {, }]); run make study-main"]
    }
    set params [dict merge $params $schematic]

    if {$study ne ""} {
        report_coverage $sizing
        report_drift_line $sizing
        report_crossings $sizing
        report_startup $sizing
        report_supply $sizing
    }
    return $params
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    source [file join [file dirname [file normalize [info script]]] potarc.tcl]

    # -next writes the sizes for the next study run, even where the last
    # table is stale or missing
    set next [expr {[lindex $argv 0] eq "-next"}]
    if {$next} {set argv [lrange $argv 1 end]}
    set out [expr {[llength $argv] ? [lindex $argv 0] : $potarc::sizing::home}]
    set sources "spec.txt, devices.txt and the study tables"
    if {!$next && [potarc::sizing::find_table $potarc::sizing::home study] eq ""} {
        puts stderr "sizing: there is no study table in potarc/sizing; make study runs it"
        exit 1
    }
    set status [catch {potarc::sizing::run $potarc::sizing::home} result options]
    if {$status && [dict get $options -errorcode] eq {SIZING STALE}} {
        lassign $result params message
        potarc::sizing::write_params $out $params $sources
        puts stderr $message
        exit [expr {!$next}]
    }
    if {$status} {
        puts stderr $result
        exit 1
    }
    potarc::sizing::write_params $out $result $sources
}
