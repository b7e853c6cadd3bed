# Unit switch sizing: the grid, the I-V tables, the weakest point, the
# margin, the choice, the sizing test and a hand check of the unit current
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set cases [file join $::testing::root tests cases switch_iv]
set build [file join $::testing::root build [dict get $spec name]]
set needed [expr {1.25 * 1e-3 / 64}]

# A table of three points about 1.47 V with a current at 1.47 V and a slope in A/V
proc table {current {slope -1e-3}} {
    dict create v {1.46 1.47 1.48} i [list [expr {$current - 0.01 * $slope}] $current [expr {$current + 0.01 * $slope}]]
}

# A characterisation of sizes {w l}, each with its tables {point current}
proc characterisation {args} {
    set sizes {}
    set tables {}
    set points {}
    set k 0
    foreach {size currents} $args {
        lappend sizes $size
        foreach {point current} $currents {
            if {$point ni $points} {
                lappend points $point
            }
            dict set tables $point $k [table $current]
        }
        incr k
    }
    dict create sizes $sizes points $points tables $tables
}

proc names {candidates} {
    lmap candidate $candidates {list [dict get $candidate w] [dict get $candidate l]}
}

test switches-grid "the grid starts at twice the kit's minimum width at every length" -body {
    set sizes [::hakdropsizer::switches::grid $kit $spec]
    list [lindex $sizes 0] [llength [lsort -unique [lmap size $sizes {lindex $size 1}]]] \
        [tcl::mathfunc::min {*}[lmap size $sizes {lindex $size 0}]]
} -result {{0.840 0.150} 8 0.840}

test switches-grid-short "a length below the kit's minimum fails" -body {
    set short [dict replace $spec switch [dict replace [dict get $spec switch] lengths {0.1 0.5}]]
    ::testing::message {::hakdropsizer::switches::grid $kit $short}
} -match glob -result "*switch length 0.1 um lies below the kit's minimum (0.15 um)"

test switches-grid-narrow "a largest width below twice the kit's minimum fails" -body {
    set narrow [dict replace $spec switch [dict replace [dict get $spec switch] width_max 0.5]]
    ::testing::message {::hakdropsizer::switches::grid $kit $narrow}
} -match glob -result "*switch.width_max lies below twice the kit's minimum width*"

test switches-deck "each size of the grid is its own instance on its own wiring resistor, with no m=" -body {
    set deck [::hakdropsizer::switches::sweep_deck $kit $spec {{0.840 0.500} {0.860 0.500}} ss]
    list [regexp -all -line {^x\d+ d\d+ g vin vin sky130_fd_pr__pfet_01v8 w=0.8[46]0 l=0.500 nf=1$} $deck] \
        [regexp -all -line {^r\d+ d\d+ m\d+ 100$} $deck] [regexp -all -nocase { m=} $deck] \
        [regexp -all -line {^option temp = } $deck] [regexp -line {^\.include .*/parameters_fet_ss\.spice$} $deck]
} -result {2 2 0 3 1}

test switches-table "a table that wrdata wrote gives each meter's column" -body {
    set table [::hakdropsizer::switches::read_table [file join $cases good.txt] 2 4]
    list [dict get $table v] [lindex [dict get $table currents] 1]
} -result {{0.00000000e+00 5.00000000e-01 1.00000000e+00 1.50000000e+00} {1.4e-04 1.3e-04 1.1e-04 5.2e-05}}

foreach {name file error} {
    missing absent.txt "*absent.txt is missing"
    garbled garbled.txt "*line 4 holds '3.5e-O5', which is not a number"
    nan nan.txt "*line 2 holds 'nan', which is not a number"
    short short_row.txt "*line 4 holds 2 values, not 3"
    header swapped_header.txt "*does not name the meters i(vm1) to i(vm2) in order"
    falling falling.txt "*the sweep does not rise at line 4"
} {
    test switches-table-$name "a $name I-V table fails" -body {
        ::testing::message {::hakdropsizer::switches::read_table [file join $cases $file] 2 4}
    } -match glob -result $error
}

