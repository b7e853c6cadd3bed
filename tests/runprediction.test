# The loop predictor on a regulation run's own inputs: the loop on the
# bench's time line against a hand figure, the error of the ripple just past
# its limit and in both orders, the readers of the run's files on good,
# missing and garbled inputs, the noise read back against ngspice's own
# reading of the source, and the map and the trip point on the schematic
# at tt against a second simulation
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]

# A unit that carries 10 uA at every VOUT, a loop of 100 ns on 100 pF
set flat [dict create v0 1.3 step 0.01 i [lrepeat 41 10e-6] corner flat]
set loop [dict create vref 1.5 period 100e-9 cout 100e-12 units 64 rolloff 0.2 scale 1.0]

# One mode's ripple against the hand figure: at a load of 20.5 units the
# code alternates between 21 and 20, the net current is +-5 uA, held a
# period each, so VOUT moves 5 uA * 100 ns / 100 pF = 5 mV each period
test timeline-hand "a two-period limit cycle's ripple against the net current of one unit step over a period on the capacitance" -body {
    set line [::hakdropsizer::predictor::timeline $loop $flat {21 1.5} 205e-6 [lrepeat 40 0.0] 0.0 5e-9 40 8 40]
    set ripple [expr {([dict get $line high] - [dict get $line low]) * 1e3}]
    set hand [expr {5e-6 * 100e-9 / 100e-12 * 1e3}]
    puts [format "  two-period mode: ripple %.4f mV against %.4f mV by hand; codes %s" $ripple $hand [lrange [dict get $line codes] 8 16]]
    list [expr {abs($ripple - $hand) / $hand < 0.10}] [lsort -unique [lrange [dict get $line codes] 8 end]]
} -result {1 {20 21}}

test timeline-first-decision "the start code holds for half a period, then the decision at the clock edge moves it after the delay" -body {
    # 5 units below VREF: up at 50 ns, the new code from 60 ns
    set line [::hakdropsizer::predictor::timeline $loop $flat {5 1.4} 0.0 {0.0} 0.0 10e-9 1 0 1]
    list [dict get $line codes] [format %.6f [lindex [dict get $line decided] 0]] [format %.6f [dict get $line low]] [format %.6f [dict get $line high]]
} -result {{5 6} 1.425000 1.400000 1.454000}

test timeline-trip-noise "the decision takes VOUT against VREF plus the noise sample plus the trip point" -body {
    # VOUT 1.5002 V stays 1.5002 V with no net current; above VREF alone,
    # below VREF + 0.3 mV of noise, below VREF + 0.3 mV of trip point
    set units 5
    set load [expr {$units * 10e-6}]
    lmap {noise trip} {0.0 0.0 3e-4 0.0 0.0 3e-4 -3e-4 3e-4} {
        lindex [dict get [::hakdropsizer::predictor::timeline $loop $flat [list $units 1.5002] $load [list $noise] $trip 10e-9 1 0 1] codes] end
    }
} -result {4 6 6 4}

test timeline-bad "a delay outside half a period, too few noise samples or a window outside the run fail" -body {
    list [::testing::message {::hakdropsizer::predictor::timeline $loop $flat {5 1.5} 0.0 {0.0} 0.0 50e-9 1 0 1}] \
        [::testing::message {::hakdropsizer::predictor::timeline $loop $flat {5 1.5} 0.0 {0.0} 0.0 10e-9 2 0 2}] \
        [::testing::message {::hakdropsizer::predictor::timeline $loop $flat {5 1.5} 0.0 {0.0 0.0} 0.0 10e-9 2 1 3}]
} -result {{an update delay of 50 ns does not lie between 0 and half a period} {the run has 1 noise samples, not the 2 that its decisions need} {a window of periods 1 to 3 does not lie in a run of 2 periods}}

# The ripple row's limit is 25% of the bench's ripple
test error-just-past "a prediction 25.1% above the bench and one 24.9% below" -body {
    list [format %.2f [::hakdropsizer::runprediction::error_pct 12.51 10.0]] [format %.2f [::hakdropsizer::runprediction::error_pct 7.51 10.0]]
} -result {25.10 24.90}

