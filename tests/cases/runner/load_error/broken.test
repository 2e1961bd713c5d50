# ----------------------------------------------------------------------
# broken.test   a suite that fails to load, for tests/runner.test
# ----------------------------------------------------------------------

package require tcltest
namespace import tcltest::*

test two {one and one} -body {
    expr {1 + 1}
