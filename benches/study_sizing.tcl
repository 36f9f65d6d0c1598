#!/usr/bin/env tclsh
# Sizing study of the ring at the sizing script's sizes: decks, then the table
#   study_sizing.tcl decks main|drift|cross PARAMS OUTDIR
#   study_sizing.tcl table main|drift|cross PARAMS OUTDIR REV

set here [file dirname [file normalize [info script]]]
source [file join $here .. potarc potarc.tcl]
source [file join $here .. potarc sizing.tcl]

# corners of the study: MOS, resistor and capacitor models
set corners {
    ss {ss wcs wcs} tt {tt typ typ} ff {ff bcs bcs} sf {sf typ typ} fs {fs typ typ}
}
set codes {0 1 15 16 30 31}

# Drift and line candidates: replica density and starving length. The
# replica's W/L is scaled from the density-matched size, and the starving
# devices and their references share one length.
set candidates {}
foreach density {0.5 1 1.5 2 3} {
    foreach lstarve {1 2 4} {
        lappend candidates [dict create density $density starve_l $lstarve]
    }
}

proc read_params {path} {
    namespace eval ::load {}
    namespace eval ::load [list source $path]
    return $::load::params
}

proc candidate_params {params candidate} {
    set density [dict get $candidate density]
    foreach side {n p} {
        set wl [expr {[dict get $params m2${side}_wl] * $density}]
        lassign [potarc::sizing::replica_size $wl [dict get $params sw_${side}_l] \
            [dict get $params replica_wmin] [dict get $params copy_ratio]] w l
        dict set params m2${side}_w $w
        dict set params m2${side}_l $l
        dict set params copy_${side}_w [format %.3f [expr {$w * [dict get $params copy_ratio]}]]
    }
    dict set params starve_l [dict get $candidate starve_l]
    return $params
}

proc um {value} {return [format %.4gu $value]}

# stack of count devices from top to bottom, gate g, widths w each
proc stack {name type top gate bottom bulk w l count} {
    set nodes [list $top]
    for {set i 1} {$i < $count} {incr i} {lappend nodes ${name}_$i}
    lappend nodes $bottom
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        lappend lines "X${name}_$i [lindex $nodes $i] $gate [lindex $nodes $i+1] $bulk ${type}sh w=[um $w] l=[um $l]"
    }
    return $lines
}

# devices with threshold shifts as series gate sources
proc shifted {} {
    join {
        ".subckt nmossh d g s b w=1u l=1u ng=1"
        "Vshift g gi {dvtn}"
        "XM d gi s b sg13_hv_nmos w={w} l={l} ng={ng}"
        ".ends"
        ".subckt pmossh d g s b w=1u l=1u ng=1"
        "Vshift gi g {dvtp}"
        "XM d gi s b sg13_hv_pmos w={w} l={l} ng={ng}"
        ".ends"
    } \n
}

