# The oscillator's netlists as xschem writes them: every size from the
# sizing script's parameter file, every device the kit's

source [file join [file dirname [info script]] helpers.tcl]

set top [file normalize [file join [file dirname [info script]] ..]]
namespace eval sizes [list source [file join $top potarc sizing params.tcl]]
proc sz {name} {dict get $::sizes::params $name}

# Subcircuits of a netlist as {name {ports {...} elements {...}}}. An
# element is a dict of name, kind (device or instance), nodes and either
# model, w, l and ng (lengths in um) or the cell it instantiates. A missing
# netlist, or a line that is neither a kit device nor an instance of a
# subcircuit of the same file, is an error.
proc netlist {cell {path ""}} {
    if {$path eq ""} {set path [file join $::top build xschem $cell.spice]}
    if {![file exists $path]} {error "$cell: no netlist in build/xschem (make schematics)"}
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    # ports first, because the top's instances come before their cells
    set ports [dict create]
    foreach line $lines {
        if {[regexp {^\.subckt (\S+) (.*)$} $line -> name pins]} {
            if {[dict exists $ports $name]} {error "$cell: subcircuit $name is written twice"}
            dict set ports $name [split $pins]
        }
    }
    if {![dict exists $ports $cell]} {error "$cell: no subcircuit in its netlist"}

    set number {[0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?}
    set mos "^(X\\S+) (\\S+) (\\S+) (\\S+) (\\S+) (sg13_hv_\[np\]mos) w=($number)u l=($number)u ng=(\\d+) m=1\$"
    set rppd "^(X\\S+) (\\S+) (\\S+) (\\S+) (rppd) w=($number)u l=($number)u m=1 b=0\$"
    set cap "^(X\\S+) (\\S+) (\\S+) (cap_cmim) w=($number)u l=($number)u m=1\$"

    set circuits [dict create]
    set inside ""
    foreach line $lines {
        if {$line eq "" || [string match {\**} $line]} continue
        if {[regexp {^\.subckt (\S+)} $line -> name]} {
            if {$inside ne ""} {error "$cell: subcircuit $inside has no .ends before $name"}
            set inside $name
            set elements {}
            continue
        }
        if {$line eq ".ends"} {
            if {$inside eq ""} {error "$cell: .ends outside a subcircuit"}
            dict set circuits $inside [dict create ports [dict get $ports $inside] elements $elements]
            set inside ""
            continue
        }
        if {$inside eq ""} {error "$cell: a line outside any subcircuit: $line"}

        set words [split $line]
        set last [lindex $words end]
        if {[regexp $mos $line -> name d g s b model w l ng]} {
            set element [dict create kind device nodes [list $d $g $s $b] model $model w $w l $l ng $ng]
        } elseif {[regexp $rppd $line -> name a z b model w l]} {
            set element [dict create kind device nodes [list $a $z $b] model $model w $w l $l ng 1]
        } elseif {[regexp $cap $line -> name a z model w l]} {
            set element [dict create kind device nodes [list $a $z] model $model w $w l $l ng 1]
        } elseif {[regexp {^X\S+ } $line] && [dict exists $ports $last]
                  && [llength $words] == [llength [dict get $ports $last]] + 2} {
            set name [lindex $words 0]
            set element [dict create kind instance nodes [lrange $words 1 end-1] cell $last]
        } else {
            error "$cell: not a kit device line: $line"
        }
        lappend elements [dict set element name $name]
    }
    if {$inside ne ""} {error "$cell: subcircuit $inside has no .ends"}
    return $circuits
}

# Devices of a cell's own subcircuit in its netlist as {name model w l ng}
proc devices {cell} {
    set list {}
    foreach element [dict get [netlist $cell] $cell elements] {
        if {[dict get $element kind] ne "device"} continue
        lappend list [lmap key {name model w l ng} {dict get $element $key}]
    }
    return $list
}

proc device {cell name} {
    foreach d [devices $cell] {
        if {[lindex $d 0] eq $name} {return [lrange $d 1 end]}
    }
    error "$cell: no device $name"
}

proc same {a b} {expr {abs($a - $b) < 1e-9}}

# The devices of a vector instance, such as XMUI3[5:0]. A stack of one is
# drawn as a plain instance, which xschem writes without an index.
proc stack {cell prefix} {
    set list {}
    foreach d [devices $cell] {
        set name [lindex $d 0]
        if {$name eq $prefix || [string match "$prefix\\\[*\\\]" $name]} {lappend list $d}
    }
    return $list
}

set cases [file join $top tests cases ringosc netlists]

proc element {cell name} {
    foreach element [dict get [netlist $cell] $cell elements] {
        if {[dict get $element name] eq $name} {return $element}
    }
    error "$cell: no element $name"
}

proc nodes {cell name} {dict get [element $cell $name] nodes}

# a size with its numbers as numbers, so that 4u and 4.0u compare equal
proc sized {model w l ng} {list $model [expr {double($w)}] [expr {double($l)}] $ng}

# the transistors of a cell's own subcircuit as dicts
proc transistors {cell} {
    set list {}
    foreach element [dict get [netlist $cell] $cell elements] {
        if {[dict get $element kind] eq "device" && [string match sg13_hv_?mos [dict get $element model]]} {
            lappend list $element
        }
    }
    return $list
}

# {model gate source} of every transistor with its drain on a node
proc drivers {cell node} {
    set list {}
    foreach t [transistors $cell] {
        lassign [dict get $t nodes] d g s
        if {$d eq $node} {lappend list [list [dict get $t model] $g $s]}
    }
    lsort $list
}

# node k of the ring, where node 0 and node 5 are both RING
proc ring_node {k} {
    expr {$k % [sz stages] == 0 ? "RING" : "N$k"}
}

# Sizes at the kit symbol's default

# the default w and l of a kit symbol in um, from its template
proc kit_default {symbol} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem sg13g2_pr $symbol.sym]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {![regexp {template="([^"]*)} $text -> template]} {error "$symbol: no template in $path"}
    lmap key {w l} {
        if {![regexp -line "^$key=(\\S+)\$" $template -> value]} {error "$symbol: no default $key"}
        if {[string index $value end] eq "u"} {
            string range $value 0 end-1
        } else {
            expr {$value * 1e6}
        }
    }
}

