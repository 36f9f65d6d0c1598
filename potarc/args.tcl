# Argument parsing shared by the generators. Every bad value is refused
# with an error that names the argument, never clamped.

namespace eval potarc::args {}

# spec: list of {name kind default}, kind one of real, count, kind, bool,
# ratio, box, word, resistor, connect or ohms; a default of "" makes the argument required
proc potarc::args::parse {proc spec arglist} {
    if {[llength $arglist] % 2} {
        error "potarc: $proc: arguments must come in -name value pairs, got '$arglist'"
    }
    set known {}
    set values {}
    foreach item $spec {
        lassign $item name kind default
        dict set known $name $kind
        if {$default ne ""} {dict set values $name $default}
    }
    set given {}
    foreach {flag value} $arglist {
        set name [string range $flag 1 end]
        if {[string index $flag 0] ne "-" || ![dict exists $known $name]} {
            error "potarc: $proc: unknown argument '$flag'"
        }
        if {$name in $given} {error "potarc: $proc: argument $flag is given twice"}
        lappend given $name
        dict set values $name [value $proc $name [dict get $known $name] $value]
    }
    foreach item $spec {
        set name [lindex $item 0]
        if {![dict exists $values $name]} {
            error "potarc: $proc: argument -$name is missing"
        }
    }
    return $values
}

# A plain decimal number of sensible size: no NaN, Inf, hex or blanks
proc potarc::args::decimal {value} {
    if {![regexp {^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $value]} {return 0}
    return [expr {abs($value) < 1e6}]
}

# A length on the 5 nm grid
proc potarc::args::on_grid {proc name value} {
    if {abs([potarc::snap $value] - $value) > 1e-9} {
        error "potarc: $proc: argument -$name: $value um is off the 5 nm grid"
    }
}

proc potarc::args::value {proc name kind value} {
    set say "potarc: $proc: argument -$name"
    switch -- $kind {
        real {
            if {![decimal $value]} {error "$say: '$value' is not a number"}
            return $value
        }
        count {
            if {![regexp {^[-+]?[0-9]+$} $value]} {error "$say: '$value' is not a whole number"}
            # %lld keeps a huge count exact in the error, where %d saturates at 2^63 - 1
            set value [scan $value %lld]
            if {$value < 1} {error "$say: $value must be 1 or more"}
            return $value
        }
        bool {
            if {![string is boolean -strict $value]} {error "$say: '$value' is not a boolean"}
            return [expr {$value ? 1 : 0}]
        }
        kind {
            if {$value ni {nmos pmos}} {
                error "$say: unknown device type '$value', expected nmos or pmos"
            }
            return $value
        }
        ratio {
            if {![regexp {^([0-9]+):([0-9]+)$} $value -> a b] || $a == 0 || $b == 0} {
                error "$say: '$value' is not a ratio of two whole numbers such as 1:4"
            }
            set a [scan $a %d]
            set b [scan $b %d]
            if {max($a, $b) > $potarc::rule::ratio_max} {
                error "$say: $value has a side above $potarc::rule::ratio_max"
            }
            return [list $a $b]
        }
        box {
            if {[llength $value] != 4} {error "$say: '$value' is not a box {llx lly urx ury}"}
            foreach v $value {
                if {![decimal $v]} {error "$say: '$v' in '$value' is not a number"}
            }
            lassign $value x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} {error "$say: box '$value' is empty"}
            return $value
        }
        resistor {
            if {$value ni {rppd rhigh}} {
                error "$say: unknown resistor '$value', expected rppd or rhigh"
            }
            return $value
        }
        connect {
            if {$value ni {series parallel}} {
                error "$say: '$value' is neither series nor parallel"
            }
            return $value
        }
        ohms {
            set pattern {^([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?([kM]?)$}
            if {![regexp $pattern $value -> mantissa exponent suffix]
                || [catch {expr {double([string cat $mantissa $exponent])}} number]} {
                error "$say: '$value' is not a resistance such as 390, 25k, 1.25M or 1.25e6"
            }
            set ohms [expr {$number * [dict get {"" 1.0 k 1e3 M 1e6} $suffix]}]
            if {$ohms <= 0} {error "$say: $value must be above 0 ohm"}
            if {$ohms > $potarc::rule::res_value_max} {
                error "$say: $value is above the [format %g $potarc::rule::res_value_max] ohm an array may have"
            }
            return $ohms
        }
        path {
            if {$value eq ""} {error "$say: the folder name is empty"}
            return $value
        }
        word {
            if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $value]} {error "$say: '$value' is not a cell name"}
            return $value
        }
    }
    error "potarc: $proc: argument -$name has an unknown kind '$kind'"
}

# A cell's device count against the bound, naming the arguments that set it
proc potarc::args::device_count {proc count names} {
    if {$count > $potarc::rule::devices_max} {
        error "potarc: $proc: arguments [join $names {, }] give $count devices, more than the $potarc::rule::devices_max a cell may hold"
    }
}

# A drawn cell's width and height against the bound, naming the
# arguments that set them
proc potarc::args::span {proc draw names} {
    lassign [potarc::geo::bbox $draw] x1 y1 x2 y2
    set side $potarc::rule::side_max
    foreach size [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] way {wide tall} {
        if {$size > $side + 1e-9} {
            error "potarc: $proc: arguments [join $names {, }] give a cell [format %.6g $size] um $way, more than the [format %g $side] um a cell may span"
        }
    }
}

# Width and length against the kit's limits for the device
proc potarc::args::device_size {proc kind w l {wname w} {lname l}} {
    set wmin $potarc::rule::wmin
    set lmin [dict get $potarc::rule::lmin $kind]
    set lmax $potarc::rule::lmax
    if {$w < $wmin - 1e-9} {
        error "potarc: $proc: argument -$wname: $w um is below the kit's minimum width $wmin um for sg13_hv_$kind"
    }
    if {$l < $lmin - 1e-9} {
        error "potarc: $proc: argument -$lname: $l um is below the kit's minimum length $lmin um for sg13_hv_$kind"
    }
    if {$w > $potarc::rule::wmax + 1e-9} {
        error "potarc: $proc: argument -$wname: $w um is above the $potarc::rule::wmax um a finger may have; use more fingers instead"
    }
    if {$l > $lmax + 1e-9} {
        error "potarc: $proc: argument -$lname: $l um is above the $lmax um that the kit's models cover; stack devices instead"
    }
    foreach name [list $wname $lname] v [list $w $l] {
        on_grid $proc $name $v
    }
}
