# ----------------------------------------------------------------------
# sums.test   a suite with one failure not listed, for tests/runner.test
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test two {one and one} -body { expr {1 + 1} } -result 2
test five {two and two, held to five} -body { expr {2 + 2} } -result 5

cleanupTests