# the attributes that each instance of a schematic sets, by its name
# without the bus range (MUI0[1:0] is MUI0)
proc schematic_sets {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set sets [dict create]
    foreach {-> body} [regexp -all -inline {C \{[^\}]*\} \S+ \S+ \S+ \S+ \{([^\}]*)\}} $text] {
        if {![regexp {^name=(\S+)} $body -> name]} continue
        regsub {\[.*\]$} $name "" name
        dict set sets $name [lmap {-> key} [regexp -all -inline -line {^(\w+)=} $body] {set key}]
    }
    return $sets
}

# Every size of a netlist, in any of its subcircuits, that equals the kit
# symbol's default while the cell's schematic does not set it, as
# "subcircuit device key"
proc defaulted {path {schematics ""}} {
    if {$schematics eq ""} {set schematics [file join $::top xschem ringosc]}
    set found {}
    dict for {cell circuit} [netlist [file rootname [file tail $path]] $path] {
        set sets [schematic_sets [file join $schematics $cell.sch]]
        foreach element [dict get $circuit elements] {
            if {[dict get $element kind] ne "device"} continue
            set name [dict get $element name]
            regsub {^X(.*?)(\[\d+\])?$} $name {\1} drawn
            if {![dict exists $sets $drawn]} {
                lappend found "$cell $name not drawn"
                continue
            }
            foreach key {w l} default [kit_default [dict get $element model]] {
                if {[same [dict get $element $key] $default] && $key ni [dict get $sets $drawn]} {
                    lappend found "$cell $name $key"
                }
            }
        }
    }
    return $found
}

# 1. the bias cell

