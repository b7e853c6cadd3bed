# The centroid check of the input quad
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

# A flat extraction with devices at slots of a 700-unit pitch: {gate slot}
proc quad_ext {placed {row 0}} {
    set lines {"timestamp 0" "version 8.3" "tech sky130A" "style ngspice()" "scale 1000 1 5"}
    foreach {gate slot} $placed {
        set x [expr {$slot * 700}]
        lappend lines "device msubckt sky130_fd_pr__nfet_01v8 $x $row [expr {$x + 1}] [expr {$row + 1}] l=100 w=1782 \"VSUBS\" \"$gate\" 200 0 \"tail\" 1782 0 \"drain$slot\" 1782 0"
    }
    lappend lines "device msubckt sky130_fd_pr__nfet_01v8 9000 5000 9001 5001 l=30 w=168 \"VSUBS\" \"clk\" 60 0 \"vss\" 168 0 \"tail\" 168 0"
    join $lines \n
}
proc verdict {text first second} {
    set result [::hakdropsizer::centroid::check [::hakdropsizer::centroid::devices $text] $first $second]
    list [dict get $result passed] [dict get $result why]
}
set clean {vss 0 inp 1 inn 2 inn 3 inp 4 vss 5}

test centroid-clean "the drawn quad passes with the devices given in both orders" -body {
    list [lindex [verdict [quad_ext $clean] inp inn] 0] [lindex [verdict [quad_ext $clean] inn inp] 0]
} -result {1 1}

test centroid-pair-moved "one unit of each device moved together off the quad fails, in both orders" -body {
    set moved {vss 0 inp 1 inn 2 inn 13 inp 14 vss 5}
    list [verdict [quad_ext $moved] inp inn] [verdict [quad_ext $moved] inn inp]
} -match glob -result {{0 {the input units are not adjacent at one pitch*}} {0 {the input units are not adjacent at one pitch*}}}

test centroid-pair-moved-centroids "the moved pair keeps equal centroids, so only the quad catches it" -body {
    set moved {vss 0 inp 1 inn 2 inn 13 inp 14 vss 5}
    expr {(1 + 14) / 2.0 == (2 + 13) / 2.0}
} -result 1

test centroid-one-pitch "a unit moved by one pitch fails, in both orders" -body {
    set moved {vss 0 inp 1 inn 2 inn 3 inp 5 vss 6}
    list [lindex [verdict [quad_ext $moved] inp inn] 0] [lindex [verdict [quad_ext $moved] inn inp] 0]
} -result {0 0}

test centroid-swapped "a swapped pair (A B A B) fails, in both orders" -body {
    set swapped {vss 0 inp 1 inn 2 inp 3 inn 4 vss 5}
    list [verdict [quad_ext $swapped] inp inn] [verdict [quad_ext $swapped] inn inp]
} -result {{0 {the input units run ABAB, not ABBA as drawn}} {0 {the input units run BABA, not ABBA as drawn}}}

test centroid-mirrored "the mirrored quad B A A B passes" -body {
    lindex [verdict [quad_ext {vss 0 inn 1 inp 2 inp 3 inn 4 vss 5}] inp inn] 0
} -result 1

test centroid-dummy-missing "a quad without a dummy at its right end fails" -body {
    verdict [quad_ext {vss 0 inp 1 inn 2 inn 3 inp 4}] inp inn
} -match glob -result {0 {no dummy on vss one pitch beyond the quad at x 3500}}

test centroid-dummy-far "a dummy two pitches beyond the end fails" -body {
    lindex [verdict [quad_ext {vss 0 inp 1 inn 2 inn 3 inp 4 vss 6}] inp inn] 0
} -result 0

test centroid-row "a unit out of the row fails" -body {
    set text [quad_ext $clean]
    set text [string map {"sky130_fd_pr__nfet_01v8 2800 0 2801 1" "sky130_fd_pr__nfet_01v8 2800 40 2801 41"} $text]
    lindex [verdict $text inp inn] 0
} -result 0

test centroid-count "three units on one input fail" -body {
    verdict [quad_ext {vss 0 inp 1 inn 2 inn 3 inp 4 vss 5 inp 9}] inp inn
} -match glob -result {0 {expected two units on each of inp and inn, found 3 and 2}}

test centroid-missing-file "a missing extraction fails" -body {
    ::testing::message {::hakdropsizer::centroid::check_file [file join $::env(HAKDROPSIZER_RUNS) absent.ext]}
} -match glob -result "extraction */absent.ext can't be read"

test centroid-garbled "a garbled device line fails" -body {
    set path [::testing::write [file join [::testing::scratch centroid] garbled.ext] \
        "scale 1000 1 5\ndevice msubckt sky130_fd_pr__nfet_01v8 700 0 701 1 l=100 w=\"1782 \"VSUBS\"\n"]
    ::testing::message {::hakdropsizer::centroid::check_file $path}
} -match regexp -result {^(garbled device line|device line without its size or terminals):}

test centroid-no-position "a device line without a position fails" -body {
    ::testing::message {::hakdropsizer::centroid::devices "scale 1000 1 5\ndevice msubckt nfet here there 1 1 l=1 w=1 \"VSUBS\" \"inp\" 1 0 \"a\" 1 0"}
} -match glob -result "device line without a position:*"

test centroid-not-magic "a file without a scale line is no extraction" -body {
    ::testing::message {::hakdropsizer::centroid::devices "device msubckt m 1 1 2 2 l=1 w=1 \"VSUBS\" \"inp\" 1 0 \"a\" 1 0 \"b\" 1 0"}
} -result "no scale line: this is not a Magic extraction"

test centroid-report "a failing check is an error naming the file" -body {
    ::testing::message {::hakdropsizer::centroid::report {passed 0 why "no quad" file x.ext}}
} -result "centroid check FAILED on x.ext: no quad"
