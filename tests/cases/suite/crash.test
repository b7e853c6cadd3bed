# A test file for the suite runner's own tests: it passes one test, then
# stops with an error before its counts are printed
namespace import ::tcltest::*
test suite-case-before-crash "passes" -body {expr {1 + 1}} -result 2
error "this file stops here"
