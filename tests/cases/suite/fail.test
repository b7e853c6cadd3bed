# A test file for the suite runner's own tests: one test that fails and one
# that passes
namespace import ::tcltest::*
test suite-case-fail "fails" -body {expr {1 + 1}} -result 3
test suite-case-pass-too "passes" -body {expr {1 + 1}} -result 2
