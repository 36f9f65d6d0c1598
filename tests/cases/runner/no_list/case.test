# a passing test and no misses.txt
package require tcltest 2.5
namespace import -force ::tcltest::*

test fixture-1.1 {one and one make two} -body {expr {1 + 1}} -result 2

cleanupTests
