# ----------------------------------------------------------------------
# sums.test   a suite that passes, for tests/runner.test
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test two {one and one} -body { expr {1 + 1} } -result 2
test four {two and two} -body { expr {2 + 2} } -result 4

cleanupTests
