# The common-centroid order: potarc::centroid::check ORDER DEVICES
# returns "" when every device's centroid is at the array centre, else a
# reason; potarc::centroid::order UNITS ROWS builds an order, or "".

source [file join [file dirname [info script]] helpers.tcl]

proc check {order} {potarc::centroid::check $order {A B}}

# 1. the check

foreach {n order} {
    1 {{B B A B B}}
    2 {{B A} {A B}}
    3 {{B B A B B} {B B A B B}}
    4 {{A B B A}}
} {
    test centroid-1.1.$n "$order is common centroid" -body {
        check $order
    } -result {}
}
test centroid-1.2 {A A B B is not} -body {
    check {{A A B B}}
} -match glob -result {device A centroid is off the centre*}
test centroid-1.3 {a correct two-row order passes with its rows in either order} -body {
    list [check {{A B B} {B B A}}] [check {{B B A} {A B B}}]
} -result {{} {}}
# A is centred in x but sits in one row
test centroid-1.4 {a wrong two-row order fails with its rows in either order} -body {
    list [check {{A B A} {B B B}}] [check {{B B B} {A B A}}]
} -match glob -result {{device A centroid is off the centre by (0, -0.5)*} {device A centroid is off the centre by (0, 0.5)*}}
test centroid-1.5 {rows of unequal length fail} -body {
    check {{A B} {A}}
} -result {row 2 has 1 units, not 2}
test centroid-1.6 {an unknown unit fails} -body {
    check {{B A C A B}}
} -result {unknown unit 'C' in row 1}
test centroid-1.7 {an empty order fails} -body {
    check {}
} -result {empty order}
test centroid-1.8 {an empty row fails} -body {
    check {{}}
} -result {empty row}
test centroid-1.9 {a device with no unit fails} -body {
    check {{A A}}
} -result {device B has no unit}

# 2. the orders that potarc::centroid::order builds

# every order built for a:b with a, b in 1..5, m units a share (as
# mirror_cc asks) and 1..4 rows is common centroid, has the rows asked
# for and holds every unit
test centroid-2.1 {every order built passes the check} -body {
    set bad {}
    set built 0
    foreach m {1 2 3 4} {
        for {set a 1} {$a <= 5} {incr a} {
            for {set b 1} {$b <= 5} {incr b} {
                for {set rows 1} {$rows <= 4} {incr rows} {
                    set units [dict create A [expr {$a * $m}] B [expr {$b * $m}]]
                    set order [potarc::centroid::order $units $rows]
                    if {$order eq ""} continue
                    incr built
                    set all [concat {*}$order]
                    set got [dict create A [llength [lsearch -all $all A]] B [llength [lsearch -all $all B]]]
                    if {[check $order] ne "" || [llength $order] != $rows || $got ne $units} {
                        lappend bad "$units in $rows rows: $order: [check $order]"
                    }
                }
            }
        }
    }
    list [expr {$built > 100}] $bad
} -result {1 {}}
foreach {n units rows} {1 {A 1 B 1} 1   2 {A 1 B 4} 2   3 {A 1 B 2} 2   4 {A 3 B 3} 3} {
    test centroid-2.2.$n "$units in $rows rows has no order" -body {
        potarc::centroid::order $units $rows
    } -result {}
}
test centroid-2.3 {an order built for 1:4 in 2 rows at 2 units a share} -body {
    set order [potarc::centroid::order {A 2 B 8} 2]
    list [llength $order] [check $order]
} -result {2 {}}
# A at (0,0), (1,1), (0,2), (1,3) has its centroid at the centre
test centroid-2.4 {A 2 B 2 in 4 rows has an order} -body {
    set order [potarc::centroid::order {A 2 B 2} 4]
    list [llength $order] [check $order]
} -result {4 {}}

cleanupTests
