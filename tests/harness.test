# ------------------------------------------------------------------------
# harness.test    the test harness counts a pass
# ------------------------------------------------------------------------
package require tcltest 2.5
tcltest::test harness-1 {the harness counts a passing test} -body {expr {1 + 1}} -result 2