test ringosc_netlist-1.1 "the replicas, the copies and the fold have the sizing script's sizes" -body {
    list \
        [device bias_res XM2N] [device bias_res XM2P] [device bias_res XMCN] [device bias_res XMCP] \
        [device bias_res XMFD] [device bias_res XMFO]
} -result [list \
    [list sg13_hv_nmos [sz m2n_w] [sz m2n_l] 1] [list sg13_hv_pmos [sz m2p_w] [sz m2p_l] 1] \
    [list sg13_hv_nmos [sz copy_n_w] [sz m2n_l] 1] [list sg13_hv_pmos [sz copy_p_w] [sz m2p_l] 1] \
    [list sg13_hv_pmos [sz fold_w] [sz fold_l] 1] [list sg13_hv_pmos [sz fold_w] [sz fold_l] 1]]

test ringosc_netlist-1.2 "R1N and R1P are one rppd each of the one-device length" -body {
    list [device bias_res XR1N] [device bias_res XR1P]
} -result [list [list rppd [sz r1_w] [sz r1_l] 1] [list rppd [sz r1_w] [sz r1_l] 1]]

# 2. the trim mirror

test ringosc_netlist-2.1 "each bit is a stack of trim_stack units on each side, with the bit's weight in unit fingers" -body {
    set found {}
    foreach side {UI UO} {
        for {set bit 0} {$bit < 5} {incr bit} {
            set stack [stack trim_mirror XM$side$bit]
            set units [expr {1 << $bit}]
            set right [llength [lsearch -all -inline -exact [lmap d $stack {lrange $d 1 end}] \
                [list sg13_hv_nmos [format %.1f [expr {[sz trim_w] * $units}]] [sz trim_l] $units]]]
            lappend found [expr {[llength $stack] == [sz trim_stack] && $right == [sz trim_stack]}]
        }
    }
    set found
} -result {1 1 1 1 1 1 1 1 1 1}

test ringosc_netlist-2.2 "each base is a stack of trim_base_stack devices of the base's fingers" -body {
    lmap side {BI BO} {
        set stack [stack trim_mirror XM$side]
        list [llength $stack] [lsort -unique [lmap d $stack {lrange $d 1 end}]]
    }
} -result [lrepeat 2 [list [sz trim_base_stack] [list [list sg13_hv_nmos \
    [format %.1f [expr {[sz trim_w] * [sz trim_base_fingers]}]] [sz trim_l] [sz trim_base_fingers]]]]]

# 3. kit sizes and a missing netlist

test ringosc_netlist-3.1 "no device of either cell keeps the kit symbol's default size" -body {
    set defaults {}
    foreach cell {bias_res trim_mirror} {
        foreach d [devices $cell] {
            if {[same [lindex $d 2] 0.3] || [same [lindex $d 3] 0.45]} {lappend defaults "$cell [lindex $d 0]"}
        }
    }
    set defaults
} -result {}

test ringosc_netlist-3.2 "a netlist that is not there fails" -body {
    devices no_such_cell
} -returnCodes error -result "no_such_cell: no netlist in build/xschem (make schematics)"

# 4. the starved ring

test ringosc_netlist-4.1 "every starving PMOS and NMOS is ref_scale fingers of its reference's width at starve_l" -body {
    set found {}
    foreach prefix {XMSP XMSN} {
        set names [lsearch -all -inline -glob [lmap d [devices starved_ring] {lindex $d 0}] $prefix*]
        lappend found [llength $names] [lsort -unique [lmap name $names {sized {*}[device starved_ring $name]}]]
    }
    set found
} -result [list \
    [sz stages] [list [sized sg13_hv_pmos [expr {[sz ref_p_w] * [sz ref_scale]}] [sz starve_l] [sz ref_scale]]] \
    [sz stages] [list [sized sg13_hv_nmos [expr {[sz ref_n_w] * [sz ref_scale]}] [sz starve_l] [sz ref_scale]]]]

