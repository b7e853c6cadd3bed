# A test file for the suite runner's own tests: it prints a garbled line of
# counts in the runner's own form
namespace import ::tcltest::*
test suite-case-garbled "passes" -body {expr {1 + 1}} -result 2
puts "suite: counts 1 x 0"