test error-orders "the bench's figure is the reference, in both orders of a pair" -body {
    list [format %.2f [::hakdropsizer::runprediction::error_pct 10.0 8.0]] [format %.2f [::hakdropsizer::runprediction::error_pct 8.0 10.0]]
} -result {25.00 20.00}

test error-bad "a bench ripple of zero or a garbled figure gives no error" -body {
    list [::testing::message {::hakdropsizer::runprediction::error_pct 10.0 0.0}] [::testing::message {::hakdropsizer::runprediction::error_pct nan 10.0}]
} -result {{a prediction of '10.0' against a bench figure of '0.0' gives no error} {a prediction of 'nan' against a bench figure of '10.0' gives no error}}

test parting "the first period whose code differs, in both orders, and none where all agree" -body {
    list [::hakdropsizer::runprediction::parting {5 6 7 6} {5 6 5 6}] [::hakdropsizer::runprediction::parting {5 6 5 6} {5 6 7 6}] \
        [::hakdropsizer::runprediction::parting {5 6 7} {5 6 7 6}]
} -result {2 2 -1}

# The readers, on files written here
set folder [::testing::scratch runprediction-files]
proc file_of {name text} {
    ::testing::write [file join $::folder $name] $text
}

test reference-read "each decision's sample is VREF at the last point at or before it, less VREF" -body {
    set path [file_of reference.txt " 0 1.5\n 2.5e-8 1.5\n 5e-8 1.5003\n 1e-7 1.5003\n 1.25e-7 1.5003\n 1.5e-7 1.4998\n 2e-7 1.4998\n"]
    lmap sample [::hakdropsizer::runprediction::read_reference $path 100e-9 2 1.5] {format %.4f [expr {$sample * 1e3}]}
} -result {0.3000 -0.2000}