test ringosc_netlist-4.2 "every switch has the sw_p and sw_n sizes" -body {
    set found {}
    for {set k 1} {$k <= [sz stages]} {incr k} {
        lappend found [sized {*}[device starved_ring XMP$k]] [sized {*}[device starved_ring XMN$k]]
    }
    lsort -unique $found
} -result [list [sized sg13_hv_nmos [sz sw_n_w] [sz sw_n_l] 1] [sized sg13_hv_pmos [sz sw_p_w] [sz sw_p_l] 1]]

test ringosc_netlist-4.3 "the references MRP, MRC and MRN are single devices of ref_p_w and ref_n_w at starve_l" -body {
    lmap name {XMRP XMRC XMRN} {sized {*}[device starved_ring $name]}
} -result [list \
    [sized sg13_hv_pmos [sz ref_p_w] [sz starve_l] 1] [sized sg13_hv_pmos [sz ref_p_w] [sz starve_l] 1] \
    [sized sg13_hv_nmos [sz ref_n_w] [sz starve_l] 1]]

test ringosc_netlist-4.4 "MRP is the diode on IREF, MRC copies it into VBN and MRN is the diode on VBN" -body {
    lmap name {XMRP XMRC XMRN} {nodes starved_ring $name}
} -result {{IREF IREF VDD VDD} {VBN IREF VDD VDD} {VBN VBN VSS VSS}}

test ringosc_netlist-4.5 "five cap_cmim of cn_w by cn_l, one from each of N1 to N4 and RING to VSS" -body {
    set found {}
    foreach element [dict get [netlist starved_ring] starved_ring elements] {
        if {[dict get $element kind] eq "device" && [dict get $element model] eq "cap_cmim"} {
            lappend found [list [dict get $element nodes] \
                [expr {double([dict get $element w])}] [expr {double([dict get $element l])}]]
        }
    }
    lsort $found
} -result [lsort [lmap node {N1 N2 N3 N4 RING} {
    list [list $node VSS] [expr {double([sz cn_w])}] [expr {double([sz cn_l])}]
}]]

test ringosc_netlist-4.6 "the ring is closed: each stage drives node k from node k-1, RING being node 0 and node 5" -body {
    set found {}
    for {set k 1} {$k <= [sz stages]} {incr k} {
        set node [ring_node $k]
        set from [ring_node [expr {$k - 1}]]
        set pair [lsearch -all -inline -exact -index 1 [drivers starved_ring $node] $from]
        lappend found [list $node [lmap d $pair {lrange $d 0 1}]]
    }
    set found
} -result [lmap k {1 2 3 4 5} {
    list [ring_node $k] [list [list sg13_hv_nmos [ring_node [expr {$k - 1}]]] [list sg13_hv_pmos [ring_node [expr {$k - 1}]]]]
}]

test ringosc_netlist-4.7 "no ring node has a driver besides its stage's pair and, on RING, the hold device" -body {
    lmap k {1 2 3 4 5} {llength [drivers starved_ring [ring_node $k]]}
} -result {2 2 2 2 3}

test ringosc_netlist-4.8 "each switch is starved: its PMOS from VDD through a PMOS on IREF, its NMOS to VSS through an NMOS on VBN" -body {
    set found {}
    for {set k 1} {$k <= [sz stages]} {incr k} {
        set p [lindex [nodes starved_ring XMP$k] 2]
        set n [lindex [nodes starved_ring XMN$k] 2]
        lappend found [drivers starved_ring $p] [drivers starved_ring $n]
    }
    lsort -unique $found
} -result {{{sg13_hv_nmos VBN VSS}} {{sg13_hv_pmos IREF VDD}}}

test ringosc_netlist-4.9 "RING is held low by an NMOS to VSS gated by ENB, and ENB is EN inverted" -body {
    list [lsearch -all -inline -exact -index 1 [drivers starved_ring RING] ENB] [drivers starved_ring ENB]
} -result {{{sg13_hv_nmos ENB VSS}} {{sg13_hv_nmos EN VSS} {sg13_hv_pmos EN VDD}}}

# 5. ports and the top

