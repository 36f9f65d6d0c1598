# a passing test and a listed miss, both run inside a proc, and a listed miss named after an empty value
package require tcltest 2.5
namespace import -force ::tcltest::*

proc sums {} {
    set sum 2
    test fixture-1.1 {the local sum is two} -body {set sum} -result 2
    test fixture-1.2 {the local sum is three} -body {set sum} -result 3
}
sums

foreach value {{}} {
    test fixture-1.3.[list $value] {an empty value has length one} -body {
        string length $value
    } -result 1
}

cleanupTests