test reference-bad "a missing, garbled, backward or short reference file fails" -body {
    list [::testing::message {::hakdropsizer::runprediction::read_reference [file join $folder absent.txt] 100e-9 2 1.5}] \
        [::testing::message {::hakdropsizer::runprediction::read_reference [file_of garbled.txt " 0 1.5\n 5e-8 x\n"] 100e-9 1 1.5}] \
        [::testing::message {::hakdropsizer::runprediction::read_reference [file_of backward.txt " 0 1.5\n 5e-8 1.5\n 4e-8 1.5\n"] 100e-9 1 1.5}] \
        [::testing::message {::hakdropsizer::runprediction::read_reference [file_of short.txt " 0 1.5\n 5e-8 1.5\n"] 100e-9 2 1.5}]
} -match glob -result {{the reference file */absent.txt is missing} {line 2 of the reference file */garbled.txt is garbled: 5e-8 x} {line 3 of the reference file */backward.txt goes back in time: 4e-8 1.5} {the reference file */short.txt ends before the run's decision at 1.5e-07 s}}

# Code files of four words: code 3, then 4 between 53 and 55 ns, then 3
# between 158 and 160 ns
set codes_text " 0 7 0 0 0\n 5e-8 7 0 0 0\n 5.3e-8 7 0 0 0\n 5.5e-8 15 0 0 0\n 1.5e-7 15 0 0 0\n 1.58e-7 15 0 0 0\n 1.6e-7 7 0 0 0\n 3e-7 7 0 0 0\n"

test delay-hand "the update delay from the code file against the hand figures, 4 and 9 ns after the edges at 50 and 150 ns" -body {
    set delay [::hakdropsizer::runprediction::update_delay [file_of codes.txt $codes_text] 100e-9 4 3]
    list [format %.2f [expr {[dict get $delay mean] * 1e9}]] [format %.2f [expr {[dict get $delay least] * 1e9}]] \
        [format %.2f [expr {[dict get $delay greatest] * 1e9}]] [dict get $delay changes]
} -result {6.50 4.00 9.00 2}

test delay-bad "a code that changes before the first edge, too long after an edge or never, and a garbled code file fail" -body {
    list [::testing::message {::hakdropsizer::runprediction::update_delay [file_of early.txt " 0 7 0 0 0\n 1e-8 15 0 0 0\n 3e-7 15 0 0 0\n"] 100e-9 4 3}] \
        [::testing::message {::hakdropsizer::runprediction::update_delay [file_of late.txt " 0 7 0 0 0\n 1.1e-7 7 0 0 0\n 1.12e-7 15 0 0 0\n 3e-7 15 0 0 0\n"] 100e-9 4 3}] \
        [::testing::message {::hakdropsizer::runprediction::update_delay [file_of still.txt " 0 7 0 0 0\n 3e-7 7 0 0 0\n"] 100e-9 4 3}] \
        [::testing::message {::hakdropsizer::runprediction::update_delay [file_of words.txt " 0 7 0 0\n"] 100e-9 4 3}]
} -match glob -result {{the code file */early.txt changes at 1e-08 s, before the run's first clock edge} {the code file */late.txt changes at 1.12e-07 s, 61 ns after the clock edge before it} {the code of the code file */still.txt never changes, so it gives no update delay} {line 1 of the code file */words.txt is garbled: 0 7 0 0}}

# A map file as the map deck writes it: the levels' flats end at 11, 22, ... ns
proc map_text {currents} {
    set lines {}
    set levels [::hakdropsizer::runprediction::map_levels 1.5]
    set k 0
    foreach level $levels {
        set end [expr {($k + 1) * 11e-9}]
        lappend lines [format " %.6e %.6e" [expr {$end - 5e-9}] 0.0] [format " %.6e %.6e" $end [lindex $currents $k]]
        incr k
    }
    join $lines \n
}

test map-read "the map at the flats' ends, divided by the code" -body {
    set count [llength [::hakdropsizer::runprediction::map_levels 1.5]]
    set currents {}
    for {set k 0} {$k < $count} {incr k} {
        lappend currents [expr {(300 - $k) * 1e-6}]
    }
    set map [::hakdropsizer::runprediction::read_map [file_of map.txt [map_text $currents]] 10 1.5]
    list $count [format %.4f [dict get $map v0]] [dict get $map step] [format %.3f [expr {[::hakdropsizer::predictor::unit_current $map 1.5] * 1e6}]]
} -result {41 1.4000 0.005 28.000}

test map-bad "a missing or garbled map, one short of a flat and one whose current does not feed VOUT fail" -body {
    set count [llength [::hakdropsizer::runprediction::map_levels 1.5]]
    list [::testing::message {::hakdropsizer::runprediction::read_map [file join $folder absent_map.txt] 10 1.5}] \
        [::testing::message {::hakdropsizer::runprediction::read_map [file_of map_garbled.txt " 1.1e-8 x\n"] 10 1.5}] \
        [::testing::message {::hakdropsizer::runprediction::read_map [file_of map_short.txt [join [lrange [split [map_text [lrepeat $count 1e-4]] \n] 0 end-2] \n]] 10 1.5}] \
        [::testing::message {::hakdropsizer::runprediction::read_map [file_of map_sign.txt [map_text [lrepeat $count -1e-4]]] 10 1.5}]
} -match glob -result {{the map */absent_map.txt is missing} {line 1 of the map */map_garbled.txt is garbled: 1.1e-8 x} {the map */map_short.txt holds no point at the end of the flat at 1.6 V (4.51e-07 s)} {the map */map_sign.txt gives a unit current of -1e-05 A at 1.4 V, which feeds no current into VOUT}}

# The noise read back: a deck with the bench's VREF source and seed, its
# own reading of VREF at five decisions against the reader's. meas keeps
# seven digits (1 uV here), the samples stand 0.27 mV rms apart.
test reference-against-ngspice "the samples read back from a written VREF equal ngspice's own reading of the source at the decisions" -body {
    set lines [list "* the regulation bench's VREF source" ".option seed=7" ".param per=100e-9 nsigma=0.27e-3 vref=1.5" \
        "VREF vref 0 dc {vref} trrandom(2 {per} {per/4} {nsigma} 0)" "R1 vref 0 1k" \
        "VCLK clk 0 pwl(0 0 50e-9 0 50.1e-9 1.8 99.9e-9 1.8 100e-9 0) r=0" "R2 clk 0 1k" .control "tran 1n 600n 0 10n"]
    set wanted {}
    for {set k 0} {$k < 5} {incr k} {
        lappend lines "meas tran n$k find v(vref) at=[expr {($k + 0.5) * 100e-9}]"
        lappend wanted n$k
    }
    lappend lines "print [join $wanted]" "wrdata reference.txt v(vref)" .endc .end
    set outcome [::hakdropsizer::ngspice::run runprediction-reference [join $lines \n] $wanted]
    set read [::hakdropsizer::runprediction::read_reference [file join $::env(HAKDROPSIZER_RUNS) runprediction-reference reference.txt] 100e-9 5 1.5]
    set found [lmap name $wanted {expr {[dict get $outcome figures $name] - 1.5}}]
    puts "  read back [lmap s $read {format %.4f [expr {$s * 1e3}]}] mV, ngspice [lmap s $found {format %.4f [expr {$s * 1e3}]}] mV"
    list [llength [lsort -unique $read]] [expr {[::tcl::mathfunc::max {*}[lmap a $read b $found {expr {abs($a - $b)}}]] < 1e-6}]
} -result {5 1}

# The map and the trip point on the schematic at tt
set header [::testing::write [file join $::env(HAKDROPSIZER_RUNS) runprediction-header.spice] \
    [::hakdropsizer::benches::header $kit tt 27 [dict get $kit vdd] 1]]
set netlist [file join $build dldo.spice]

set mapped [::hakdropsizer::runprediction::map $spec $kit $header $netlist 24 runprediction-map]

test map-against-table "the map of the schematic at code 24 against the unit table at VREF (a second simulation, of one unit alone), within 5%" -body {
    set map [dict get $mapped map]
    set table [::hakdropsizer::regulation::corner_map $spec tt]
    set ours [::hakdropsizer::predictor::unit_current $map 1.5]
    set theirs [::hakdropsizer::predictor::unit_current $table 1.5]
    puts [format "  map %.3f uA a unit at VREF, unit table %.3f uA (%+.2f%%); %.1f s of CPU" [expr {$ours * 1e6}] [expr {$theirs * 1e6}] \
        [expr {($ours / $theirs - 1) * 100}] [dict get $mapped cpu_s]]
    list [expr {[::testing::off $ours $theirs] < 0.05}] [expr {[::hakdropsizer::predictor::unit_current $map 1.45] > $ours}]
} -result {1 1}

# The MIM units by the kit generator's coefficients; the map's figure also
# holds the switches' drains and the comparator's input
test capacitance-hand "the capacitance on VOUT from the map run against the MIM array by hand, within 10%" -body {
    set sizing [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]
    set hand [dict get $sizing total_farad]
    set ours [dict get $mapped capacitance]
    puts [format "  capacitance on VOUT %.2f pF from the map run, %.2f pF by hand (%d units of %.3f um)" [expr {$ours * 1e12}] [expr {$hand * 1e12}] \
        [dict get $sizing count] [dict get $sizing side]]
    expr {[::testing::off $ours $hand] < 0.10}
} -result 1

# The trip point's sense: the comparator decides down a little above it and
# up a little below it, both at a fixed input in one run, set by alter as in
# the trip search
test trip-sense "the comparator decides down 50 uV above its trip point and up 50 uV below it" -body {
    set farad [dict get $mapped capacitance]
    set tripped [::hakdropsizer::runprediction::trip $spec $kit $header $netlist $farad runprediction-trip]
    set trip [dict get $tripped trip]
    lassign [::hakdropsizer::runprediction::trip_deck $spec $kit $header $netlist $farad] deck
    set sample [expr {$::hakdropsizer::benches::period + [::hakdropsizer::benches::sample_offset]}]
    set control {}
    set wanted {}
    foreach above {50e-6 -50e-6} side {above below} {
        set vd [expr {-($trip + $above)}]
        lappend control "alter vd dc = $vd" "tran 10p [expr {2 * $::hakdropsizer::benches::period}] 0 50p" \
            "meas tran side_p find v(outp) at=$sample" "meas tran side_n find v(outn) at=$sample" \
            "let down_$side = side_n - side_p" "print down_$side" "destroy all"
        lappend wanted down_$side
    }
    regsub {(?s)\.control.*\.endc} $deck [join [list .control {*}$control .endc] \n] fixed
    set figures [dict get [::hakdropsizer::ngspice::run runprediction-trip-sides $fixed $wanted] figures]
    set decisions [lmap name $wanted {expr {[dict get $figures $name] > 0 ? "down" : "up"}}]
    puts [format "  trip point at tt on the schematic: %+.4f mV (%s)" [expr {$trip * 1e3}] [dict get $tripped origin]]
    list [expr {abs($trip) < 2e-3}] $decisions
} -result {1 {down up}}

test kick-sense "the comparator draws charge from VOUT while it evaluates and gives it back while it precharges, for both decisions" -body {
    set kicked [::hakdropsizer::runprediction::kick $spec $kit $header $netlist runprediction-kick]
    puts "  kickback (fC, evaluation and precharge): up [lmap q [dict get $kicked up] {format %.2f [expr {$q * 1e15}]}], down [lmap q [dict get $kicked down] {format %.2f [expr {$q * 1e15}]}]"
    lmap sense {up down} {
        lassign [dict get $kicked $sense] evaluate precharge
        list [expr {$evaluate > 0}] [expr {$precharge < 0}] [expr {abs($evaluate + $precharge) < 0.05 * $evaluate}]
    }
} -result {{1 1 1} {1 1 1}}


# The run's decisions bound its trip point: down above it, up below it
test trip-bounds "the decisions up give the lower bound and the decisions down the upper, in either order; a move-less decision bounds nothing" -body {
    list [::hakdropsizer::runprediction::trip_bounds {-1e-3 2e-3 0.5e-3 1.5e-3} {up down up down}] \
        [::hakdropsizer::runprediction::trip_bounds {1.5e-3 0.5e-3 2e-3 -1e-3} {down up down up}] \
        [::hakdropsizer::runprediction::trip_bounds {0.1e-3 0.9e-3} {up {}}] \
        [::hakdropsizer::runprediction::trip_bounds {0.1e-3} {down}]
} -result {{0.0005 0.0015} {0.0005 0.0015} {0.0001 Inf} {-Inf 0.0001}}

test trip-bounds-bad "a garbled direction or unequal lists fail" -body {
    list [::testing::message {::hakdropsizer::runprediction::trip_bounds {0.1e-3} {sideways}}] \
        [::testing::message {::hakdropsizer::runprediction::trip_bounds {0.1e-3 0.2e-3} {up}}]
} -result {{a decision's direction is up, down or none, not 'sideways'} {the trip bounds take one direction for each of one or more margins}}

# The comparator carved out of a flat netlist: our extraction's devices
# on xcomparator. nodes (its two dummies, all on vss, carry none)
test carve-extraction "the comparator carved from our extraction of dldo holds its 19 working devices with the ports renamed" -body {
    set text [::hakdropsizer::views::read_text [file join $build dldo_extracted.spice]]
    set carved [::hakdropsizer::runprediction::carve_comparator $text]
    set devices [llength [regexp -all -inline -line {^X\S*} $carved]]
    list $devices [regexp -line {^\.subckt dldo_comparator clk inp inn outp outn vccd vss$} $carved] \
        [regexp {xcomparator\.| vref | vout } $carved] [regexp -line {^X\S* tail inn intn vss sky130_fd_pr__nfet_01v8} $carved]
} -result {19 1 0 1}

test carve-bad "a flat netlist without the comparator's nodes, or one whose comparator touches a foreign net, fails" -body {
    list [::testing::message {::hakdropsizer::runprediction::carve_comparator "X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n"}] \
        [::testing::message {::hakdropsizer::runprediction::carve_comparator "X1 xcomparator.tail\n+ gate5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"}]
} -result {{the flat netlist holds no device on a node of xcomparator.} {the comparator's X1 in the flat netlist lies on the net gate5, which is none of its ports}}