proc netlist {p} {
    set n {}
    lappend n [shifted]
    lappend n "Vdd vdd 0 {vdd}"

    # Each resistor is one rppd of the segments' total body, its value
    # matched at tt: 96 segment instances would double the run time
    set rl [potarc::check::segment_length rppd [dict get $p r1_w] 1 series [dict get $p r1_ohms]]
    lappend n "* replicas with their resistors"
    lappend n "XRRN vdd rn_end 0 rppd w=[um [dict get $p r1_w]] l=[um $rl]"
    lappend n "Vrn rn_end cn 0"
    lappend n "XRRP cp rp_end 0 rppd w=[um [dict get $p r1_w]] l=[um $rl]"
    lappend n "Vrp rp_end 0 0"
    lappend n "XM2N cn cn 0 0 nmossh w=[um [dict get $p m2n_w]] l=[um [dict get $p m2n_l]]"
    lappend n "XM2P cp cp vdd vdd pmossh w=[um [dict get $p m2p_w]] l=[um [dict get $p m2p_l]]"

    lappend n "* copies summed into the trim input, N folded"
    lappend n "XMCN fd cn 0 0 nmossh w=[um [dict get $p copy_n_w]] l=[um [dict get $p m2n_l]]"
    lappend n "XMFD fd fd vdd vdd pmossh w=[um [dict get $p fold_w]] l=[um [dict get $p fold_l]]"
    lappend n "XMFO x fd vdd vdd pmossh w=[um [dict get $p fold_w]] l=[um [dict get $p fold_l]]"
    lappend n "XMCP x cp vdd vdd pmossh w=[um [dict get $p copy_p_w]] l=[um [dict get $p m2p_l]]"
    lappend n "Vsx x xi 0"

    # A stack of k devices is simulated as one device k times as long, at
    # a tenth of the cost of the study. Every unit is one finger of the
    # unit's width, so that narrow-width effects are the same everywhere.
    lappend n "* trim mirror: bases and binary bits on both sides, drain switches"
    set w [dict get $p trim_w]
    set l [expr {[dict get $p trim_l] * [dict get $p trim_stack]}]
    set fingers [dict get $p trim_base_fingers]
    set lbase [expr {[dict get $p trim_l] * [dict get $p trim_base_stack]}]
    lappend n "XTIB xi xi 0 0 nmossh w=[um [expr {$w * $fingers}]] l=[um $lbase] ng=$fingers"
    lappend n "XTOB to xi 0 0 nmossh w=[um [expr {$w * $fingers}]] l=[um $lbase] ng=$fingers"
    for {set bit 0} {$bit < 5} {incr bit} {
        set units [expr {1 << $bit}]
        lappend n "XSI$bit xi nb$bit ti$bit 0 nmossh w=1u l=0.5u"
        lappend n "XTI$bit ti$bit xi 0 0 nmossh w=[um [expr {$w * $units}]] l=[um $l] ng=$units"
        lappend n "XSO$bit to b$bit to$bit 0 nmossh w=1u l=0.5u"
        lappend n "XTO$bit to$bit xi 0 0 nmossh w=[um [expr {$w * $units}]] l=[um $l] ng=$units"
        lappend n "Vb$bit b$bit 0 0"
        lappend n "Vnb$bit nb$bit 0 {vdd}"
    }
    lappend n "Vso vbp vbs 0"
    lappend n "XMLS vbs vbs to 0 nmossh w=[um [dict get $p shift_w]] l=[um [dict get $p shift_l]]"

    lappend n "* references at a quarter of IS"
    set ls [dict get $p starve_l]
    lappend n "XMRP vbp vbp vdd vdd pmossh w=[um [dict get $p ref_p_w]] l=[um $ls]"
    lappend n "XMRC vbn vbp vdd vdd pmossh w=[um [dict get $p ref_p_w]] l=[um $ls]"
    lappend n "XMRN vbn vbn 0 0 nmossh w=[um [dict get $p ref_n_w]] l=[um $ls]"

    lappend n "* ring"
    set scale [dict get $p ref_scale]
    lappend n ".subckt stage in out vdd vbp vbn"
    lappend n "XSP sp vbp vdd vdd pmossh w=[um [expr {$scale * [dict get $p ref_p_w]}]] l=[um $ls] ng=$scale"
    lappend n "XP out in sp vdd pmossh w=[um [dict get $p sw_p_w]] l=[um [dict get $p sw_p_l]]"
    lappend n "XN out in sn 0 nmossh w=[um [dict get $p sw_n_w]] l=[um [dict get $p sw_n_l]]"
    lappend n "XSN sn vbn 0 0 nmossh w=[um [expr {$scale * [dict get $p ref_n_w]}]] l=[um $ls] ng=$scale"
    lappend n "XC out 0 cap_cmim w=[um [dict get $p cn_w]] l=[um [dict get $p cn_l]]"
    lappend n ".ends"
    set stages [dict get $p stages]
    set ic {}
    for {set i 1} {$i <= $stages} {incr i} {
        set next [expr {$i % $stages + 1}]
        lappend n "X$i n$i n$next vdr vbp vbn stage"
        lappend ic "v(n$i)=[expr {$i % 2 ? 0 : 3}]"
    }
    lappend n "Vring vdd vdr 0"

    # The output stage as xschem wrote it loads n1, which the held-low
    # device's drain also touches
    lappend n "* output stage and the held node"
    lappend n ".include [file join $::here .. build xschem out_stage.spice]"
    lappend n "Vddc vddc 0 1.2"
    lappend n "XOUT vdd 0 vddc vdd n1 out core out_stage"
    lappend n "Cout out 0 50f"
    lappend n "Ccore core 0 50f"
    lappend n "XMHOLD n1 0 0 0 nmossh w=[um [dict get $p sw_n_w]] l=[um [dict get $p sw_n_l]]"
    lappend n ".ic [join $ic]"

    return [join $n \n]
}

