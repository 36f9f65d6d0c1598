# a passing test and a listed miss that passes
package require tcltest 2.5
namespace import -force ::tcltest::*

test fixture-1.1 {one and one make two} -body {expr {1 + 1}} -result 2
test fixture-1.2 {two and two make four} -body {expr {2 + 2}} -result 4

cleanupTests
