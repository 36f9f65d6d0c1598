# two listed misses, the first passes and the second fails
package require tcltest 2.5
namespace import -force ::tcltest::*

test fixture-1.1 {one and one make two} -body {expr {1 + 1}} -result 2
test fixture-1.2 {one and one make three} -body {expr {1 + 1}} -result 3

cleanupTests
