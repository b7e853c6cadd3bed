# Second opinion on the matching study: the one-deck figure of the build's
# sizing against the same test pair drawn in 40 separate runs, each with a
# seed of its own
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set study [dict get [::hakdropsizer::views::sizing $spec] matching]
set comparator [dict get $spec comparator]
set jobs {}
for {set seed 101} {$seed <= 140} {incr seed} {
    set one [dict replace $spec comparator [dict replace $comparator matching_pairs 1 matching_seed $seed]]
    lappend jobs [list matching-separate-$seed [::hakdropsizer::comparator::matching_deck $kit $one] pair1]
}
set offsets [lmap outcome [::hakdropsizer::ngspice::pool $jobs] {dict get $outcome figures pair1}]
lassign [::hakdropsizer::stats::mean_sigma $offsets] mean sigma
puts [format "matching: one deck %.3f mV, 40 separate runs %.3f mV (a sigma of 40 samples carries about 11%% error)" \
    [expr {[dict get $study sigma_v] * 1e3}] [expr {$sigma * 1e3}]]

# A sigma of 40 samples has a relative error of about 1/sqrt(2 x 40) = 11%,
# so two independent ones differ by about 16% rms. The 40% bound lies at 2.5
# of those, and a factor of 2 at more than 6.
test matching-one-deck "the one-deck pair sigma agrees with separate seeded runs within 40%, which a factor of 2 exceeds" -body {
    expr {[::testing::off [dict get $study sigma_v] $sigma] < 0.4}
} -result 1

test matching-separate-draws "the separate runs draw different mismatch" -body {
    llength [lsort -unique $offsets]
} -result 40

test matching-coefficient "the coefficient is the pair sigma times the root of the test pair's area" -body {
    format %.6f [expr {[dict get $study avt_vum] / ([dict get $study sigma_v] * sqrt(2.0 * 0.5))}]
} -result 1.000000
