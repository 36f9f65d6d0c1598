# a failing test, listed on two lines
package require tcltest 2.5
namespace import -force ::tcltest::*

test fixture-1.1 {one and one make two} -body {expr {1 + 1}} -result 2
test fixture-1.2 {one and one make three} -body {expr {1 + 1}} -result 3

cleanupTests