test switches-table-rows "a table with fewer rows than the run swept fails" -body {
    ::testing::message {::hakdropsizer::switches::read_table [file join $cases good.txt] 2 5}
} -match glob -result "*holds 4 rows, but the run swept 5 points"

test switches-table-columns "a table with more meters than the grid fails" -body {
    ::testing::message {::hakdropsizer::switches::read_table [file join $cases good.txt] 3 4}
} -match glob -result "*has a header of 3 names, not 4"

test switches-current-at "the current is linear between points; outside the sweep fails" -body {
    set table [dict create v {1.0 2.0} i {10e-6 20e-6}]
    list [format %.3g [::hakdropsizer::switches::current_at $table 1.25]] \
        [::testing::message {::hakdropsizer::switches::current_at $table 2.1}]
} -result {1.25e-05 {VOUT 2.1 V lies outside the I-V table (1.0 to 2.0 V)}}

test switches-weakest "the weakest point is the least current, in either order" -body {
    set a [dict create {ss 125} [table 19e-6] {ff -40} [table 25e-6]]
    set b [dict create {ff -40} [table 25e-6] {ss 125} [table 19e-6]]
    list [::hakdropsizer::switches::weakest $a 1.47] [::hakdropsizer::switches::weakest $b 1.47]
} -result {{{ss 125} 1.9e-5} {{ss 125} 1.9e-5}}

test switches-margin-edge "a size just under the margin is left out and one just over it is kept" -body {
    set found [characterisation \
        {0.840 0.500} [list {ss 125} [expr {$needed * (1 - 1e-6)}] {ff -40} 30e-6] \
        {0.860 0.500} [list {ff -40} 30e-6 {ss 125} [expr {$needed * (1 + 1e-6)}]]]
    names [::hakdropsizer::switches::qualifying $found $spec]
} -result {{0.860 0.500}}

test switches-vout-edge "the margin is taken at the VOUT limit: just above it the same size fails" -body {
    set found [characterisation {0.840 0.500} [list {ss 125} [expr {$needed * (1 + 1e-4)}]]]
    set higher [dict replace $spec switch [dict replace [dict get $spec switch] vout_min 1.4701]]
    list [llength [::hakdropsizer::switches::qualifying $found $spec]] [llength [::hakdropsizer::switches::qualifying $found $higher]]
} -result {1 0}

test switches-weakest-per-size "each size is judged at its own weakest point, which differs between sizes" -body {
    set found [characterisation \
        {0.840 0.150} [list {ss -40} 21e-6 {ss 125} 22e-6] \
        {0.840 0.500} [list {ss -40} 22e-6 {ss 125} 21e-6]]
    lmap candidate [::hakdropsizer::switches::qualifying $found $spec] {dict get $candidate weakest}
} -result {{ss -40} {ss 125}}

test switches-widths-per-length "only the first widths of each length that carry the margin are kept" -body {
    set args {}
    foreach w {0.840 0.860 0.880 0.900 0.920} current {18e-6 20e-6 21e-6 22e-6 23e-6} {
        lappend args [list $w 0.500] [list {ss 125} $current]
    }
    names [::hakdropsizer::switches::qualifying [characterisation {*}$args] $spec]
} -result {{0.860 0.500} {0.880 0.500} {0.900 0.500}}

test switches-largest-ripple "a candidate's ripple is its largest over the corners and maps, in either order" -body {
    set a [dict create corner ff_cold ripple_mv 25.3]
    set b [dict create corner tt ripple_mv 9.4]
    list [dict get [::hakdropsizer::switches::largest_ripple [list $a $b]] corner] \
        [dict get [::hakdropsizer::switches::largest_ripple [list $b $a]] corner] \
        [::testing::message {::hakdropsizer::switches::largest_ripple {}}]
} -result {ff_cold ff_cold {no predicted ripple to take the largest of}}

test switches-choose "the lowest worst ripple wins, in either order" -body {
    set a [dict create w 0.84 l 0.5 ripple_mv 30.0]
    set b [dict create w 1.30 l 0.8 ripple_mv 25.0]
    list [dict get [::hakdropsizer::switches::choose [list $a $b]] w] [dict get [::hakdropsizer::switches::choose [list $b $a]] w]
} -result {1.30 1.30}

