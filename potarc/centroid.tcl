# Common-centroid unit orders: placement and check

namespace eval potarc::centroid {}

# Spread count units of one device over a row of length slots, evenly
proc potarc::centroid::spread {count length} {
    set slots {}
    for {set i 0} {$i < $count} {incr i} {
        lappend slots [expr {int(floor(($i + 0.5) * $length / double($count)))}]
    }
    return $slots
}

# Fill one row from a dict device -> count, the rarest device first so
# that it lands nearest the evenly spread positions
proc potarc::centroid::fill {counts} {
    set length 0
    dict for {device count} $counts {incr length $count}
    set row [lrepeat $length ""]
    set order [lsort -stride 2 -index 1 -integer $counts]
    foreach {device count} $order {
        foreach slot [spread $count $length] {
            set free {}
            for {set i 0} {$i < $length} {incr i} {
                if {[lindex $row $i] eq ""} {lappend free [list [expr {abs($i - $slot)}] $i]}
            }
            set pick [lindex [lsort -real -index 0 $free] 0 1]
            lset row $pick $device
        }
    }
    return $row
}

# A palindrome from a dict device -> count; at most one odd count
proc potarc::centroid::palindrome {counts} {
    set half {}
    set middle {}
    dict for {device count} $counts {
        if {$count == 0} continue
        if {$count % 2} {
            if {$middle ne ""} {return ""}
            set middle $device
        }
        if {$count / 2} {dict set half $device [expr {$count / 2}]}
    }
    set left [expr {[dict size $half] ? [fill $half] : {}}]
    set row [lreverse $left]
    if {$middle ne ""} {lappend row $middle}
    return [concat $row $left]
}

# Order units of devices (dict device -> units) in rows so that every
# device has its centroid at the array centre. Row r and row R-1-r are
# point images of each other, so each pair is centred whatever it holds;
# a middle row must be its own mirror image. Returns a list of rows, or
# "" when no order of that kind exists.
proc potarc::centroid::order {units rows} {
    set total 0
    dict for {device count} $units {incr total $count}
    if {$rows < 1 || $total % $rows} {return ""}
    set length [expr {$total / $rows}]
    set pairs [expr {$rows / 2}]

    if {$rows % 2 == 0} {
        set middle {}
    } else {
        set middle [middle_counts $units $length]
        if {$middle eq "none"} {return ""}
    }

    # each pair takes half of what the middle row leaves, in both its rows
    set half {}
    dict for {device count} $units {
        set rest [expr {$count - ([dict exists $middle $device] ? [dict get $middle $device] : 0)}]
        if {$rest % 2} {return ""}
        if {$rest} {dict set half $device [expr {$rest / 2}]}
    }

    set result [lrepeat $rows {}]
    if {$rows % 2} {
        lset result $pairs [palindrome $middle]
    }
    if {$pairs} {
        set sequence [fill $half]
        for {set r 0} {$r < $pairs} {incr r} {
            set row [lrange $sequence [expr {$r * $length}] [expr {($r + 1) * $length - 1}]]
            lset result $r $row
            lset result [expr {$rows - 1 - $r}] [lreverse $row]
        }
    }
    return $result
}

# Units of each device in the middle row of an odd row count: each
# leaves an even number for the pairs, they fill one row, and at most
# one is odd so that the row can be a palindrome
proc potarc::centroid::middle_counts {units length {chosen {}}} {
    # give up on a choice that overfills the row or leaves too few units
    # to fill it, or the search grinds through every share of many devices
    set sum 0
    set rest 0
    dict for {device count} $units {
        if {[dict exists $chosen $device]} {
            incr sum [dict get $chosen $device]
        } else {
            incr rest [expr {min($count, $length)}]
        }
    }
    if {$sum > $length || $sum + $rest < $length} {return none}

    set next ""
    foreach device [dict keys $units] {
        if {![dict exists $chosen $device]} {set next $device; break}
    }
    if {$next eq ""} {
        set sum 0
        set odd 0
        dict for {device m} $chosen {
            incr sum $m
            if {$m % 2} {incr odd}
        }
        if {$sum == $length && $odd <= 1} {return $chosen}
        return none
    }
    # the share nearest the device's own proportion first, so that the
    # middle row holds the devices as the others do
    set count [dict get $units $next]
    set total 0
    dict for {device c} $units {incr total $c}
    set target [expr {double($count) * $length / $total}]
    set shares {}
    for {set m [expr {$count % 2}]} {$m <= min($count, $length)} {incr m 2} {
        lappend shares [list $m [expr {abs($m - $target)}]]
    }
    foreach share [lsort -real -index 1 $shares] {
        set m [lindex $share 0]
        set try [middle_counts $units $length [dict merge $chosen [dict create $next $m]]]
        if {$try ne "none"} {return $try}
    }
    return none
}

# The share m, from the list tries, of a mirror or pair whose devices A
# and B have a*m and b*m units: the smallest whose order has both devices
# in every row, else the smallest that places at all. Each share's device
# count (perUnit * m) is held to the bound before its order is searched,
# and a share past the bound ends the search once one has placed.
# Returns {m order}, with order "" and the last share tried when none places.
proc potarc::centroid::share {proc tries ratio rows perUnit names} {
    lassign $ratio a b
    set first ""
    foreach m $tries {
        if {$first ne "" && $perUnit * $m > $potarc::rule::devices_max} break
        potarc::args::device_count $proc [expr {$perUnit * $m}] $names
        set order [order [dict create A [expr {$a * $m}] B [expr {$b * $m}]] $rows]
        if {$order eq ""} continue
        if {[mixed $order]} {return [list $m $order]}
        if {$first eq ""} {set first [list $m $order]}
    }
    if {$first ne ""} {return $first}
    return [list $m ""]
}

# 1 when every row of an order holds every device of the order
proc potarc::centroid::mixed {order} {
    set devices [lsort -unique [concat {*}$order]]
    foreach row $order {
        if {[llength [lsort -unique $row]] != [llength $devices]} {return 0}
    }
    return 1
}

# Check an order: rows of equal length, only the named devices, each
# device's centroid at the array centre. Returns "" when the order is
# common centroid, else the reason.
proc potarc::centroid::check {order devices} {
    if {[llength $order] == 0} {return "empty order"}
    set length [llength [lindex $order 0]]
    if {$length == 0} {return "empty row"}
    set sums {}
    foreach device $devices {dict set sums $device {0 0 0}}
    set y 0
    foreach row $order {
        if {[llength $row] != $length} {return "row [expr {$y + 1}] has [llength $row] units, not $length"}
        set x 0
        foreach unit $row {
            if {![dict exists $sums $unit]} {return "unknown unit '$unit' in row [expr {$y + 1}]"}
            lassign [dict get $sums $unit] n sx sy
            dict set sums $unit [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]]
            incr x
        }
        incr y
    }
    set cx [expr {($length - 1) / 2.0}]
    set cy [expr {([llength $order] - 1) / 2.0}]
    dict for {device sum} $sums {
        lassign $sum n sx sy
        if {$n == 0} {return "device $device has no unit"}
        set dx [expr {$sx / double($n) - $cx}]
        set dy [expr {$sy / double($n) - $cy}]
        if {abs($dx) > 1e-9 || abs($dy) > 1e-9} {
            return [format "device %s centroid is off the centre by (%.3g, %.3g) units" $device $dx $dy]
        }
    }
    return ""
}
