# Statistics of the benches
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

test stats-probit-values "the probit gives the table values of the normal distribution" -body {
    lmap p {0.5 0.8413447461 0.975 0.02275013195 0.001} {format %.6f [::hakdropsizer::stats::probit $p]}
} -result {0.000000 1.000000 1.959964 -2.000000 -3.090232}

test stats-probit-range "the probit refuses 0, 1 and text" -body {
    lmap p {0 1 -0.1 half} {::testing::message {::hakdropsizer::stats::probit $p}}
} -match glob -result {{probit needs*} {probit needs*} {probit needs*} {probit needs*}}

test stats-two-point "sigma from two shares at one sigma either side of the trip point" -body {
    format %.6f [::hakdropsizer::stats::two_point_sigma -0.0002 0.1586552539 0.0002 0.8413447461]
} -result 0.000200

test stats-two-point-offset "an offset of the two differences leaves sigma alone" -body {
    format %.6f [::hakdropsizer::stats::two_point_sigma 0.0008 0.1586552539 0.0012 0.8413447461]
} -result 0.000200

test stats-two-point-low-edge "a share just inside 0.05 passes and just outside fails" -body {
    list [expr {[::hakdropsizer::stats::two_point_sigma 0 0.0501 1 0.5] > 0}] \
        [::testing::message {::hakdropsizer::stats::two_point_sigma 0 0.0499 1 0.5}]
} -result {1 {decision share '0.0499' lies outside 0.05 to 0.95}}

test stats-two-point-high-edge "a share just inside 0.95 passes and just outside fails" -body {
    list [expr {[::hakdropsizer::stats::two_point_sigma 0 0.5 1 0.9499] > 0}] \
        [::testing::message {::hakdropsizer::stats::two_point_sigma 0 0.5 1 0.9501}]
} -result {1 {decision share '0.9501' lies outside 0.05 to 0.95}}

test stats-two-point-order "differences given in the wrong order fail" -body {
    ::testing::message {::hakdropsizer::stats::two_point_sigma 0.0002 0.84 -0.0002 0.16}
} -match glob -result "the second input difference*"

test stats-two-point-sense "shares that fall as the input rises fail" -body {
    ::testing::message {::hakdropsizer::stats::two_point_sigma -0.0002 0.84 0.0002 0.16}
} -match glob -result "*decides the wrong way"

test stats-two-point-garbled "a share that is no number fails" -body {
    ::testing::message {::hakdropsizer::stats::two_point_sigma -0.0002 none 0.0002 0.84}
} -match glob -result "decision share 'none'*"

test stats-mean-sigma "mean and sample sigma" -body {
    lmap value [::hakdropsizer::stats::mean_sigma {1 2 3 4}] {format %.6f $value}
} -result {2.500000 1.290994}

test stats-mean-sigma-short "a sigma of one value fails, as does text" -body {
    list [::testing::message {::hakdropsizer::stats::mean_sigma {1}}] [::testing::message {::hakdropsizer::stats::mean_sigma {1 x}}]
} -result {{a sigma needs two or more values, not 1} {'x' is not a number}}
