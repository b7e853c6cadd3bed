# Comparator sizing rules
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
proc row {name noise decision} {
    dict create size [dict create name $name] noise_mv $noise decision_ns $decision integration_s 1e-10
}
proc pick {table noise decision} {
    set chosen [::hakdropsizer::comparator::choose $table $noise $decision]
    list [dict get $chosen size name] [dict get $chosen target_met]
}

test comparator-choose-fastest "the fastest of the quiet candidates is chosen, in either order" -body {
    set a [row a 0.25 1.2]
    set b [row b 0.28 0.9]
    list [pick [list $a $b] 0.3 2.0] [pick [list $b $a] 0.3 2.0]
} -result {{b 1} {b 1}}

test comparator-choose-noise-edge "a candidate just over the noise target is not quiet" -body {
    set a [row a 0.3001 0.5]
    set b [row b 0.2999 1.5]
    list [pick [list $a $b] 0.3 2.0] [pick [list $b $a] 0.3 2.0]
} -result {{b 1} {b 1}}

test comparator-choose-decision-edge "a candidate just over the decision time is left out" -body {
    set a [row a 0.10 2.001]
    set b [row b 0.29 1.999]
    list [pick [list $a $b] 0.3 2.0] [pick [list $b $a] 0.3 2.0]
} -result {{b 1} {b 1}}

test comparator-choose-quietest "with none quiet enough, the quietest fast one is taken and the miss is flagged" -body {
    set a [row a 0.45 0.5]
    set b [row b 0.35 1.5]
    list [pick [list $a $b] 0.3 2.0] [pick [list $b $a] 0.3 2.0]
} -result {{b 0} {b 0}}

test comparator-choose-none "no candidate within the decision time fails" -body {
    ::testing::message {pick [list [row a 0.2 3.0]] 0.3 2.0}
} -match glob -result "no comparator candidate decides within 2.0 ns*"

test comparator-offset-target "the VOUT budget allows (20 - 12) / 3 mV of offset sigma" -body {
    list [format %.4f [::hakdropsizer::comparator::offset_target $spec]] [format %.4f [::hakdropsizer::comparator::pair_target $spec]]
} -result {2.6667 2.1333}

test comparator-offset-target-none "an allowance that fills the budget fails" -body {
    set tight [dict replace $spec comparator [dict replace [dict get $spec comparator] mean_error_allowance_mv 20.0]]
    ::testing::message {::hakdropsizer::comparator::offset_target $tight}
} -match glob -result "*leaves no room for offset*"

test comparator-input-width "two units of area (Avt / sigma)^2 / 2, at the spec's L" -body {
    # 6.4 mV um for 2.1333 mV gives 9 um2 a device, 4.5 um2 a unit, 9 um at L 0.5 um
    ::hakdropsizer::comparator::input_width $kit $spec 0.0064
} -result 9.0

test comparator-input-width-minimum "a small area still gives twice the kit's minimum width" -body {
    ::hakdropsizer::comparator::input_width $kit $spec 0.0001
} -result 0.84

test comparator-matching-deck "the study holds the spec's number of pairs, each device on its own current" -body {
    set deck [::hakdropsizer::comparator::matching_deck $kit $spec]
    list [regexp -all -line {^xa\d+ } $deck] [regexp -all -line {^xb\d+ } $deck] [regexp -all -line {^ia\d+ } $deck] \
        [regexp -line {^\.option seed=11$} $deck] [regexp -line {^\.param MC_MM_SWITCH=1$} $deck]
} -result {40 40 40 1 1}

test comparator-failed-size-keeps "a sizing that fails keeps the earlier sizing of that target in build/" -body {
    set folder [::testing::scratch failed-size]
    set bad [dict replace [::hakdropsizer::target::read_dict [file join $::testing::root specs dldo_sky130.tcl] spec] name keep_results]
    dict set bad comparator input_l 0.001
    set path [::testing::write [file join $folder keep_results.tcl] "dict create $bad"]
    set earlier [::testing::write [file join $::testing::root build keep_results sizing.tcl] "# earlier result\ndict create kept 1\n"]
    set status [catch {exec tclsh [file join $::testing::root bin hakdropsizer] size $path} message]
    set channel [open $earlier]
    set text [read $channel]
    close $channel
    file delete -force [file join $::testing::root build keep_results]
    list $status [string match "*ngspice run */keep_results-matching failed*" $message] [string match "*kept 1*" $text]
} -result {1 1 1}