test switches-choose-tie "a tie goes to the smaller gate area, in either order" -body {
    set a [dict create w 1.30 l 0.8 ripple_mv 25.0]
    set b [dict create w 0.84 l 0.5 ripple_mv 25.0]
    list [dict get [::hakdropsizer::switches::choose [list $a $b]] w] [dict get [::hakdropsizer::switches::choose [list $b $a]] w]
} -result {0.84 0.84}

test switches-choose-none "no size that carries the margin fails" -body {
    ::testing::message {::hakdropsizer::switches::choose {}}
} -result "no unit size of the grid carries the margin at its weakest point"

# The sizing test's verdict on given array currents
set unit [dict create w 1.300 l 0.800 wire_ohm 100 units 64 margin 1.25 vout_min 1.47 weakest {ss 125} weakest_ua [expr {1.3e-3 / 64 * 1e6}]]

test switches-judge-edge "an array just under the margin fails and one just over it passes" -body {
    set under [::hakdropsizer::switches::judge_array $spec [dict replace $unit weakest {ff -40} weakest_ua [expr {1.5e-3 / 64 * 1e6}]] \
        [list {ss 125} [expr {1.25e-3 * (1 - 1e-6)}] {ff -40} 1.5e-3]]
    set over [::hakdropsizer::switches::judge_array $spec [dict replace $unit weakest_ua [expr {1.25e-3 * (1 + 1e-6) / 64 * 1e6}]] \
        [list {ss 125} [expr {1.25e-3 * (1 + 1e-6)}] {ff -40} 1.5e-3]]
    list [dict get $under passed] [dict get $over passed]
} -result {0 1}

test switches-judge-least "the least array current is judged, in either order" -body {
    set one [::hakdropsizer::switches::judge_array $spec $unit [list {ss 125} 1.3e-3 {ff -40} 1.6e-3]]
    set two [::hakdropsizer::switches::judge_array $spec $unit [list {ff -40} 1.6e-3 {ss 125} 1.3e-3]]
    list [dict get $one point] [dict get $two point]
} -result {{ss 125} {ss 125}}

test switches-judge-claim "a sizing whose weakest current disagrees with the array fails" -body {
    set outcome [::hakdropsizer::switches::judge_array $spec [dict replace $unit weakest_ua 21.0] [list {ss 125} 1.3e-3 {ff -40} 1.6e-3]]
    list [dict get $outcome passed] [string match "*the sizing gives 21.000 uA a unit*" [dict get $outcome text]]
} -result {0 1}

test switches-judge-garbled "a current that is no number fails" -body {
    ::testing::message {::hakdropsizer::switches::judge_array $spec $unit [list {ss 125} 1.3e-3x]}
} -match glob -result "*array current at ss 125 is '1.3e-3x', not a number"

test switches-judge-empty "no array current fails" -body {
    ::testing::message {::hakdropsizer::switches::judge_array $spec $unit {}}
} -result "the sizing test has no array current"

test switches-sizing-missing-key "a switch sizing without its weakest point fails" -body {
    ::testing::message {::hakdropsizer::switches::sizing_test $kit $spec [dict remove $unit weakest]}
} -result "the switch sizing has no weakest"

# The built sizing and a fresh sizing test of it
set sized [::hakdropsizer::views::sizing $spec switch]
set outcome [::hakdropsizer::switches::sizing_test $kit $spec $sized]
puts [lindex [split [dict get $outcome text] \n] 0]

test switches-sizing-test "the sized array passes the sizing test at every corner and temperature" -body {
    list [dict get $outcome passed] [expr {[dict get $outcome current] >= 1.25e-3}] [llength [dict get $outcome currents]]
} -result {1 1 30}