test ringosc_netlist-5.1 "the ports of every subcircuit in order" -body {
    lmap cell {bias_res trim_mirror starved_ring out_stage ringosc} {
        join [dict get [netlist $cell] $cell ports]
    }
} -result [list \
    "VDD VSS EN IOUT" \
    "VDD VSS EN TRIM\[4\] TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\] IIN IOUT" \
    "VDD VSS EN IREF RING" \
    "VDD VSS VDDC EN IN OUT OUT_CORE" \
    "VDD VSS VDDC EN TRIM\[4\] TRIM\[3\] TRIM\[2\] TRIM\[1\] TRIM\[0\] OUT OUT_CORE"]

test ringosc_netlist-5.2 "the top holds exactly the four blocks and no device" -body {
    lmap element [dict get [netlist ringosc] ringosc elements] {
        list [dict get $element name] [dict get $element kind] [dict get $element cell]
    }
} -result {{XBIAS instance bias_res} {XTRIM instance trim_mirror} {XRING instance starved_ring} {XOUT instance out_stage}}

# {instance.port ...} on each net of the top
proc top_nets {} {
    set circuits [netlist ringosc]
    set nets [dict create]
    foreach element [dict get $circuits ringosc elements] {
        set ports [dict get $circuits [dict get $element cell] ports]
        foreach port $ports net [dict get $element nodes] {
            dict lappend nets $net [dict get $element name].$port
        }
    }
    dict map {net pins} $nets {lsort $pins}
}

test ringosc_netlist-5.3 "bias_res IOUT feeds trim_mirror IIN on ISUM, IOUT feeds the ring's IREF, RING feeds the output stage" -body {
    set nets [top_nets]
    set ports [dict get [netlist ringosc] ringosc ports]
    set inner {}
    dict for {net pins} $nets {
        if {$net ni $ports} {lappend inner $pins}
    }
    list [dict get $nets ISUM] [lsort $inner]
} -result {{XBIAS.IOUT XTRIM.IIN} {{XBIAS.IOUT XTRIM.IIN} {XOUT.IN XRING.RING} {XRING.IREF XTRIM.IOUT}}}

test ringosc_netlist-5.4 "every port of the top reaches the blocks' ports of the same name" -body {
    set nets [top_nets]
    lmap port [dict get [netlist ringosc] ringosc ports] {
        join [dict get $nets $port]
    }
} -result [list \
    "XBIAS.VDD XOUT.VDD XRING.VDD XTRIM.VDD" "XBIAS.VSS XOUT.VSS XRING.VSS XTRIM.VSS" XOUT.VDDC \
    "XBIAS.EN XOUT.EN XRING.EN XTRIM.EN" \
    XTRIM.TRIM\[4\] XTRIM.TRIM\[3\] XTRIM.TRIM\[2\] XTRIM.TRIM\[1\] XTRIM.TRIM\[0\] XOUT.OUT XOUT.OUT_CORE]

test ringosc_netlist-5.5 "the top's copy of each block is the block's own netlist" -body {
    set whole [netlist ringosc]
    lmap cell {bias_res trim_mirror starved_ring out_stage} {
        expr {[dict get $whole $cell] eq [dict get [netlist $cell] $cell]}
    }
} -result {1 1 1 1}

# 6. the output stage

test ringosc_netlist-6.1 "the level shift's PMOS have source and body on VDDC, and nothing else touches VDDC" -body {
    set touching {}
    foreach element [dict get [netlist out_stage] out_stage elements] {
        if {"VDDC" in [dict get $element nodes]} {lappend touching [dict get $element name]}
    }
    list [lmap name {XMLP1 XMLP2} {lrange [nodes out_stage $name] 2 3}] [lsort $touching]
} -result {{{VDDC VDDC} {VDDC VDDC}} {XMLP1 XMLP2}}

test ringosc_netlist-6.2 "the level shift is two inverters from OUT through C to OUT_CORE" -body {
    list [drivers out_stage C] [drivers out_stage OUT_CORE]
} -result {{{sg13_hv_nmos OUT VSS} {sg13_hv_pmos OUT VDDC}} {{sg13_hv_nmos C VSS} {sg13_hv_pmos C VDDC}}}