# The unit stack alone at its current and 1 % above, for gm/ID
proc unit_netlist {p} {
    set w [dict get $p trim_w]
    set l [dict get $p trim_l]
    set k [dict get $p trim_stack]
    set n [list [shifted] "Vdd vdd 0 {vdd}" "Iu1 vdd u1 [dict get $p iu]" "Iu2 vdd u2 [expr {1.01 * [dict get $p iu]}]"]
    lappend n {*}[stack u1 nmos u1 u1 0 0 $w $l $k]
    lappend n {*}[stack u2 nmos u2 u2 0 0 $w $l $k]
    # a 1 % step moves the gate by about 1.3 mV, so the tolerances are tight
    lappend n ".control" "set num_threads=1" "option reltol=1e-6 abstol=1e-15 vntol=1e-9" "op" "let gm_id = ln(1.01)/(v(u2) - v(u1))"
    lappend n "let vgs = v(u1)" "echo \"unit gm_id \$&gm_id vgs \$&vgs\"" ".endc"
    return [join $n \n]
}

proc ratio {code base} {
    expr {double($base + $code) / ($base + 31 - $code)}
}

# One transient at a two-thousandth of the period f_est gives, long
# enough for 20 periods at f_est/margin after settling, and its measurement
proc transient {meas margin} {
    list "let tstop = 0.3e-6 + 22/(\$f_est/$margin)" \
        "let tstep = 1/(2000 * \$f_est)" \
        "set tstep_s = \$&tstep" \
        "set tstop_s = \$&tstop" \
        "tran \$tstep_s \$tstop_s 0 \$tstep_s" \
        ".include $meas"
}