test switches-maximum-load "the predictor's maximum load at each corner is the sizing test's array current there, within 0.5%" -body {
    set loop [::hakdropsizer::predictor::loop_parameters $spec]
    lmap corner $::hakdropsizer::target::corners {
        lassign $corner name section temperature
        set predicted [::hakdropsizer::predictor::maximum_load $loop [::hakdropsizer::predictor::corner_map $sized $corner] [dict get $sized vout_min]]
        set array [dict get $outcome currents [list $section $temperature]]
        expr {[::testing::off $predicted $array] < 0.005}
    }
} -result {1 1 1 1 1}

test switches-sized-weakest "the sizing's weakest point is the least of its own fifteen tables" -body {
    set least [lindex [lsort -real -index 1 [lmap {point table} [dict get $sized tables] {
        list $point [::hakdropsizer::switches::current_at $table [dict get $sized vout_min]]}]] 0]
    list [llength [dict keys [dict get $sized tables]]] [expr {[lindex $least 0] eq [dict get $sized weakest]}] \
        [expr {abs([lindex $least 1] * 1e6 - [dict get $sized weakest_ua]) < 1e-9}]
} -result {15 1 1}

# Hand check of the unit current at tt 27 C and VOUT 1.47 V. A deck of one
# unit gives its threshold and its current at 10 mV across it; the square
# law then gives beta, and the current at the operating point follows with
# the wiring's drop found by iteration. The kit's model carries velocity
# saturation and mobility loss that the square law lacks, so 25% is allowed,
# which a factor of 2 or a wrong table far exceeds.
test switches-hand-check "the unit current at tt 27 C and 1.47 V agrees with a square-law hand calculation within 25%" -body {
    set w [dict get $sized w]
    set l [dict get $sized l]
    set vin [dict get $spec vin]
    set deck [join [list "* one unit for the hand check" {*}[::hakdropsizer::target::model_lines $kit tt] ".temp 27" \
        "vin vin 0 $vin" "vout vout 0 [expr {$vin - 0.01}]" "vg g 0 0" \
        "x1 d g vin vin [dict get $kit pfet] w=$w l=$l nf=1" "vm d vout 0" \
        .control op "let linear = i(vm)" "let threshold = abs(@m.x1.m[dict get $kit pfet]\[vth\])" \
        "print linear threshold" .endc .end] \n]
    set figures [dict get [::hakdropsizer::ngspice::run switch-hand-check $deck {linear threshold}] figures]
    set overdrive [expr {$vin - [dict get $figures threshold]}]
    set beta [expr {[dict get $figures linear] / ($overdrive * 0.01 - 0.01 ** 2 / 2)}]
    set across [expr {$vin - [dict get $sized vout_min]}]
    set current 0.0
    for {set k 0} {$k < 20} {incr k} {
        set drop [expr {$across - $current * [dict get $sized wire_ohm]}]
        set current [expr {$beta * ($overdrive * $drop - $drop ** 2 / 2)}]
    }
    set table [::hakdropsizer::switches::current_at [dict get $sized tables {tt 27}] [dict get $sized vout_min]]
    puts [format "unit current at tt 27 C, VOUT %s V: table %.3f uA, hand %.3f uA (threshold %.3f V, beta %.4g A/V2)" \
        [dict get $sized vout_min] [expr {$table * 1e6}] [expr {$current * 1e6}] [dict get $figures threshold] $beta]
    expr {[::testing::off $current $table] < 0.25}
} -result 1

test switches-cli-nokit "predict and sizing-test with a kit that has no table exit 1 and name it" -body {
    set folder [::testing::scratch switches-nokit]
    set reference [::hakdropsizer::target::read_dict [file join $::testing::root specs dldo_sky130.tcl] spec]
    set path [::testing::write [file join $folder nokit.tcl] "dict create [dict replace $reference kit nokit]"]
    lmap command {predict sizing-test} {
        list [catch {exec tclsh [file join $::testing::root bin hakdropsizer] $command $path} message] \
            [string match "hakdropsizer $command: kit 'nokit' is not known*" $message]
    }
} -result {{1 1} {1 1}}

test switches-only "size --only takes comparator or switch" -body {
    list [catch {exec tclsh [file join $::testing::root bin hakdropsizer] size --only capacitor} message] $message
} -result {1 {hakdropsizer size: --only takes comparator or switch, not 'capacitor'}}