test ringosc_netlist-6.3 "the NOR into OUT takes the second inverter's output B and ENB" -body {
    set out [drivers out_stage OUT]
    set pulldown [lsearch -all -inline -exact -index 0 $out sg13_hv_nmos]
    set upper [lsearch -all -inline -exact -index 0 $out sg13_hv_pmos]
    set series [lsearch -all -inline -exact -index 0 [drivers out_stage [lindex $upper 0 2]] sg13_hv_pmos]
    list [lsort [lmap d $pulldown {lrange $d 1 2}]] [lsort [lmap d [concat $upper $series] {lindex $d 1}]] \
        [lindex $series 0 2] [drivers out_stage B] [expr {"IN" in [lmap d [drivers out_stage A] {lindex $d 1}]}]
} -result {{{B VSS} {ENB VSS}} {B ENB} VDD {{sg13_hv_nmos A VSS} {sg13_hv_pmos A VDD}} 1}

# 7. symbol defaults and what the parser refuses

test ringosc_netlist-7.1 "no size in any netlist is the kit symbol's default unless the schematic sets it" -body {
    set found {}
    foreach cell {bias_res trim_mirror starved_ring out_stage ringosc} {
        lappend found {*}[defaulted [file join $top build xschem $cell.spice]]
    }
    set found
} -result {}

test ringosc_netlist-7.2 "a default width and a default PMOS length that the schematic does not set are found" -body {
    defaulted [file join $cases default_size.spice] $cases
} -result {{default_size XMA w} {default_size XMC l}}

test ringosc_netlist-7.3 "the kit symbols' defaults as read for the hv NMOS and PMOS, the rppd and the cap_cmim" -body {
    lmap symbol {sg13_hv_nmos sg13_hv_pmos rppd cap_cmim} {
        lmap value [kit_default $symbol] {expr {double($value)}}
    }
} -result {{0.3 0.45} {0.3 0.4} {0.5 0.5} {7.0 7.0}}

test ringosc_netlist-7.4 "a length that xschem could not evaluate fails, as xschem writes it" -body {
    netlist starved_ring [file join $cases unevaluated.spice]
} -returnCodes error -result "starved_ring: not a kit device line: XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=?"

test ringosc_netlist-7.5 "an unevaluated length on a whole device line fails" -body {
    netlist starved_ring [file join $cases unevaluated_line.spice]
} -returnCodes error -result "starved_ring: not a kit device line: XMRP IREF IREF VDD VDD sg13_hv_pmos w=1.0u l=? ng=1 m=1"

test ringosc_netlist-7.6 "an unevaluated cap_cmim width fails" -body {
    netlist starved_ring [file join $cases cap_unevaluated.spice]
} -returnCodes error -result "starved_ring: not a kit device line: XC1 RING VSS cap_cmim w=? l=4.420u m=1"

test ringosc_netlist-7.7 "a plain resistor fails" -body {
    netlist starved_ring [file join $cases foreign_line.spice]
} -returnCodes error -result "starved_ring: not a kit device line: R1 RING VSS 1k"

test ringosc_netlist-7.8 "a low-voltage device fails" -body {
    netlist starved_ring [file join $cases lv_device.spice]
} -returnCodes error -result "starved_ring: not a kit device line: XMHOLD RING EN VSS VSS sg13_lv_nmos w=1.0u l=0.5u ng=1 m=1"

test ringosc_netlist-7.9 "an instance of a subcircuit the netlist does not hold fails" -body {
    netlist ringosc [file join $cases unknown_cell.spice]
} -returnCodes error -result "ringosc: not a kit device line: XRING VDD VSS EN IREF RING starved_ring"

test ringosc_netlist-7.10 "an instance with a pin fewer than its subcircuit fails" -body {
    netlist ringosc [file join $cases short_instance.spice]
} -returnCodes error -result "ringosc: not a kit device line: XRING VDD VSS EN RING starved_ring"

cleanupTests
