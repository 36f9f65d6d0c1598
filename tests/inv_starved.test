# potarc::inv_starved and its check proc potarc::check::inv_starved
#
# Both flavours share each gate column, so the NMOS minimum length binds
# -l and -ls; -w is the NMOS width and -wp the PMOS width.

source [file join [file dirname [info script]] helpers.tcl]

set legal {-name i -w 1.0 -l 1.0}

# 1. widths and lengths against the kit's limits

test inv_starved-1.1 {-wp and -ls default to -w and -l} -body {
    set p [accepted inv_starved {-name i -w 0.5 -l 0.6}]
    list [dict get $p wp] [dict get $p ls]
} -result {0.5 0.6}
test inv_starved-1.2 {-w 0.15 is accepted} -body {
    dict get [accepted inv_starved [with -w 0.15]] w
} -result 0.15
test inv_starved-1.3 {-w 0.145 is refused} -body {
    refused inv_starved [with -w 0.145]
} -match glob -result {potarc: inv_starved: argument -w: 0.145 um is below *sg13_hv_nmos}
test inv_starved-1.4 {-wp 0.15 is accepted} -body {
    dict get [accepted inv_starved [with -wp 0.15]] wp
} -result 0.15
test inv_starved-1.5 {-wp 0.145 is refused} -body {
    refused inv_starved [with -wp 0.145]
} -match glob -result {potarc: inv_starved: argument -wp: 0.145 um is below *sg13_hv_pmos}
foreach flag {-l -ls} {
    test inv_starved-1.6$flag "$flag 0.45 is accepted" -body {
        dict get [accepted inv_starved [with $flag 0.45]] [string range $flag 1 end]
    } -result 0.45
    test inv_starved-1.7$flag "$flag 0.445 is refused" -body {
        refused inv_starved [with $flag 0.445]
    } -match glob -result "potarc: inv_starved: argument $flag: 0.445 um is below *sg13_hv_nmos"
    test inv_starved-1.8$flag "$flag 0.40, legal for pmos only, is refused" -body {
        refused inv_starved [with $flag 0.40]
    } -match glob -result "potarc: inv_starved: argument $flag: 0.40 um is below *sg13_hv_nmos"
    test inv_starved-1.9$flag "$flag 10.0 is accepted" -body {
        dict get [accepted inv_starved [with $flag 10.0]] [string range $flag 1 end]
    } -result 10.0
    test inv_starved-1.10$flag "$flag 10.005 is refused" -body {
        refused inv_starved [with $flag 10.005]
    } -match glob -result "potarc: inv_starved: argument $flag: 10.005 um is above *"
}
foreach {flag value} {-w 0.152 -wp 0.152 -l 0.452 -ls 0.452} {
    test inv_starved-1.11$flag "$flag off the 5 nm grid is refused" -body {
        refused inv_starved [with $flag $value]
    } -result "potarc: inv_starved: argument $flag: $value um is off the 5 nm grid"
}

# 2. counts

foreach flag {fingers rows} {
    test inv_starved-2.1.$flag "-$flag 1 is accepted" -body {
        dict get [accepted inv_starved [with -$flag 1]] $flag
    } -result 1
    foreach value {0 -1} {
        test inv_starved-2.2.$flag.$value "-$flag $value is refused" -body {
            refused inv_starved [with -$flag $value]
        } -result "potarc: inv_starved: argument -$flag: $value must be 1 or more"
    }
    test inv_starved-2.3.$flag "-$flag 1.5 is refused" -body {
        refused inv_starved [with -$flag 1.5]
    } -result "potarc: inv_starved: argument -$flag: '1.5' is not a whole number"
}
test inv_starved-2.4 {a negative -cap is refused} -body {
    refused inv_starved [with -cap -1.0]
} -match glob -result {potarc: inv_starved: argument -cap: *}
test inv_starved-2.5 {-cap off the grid is refused, on it accepted} -body {
    list [refused inv_starved [with -cap 6.002]] [dict get [accepted inv_starved [with -cap 6.005]] cap]
} -result {{potarc: inv_starved: argument -cap: 6.002 um is off the 5 nm grid} 6.005}

# 3. missing, non-numeric and unknown arguments

foreach flag {-name -w -l} {
    test inv_starved-3.1$flag "a missing $flag is refused" -body {
        refused inv_starved [without $flag]
    } -result "potarc: inv_starved: argument $flag is missing"
}
foreach flag {-w -l -wp -ls} {
    foreach value {abc 1.0.0 {}} {
        test inv_starved-3.2$flag.[list $value] "$flag '$value' is refused" -body {
            refused inv_starved [with $flag $value]
        } -result "potarc: inv_starved: argument $flag: '$value' is not a number"
    }
}
test inv_starved-3.3 {an odd argument count is refused} -body {
    refused inv_starved [linsert $legal end -ls]
} -match glob -result {potarc: inv_starved: arguments must come in -name value pairs*}
test inv_starved-3.4 {an unknown flag (-stack is a mirror flag) is refused} -body {
    refused inv_starved [with -stack 2]
} -result {potarc: inv_starved: unknown argument '-stack'}

# 4. upper bounds

foreach flag {-w -wp} {
    test inv_starved-4.1$flag "$flag 10.0 is accepted" -body {
        dict get [accepted inv_starved [with $flag 10.0]] [string range $flag 1 end]
    } -result 10.0
    test inv_starved-4.2$flag "$flag 10.005 is refused" -body {
        refused inv_starved [with $flag 10.005]
    } -result "potarc: inv_starved: argument $flag: 10.005 um is above the 10.0 um a finger may have; use more fingers instead"
}
test inv_starved-4.3 {-cap 100.0 is accepted} -body {
    dict get [accepted inv_starved [with -cap 100.0]] cap
} -result 100.0
test inv_starved-4.4 {-cap 100.005 is refused} -body {
    refused inv_starved [with -cap 100.005]
} -result {potarc: inv_starved: argument -cap: 100.005 um is above the 100.0 um of room a stage may have}
test inv_starved-4.5 {64 fingers in 16 rows, 4096 devices, are accepted} -body {
    dict get [accepted inv_starved [with -w 0.5 -l 0.5 -fingers 64 -rows 16]] fingers
} -result 64
test inv_starved-4.7 {377 fingers, 998.05 um wide, are accepted} -body {
    dict get [accepted inv_starved [with -fingers 377]] fingers
} -result 377
test inv_starved-4.8 {378 fingers, 1000.68 um wide, are refused} -body {
    refused inv_starved [with -fingers 378]
} -result {potarc: inv_starved: arguments -w, -wp, -l, -ls, -fingers, -rows, -cap give a cell 1000.68 um wide, more than the 1000 um a cell may span}
test inv_starved-4.9 {183 rows, 1003.78 um tall, are refused} -body {
    refused inv_starved [with -rows 183]
} -result {potarc: inv_starved: arguments -w, -wp, -l, -ls, -fingers, -rows, -cap give a cell 1003.78 um tall, more than the 1000 um a cell may span}
test inv_starved-4.10 {182 rows are accepted} -body {
    dict get [accepted inv_starved [with -rows 182]] rows
} -result 182
foreach {n args} {1 {-fingers 1025} 2 {-fingers 5 -rows 205}} {
    test inv_starved-4.6.$n "4100 devices ($args) are refused" -body {
        refused inv_starved [with {*}$args]
    } -result {potarc: inv_starved: arguments -fingers, -rows give 4100 devices, more than the 4096 a cell may hold}
}

cleanupTests
