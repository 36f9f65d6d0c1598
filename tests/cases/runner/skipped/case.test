# a passing test and a listed miss whose constraint is off
package require tcltest 2.5
namespace import -force ::tcltest::*

testConstraint offline 0

test fixture-1.1 {one and one make two} -body {expr {1 + 1}} -result 2
test fixture-1.2 {one and one make three} -constraints offline -body {expr {1 + 1}} -result 3

cleanupTests
