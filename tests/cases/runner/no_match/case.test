# a passing test, and a list naming a test that does not exist
package require tcltest 2.5
namespace import -force ::tcltest::*

test fixture-1.1 {one and one make two} -body {expr {1 + 1}} -result 2

cleanupTests
