# A test file for the suite runner's own tests: one test that passes
namespace import ::tcltest::*
test suite-case-pass "passes" -body {expr {1 + 1}} -result 2