# Control block: the operating point, then one tran a code with the
# step held to a two-thousandth of the period expected from the last code
proc control {p codes meas vdd} {
    set base [dict get $p trim_base]
    set c {}
    lappend c ".control"
    lappend c "set num_threads=1"
    lappend c "set freq_node = n1"
    lappend c "set freq_vth = [expr {$vdd / 2.0}]"
    lappend c "set freq_settle = 0.3u"
    lappend c "op"
    lappend c "let vgs_n = v(cn)"
    lappend c "let vsg_p = v(vdd) - v(cp)"
    lappend c "let vgate = v(xi)"
    lappend c "echo \"op vgs_n \$&vgs_n vsg_p \$&vsg_p vgate \$&vgate\""

    # First estimate from IS/(N*CN*VSW) at the operating point, taken 60 %
    # high: the node carries less than the budget's 40 fF, and 35 % left the
    # step too long by 0.04 % at ff and 125 C
    set side [dict get $p cn_w]
    set cn [expr {1.5e-15 * $side * $side + 4 * 40e-18 * $side + 10e-15}]
    lappend c "let first = 1.6 * [dict get $p ref_scale] * i(vso) / ([dict get $p stages] * $cn * (2 * $vdd - vgs_n - vsg_p))"
    lappend c "save v(n1) i(vso) i(vsx) i(vdd) i(vring) i(vrn) i(vrp)"
    lappend c "set f_est = \$&first"
    set previous ""
    foreach code $codes {
        for {set bit 0} {$bit < 5} {incr bit} {
            set on [expr {($code >> $bit) & 1}]
            lappend c "alter vb$bit dc=[expr {$on ? $vdd : 0}]"
            lappend c "alter vnb$bit dc=[expr {$on ? 0 : $vdd}]"
        }
        if {$previous ne ""} {
            lappend c "let next = 1.05 * \$f_last * 1e6 * [expr {[ratio $code $base] / [ratio $previous $base]}]"
            lappend c "set f_est = \$&next"
            lappend c {*}[transient $meas 1.1]
        } else {
            lappend c {*}[transient $meas 1.9]
        }

        # a code that ran faster than expected runs again at its own step
        lappend c "let limit = 1/(2000 * freq_mhz * 1e6)"
        lappend c "if freq_step > limit"
        lappend c "let retry = 1.02 * freq_mhz * 1e6"
        lappend c "set f_est = \$&retry"
        lappend c "destroy all"
        lappend c {*}[transient $meas 1.1]
        lappend c "end"
        lappend c "meas tran is_avg avg i(vso) from=\$&freq_t1 to=\$&freq_t2"
        lappend c "meas tran iin_avg avg i(vsx) from=\$&freq_t1 to=\$&freq_t2"
        lappend c "meas tran idd_avg avg i(vdd) from=\$&freq_t1 to=\$&freq_t2"
        lappend c "meas tran iring_avg avg i(vring) from=\$&freq_t1 to=\$&freq_t2"
        lappend c "meas tran irn_avg avg i(vrn) from=\$&freq_t1 to=\$&freq_t2"
        lappend c "meas tran irp_avg avg i(vrp) from=\$&freq_t1 to=\$&freq_t2"
        lappend c "let is_ua = [dict get $p ref_scale] * is_avg * 1e6"
        lappend c "let iin_ua = iin_avg * 1e6"
        lappend c "let idd_ua = -idd_avg * 1e6"
        lappend c "let iring_ua = iring_avg * 1e6"
        lappend c "let ir_ua = (irn_avg + irp_avg) * 1e6"
        lappend c "let step_ps = freq_step * 1e12"
        lappend c "echo \"code $code f_mhz \$&freq_mhz is_ua \$&is_ua iin_ua \$&iin_ua ir_ua \$&ir_ua iring_ua \$&iring_ua idd_ua \$&idd_ua step_ps \$&step_ps\""
        lappend c "set f_last = \$&freq_mhz"
        lappend c "destroy all"
        set previous $code
    }
    lappend c ".endc"
    return [join $c \n]
}

# One run folder per point, each with its own .spiceinit at one thread
proc write_run {dir p corner models temp vdd dvtn dvtp codes} {
    global here env
    file mkdir $dir
    lassign $models mos res cap
    set deck [list "sizing study: $corner $temp C $vdd V"]
    lappend deck ".lib cornerMOShv.lib mos_$mos" ".lib cornerRES.lib res_$res" ".lib cornerCAP.lib cap_$cap"
    lappend deck ".temp $temp" ".param vdd=$vdd dvtn=$dvtn dvtp=$dvtp"
    if {$codes eq "unit"} {
        lappend deck [unit_netlist $p] ".end"
    } else {
        lappend deck [netlist $p] [control $p $codes [file join $here freq_meas.inc] $vdd] ".end"
    }
    set channel [open [file join $dir run.sp] w]
    puts $channel [join $deck \n]
    close $channel
    set init [open [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] r]
    set text [read $init]
    close $init
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "$text\nset num_threads=1"
    close $channel
}

# the points of a study, as {folder corner temp vdd dvtn dvtp candidate codes}
proc points {kind params} {
    global corners codes candidates
    set list {}
    if {$kind eq "main"} {
        lappend list [list unit tt 27 3.3 0 0 {} unit]
        dict for {corner models} $corners {
            foreach temp {-40 27 125} {
                foreach vdd {3.0 3.3 3.6} {
                    lappend list [list ${corner}_${temp}_$vdd $corner $temp $vdd 0 0 {} $codes]
                }
            }
        }
    } elseif {$kind eq "cross"} {
        # passives against transistors, at low supply, outside CI
        foreach {corner models} {ssx {ss bcs bcs} ffx {ff wcs wcs} sfw {sf wcs wcs} sfb {sf bcs bcs} fsw {fs wcs wcs} fsb {fs bcs bcs}} {
            dict set corners $corner $models
            foreach temp {-40 125} {
                lappend list [list ${corner}_${temp}_3.0 $corner $temp 3.0 0 0 {} {0 31}]
            }
        }
    } else {
        set i 0
        foreach candidate $candidates {
            foreach {temp vdd dvtn dvtp} {-40 3.3 0 0 27 3.3 0 0 125 3.3 0 0 27 3.0 0 0 27 3.6 0 0 27 3.3 0.05 0 27 3.3 0 0.05} {
                lappend list [list c${i}_${temp}_${vdd}_${dvtn}_$dvtp tt $temp $vdd $dvtn $dvtp $candidate 16]
            }
            incr i
        }
    }
    return $list
}

