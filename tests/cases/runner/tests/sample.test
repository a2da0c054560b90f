# ==============================================================================
# sample.test : one passing and one failing case for the runner's tests
# ==============================================================================

package require tcltest
namespace import -force tcltest::*

test sample_pass {passes} {expr {1 + 1}} 2
test sample_miss {fails on purpose} {expr {1 + 1}} 3

cleanupTests