lassign $argv action kind paramsfile outdir rev
if {$kind ni {main drift cross}} {
    puts stderr "study: kind must be main, drift or cross"
    exit 2
}
set params [read_params $paramsfile]

if {$action eq "decks"} {
    foreach point [points $kind $params] {
        lassign $point folder corner temp vdd dvtn dvtp candidate codelist
        set p $params
        if {$candidate ne ""} {set p [candidate_params $params $candidate]}
        write_run [file join $outdir $folder] $p $corner [dict get $corners $corner] $temp $vdd $dvtn $dvtp $codelist
        puts [file join $outdir $folder]
    }
    exit 0
}

if {$action ne "table"} {
    puts stderr "study: action must be decks or table"
    exit 2
}

# Table: one row a point and code; a point without every figure stops it
set keys {f_mhz is_ua iin_ua ir_ua iring_ua idd_ua step_ps}
puts "# generated by benches/study_sizing.tcl ($kind study) at $rev; do not edit"
set names [lsort [dict keys $params]]
puts "# params [join [lmap name $names {list $name [dict get $params $name]}]]"
if {$kind eq "cross"} {
    puts "# corner mos res cap temp vdd code [join $keys] vgs_n vsg_p vgate"
} elseif {$kind eq "main"} {
    set unit [file join $outdir unit run.log]
    if {[catch {open $unit r} channel]} {
        puts stderr "study: unit: no log"
        exit 1
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^unit gm_id (\S+) vgs (\S+)$} $text -> gm vgs]} {
        puts stderr "study: unit: no gm/ID"
        exit 1
    }
    puts "# unit gm_id [format %.5g $gm] vgs [format %.5g $vgs]"
    puts "# corner mos res cap temp vdd code [join $keys] vgs_n vsg_p vgate"
} else {
    puts "# density starve_l temp vdd dvtn dvtp code [join $keys] vgs_n vsg_p vgate"
}
set failed 0
foreach point [points $kind $params] {
    lassign $point folder corner temp vdd dvtn dvtp candidate codelist
    if {$codelist eq "unit"} continue
    set log [file join $outdir $folder run.log]
    if {[catch {open $log r} channel]} {
        puts stderr "study: $folder: no log"
        incr failed
        continue
    }
    set text [read $channel]
    close $channel
    if {![regexp -line {^op vgs_n (\S+) vsg_p (\S+) vgate (\S+)$} $text -> vgsn vsgp vgate]} {
        puts stderr "study: $folder: no operating point"
        incr failed
        continue
    }
    foreach code $codelist {
        set pattern "^code $code f_mhz (\\S+) is_ua (\\S+) iin_ua (\\S+) ir_ua (\\S+) iring_ua (\\S+) idd_ua (\\S+) step_ps (\\S+)\$"
        if {![regexp -line $pattern $text -> {*}$keys]} {
            puts stderr "study: $folder: code $code has no figures"
            incr failed
            continue
        }
        set values [lmap key $keys {format %.6g [set $key]}]
        set op [lmap v [list $vgsn $vsgp $vgate] {format %.5g $v}]
        if {$kind ne "drift"} {
            puts "$corner [dict get $corners $corner] $temp $vdd $code [join $values] [join $op]"
        } else {
            puts "[dict get $candidate density] [dict get $candidate starve_l] $temp $vdd $dvtn $dvtp $code [join $values] [join $op]"
        }
    }
}
exit [expr {$failed > 0}]
