# The switch row's wiring measured on its layout, against the hand figure
# from the drawn row, and the inputs that must stop the measurement
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set unit [::hakdropsizer::views::sizing $spec switch]
set folder [::testing::scratch wiring-cases]
set netlist [::hakdropsizer::wiring::extract $kit [file join $build dldo_switches.gds] dldo_switches [file join $folder extract]]

# An extracted netlist with one text replaced
proc edited {name from to} {
    set text [::hakdropsizer::views::read_text $::netlist]
    if {[string first $from $text] < 0} {
        error "the extracted netlist holds no '$from'"
    }
    ::testing::write [file join $::folder $name.spice] [string map [list $from $to] $text]
}

proc deck_message {path} {
    ::testing::message {::hakdropsizer::wiring::network_deck $::spec $::kit $path dldo_switches 2e-5}
}

test wiring-hand "each side's measured resistance per unit lies within a factor of 1.5 of the hand figure from the drawn contacts and buses" -body {
    set result [::hakdropsizer::wiring::measure $spec $kit $unit $netlist dldo_switches]
    set controller [::hakdropsizer::controller::cell $spec $kit]
    set switches [::hakdropsizer::regulator::switches $spec $kit $unit]
    set order [::hakdropsizer::layout_switches::interleave 64 4]
    set row [::hakdropsizer::layout_switches::floorplan $kit $switches [::hakdropsizer::layout_controller::pitch $kit $controller] $order]
    set hand [::hakdropsizer::wiring::hand $kit $row 64 [file join $build dldo_switches.mag]]
    set ratios {}
    foreach side {source drain} {
        set ratio [expr {[dict get $result ${side}_ohm] / [dict get $hand ${side}_ohm]}]
        lappend ratios [expr {$ratio > 1.0 / 1.5 && $ratio < 1.5}]
    }
    list [dict get $result units] $ratios
} -result {64 {1 1}}

test wiring-hand-bus "the hand figure of a bus is its length over its width at the parallel sheet resistance, a unit's share 64 R / 12" -body {
    set row [dict create buses [dict create \
        vout [dict create layers {m2} length 240.0 width 20.0] \
        vin [dict create layers {m1 m2} length 240.0 width 10.0]]]
    set hand [::hakdropsizer::wiring::hand $kit $row 64 [file join $build dldo_switches.mag]]
    # 0.125 ohm/sq: vout 12 squares 1.5 ohm, vin 24 squares at 0.0625 ohm/sq 1.5 ohm
    list [format %.3f [dict get $hand vout_bus_ohm]] [format %.3f [dict get $hand vin_bus_ohm]] \
        [format %.3f [expr {[dict get $hand drain_ohm] - [dict get $hand contact_ohm] - [dict get $hand li_ohm]}]]
} -result {1.500 1.500 8.000}

test wiring-sides "the drain of each unit sits above vout and its source below vin" -body {
    lassign [::hakdropsizer::wiring::network_deck $spec $kit $netlist dldo_switches 2e-5] deck units
    set result [::hakdropsizer::wiring::measure $spec $kit $unit $netlist dldo_switches]
    list $units [expr {[dict get $result drain_ohm] > 0}] [expr {[dict get $result source_ohm] > 0}] \
        [expr {[dict get $result drain_worst] >= [dict get $result drain_ohm]}]
} -result {64 1 1 1}

test wiring-missing-netlist "a missing extraction or layout fails" -body {
    list [deck_message [file join $folder none.spice]] \
        [::testing::message {::hakdropsizer::wiring::extract $kit [file join $folder none.gds] dldo_switches [file join $folder none]}]
} -match glob -result {{*none.spice*} {there is no layout at */none.gds: run hakdropsizer layout first}}

test wiring-garbled-resistor "a resistor whose value is no number fails" -body {
    set text [::hakdropsizer::views::read_text $netlist]
    regexp -line {^(R\S+ \S+ \S+ )(\S+)} $text -> head value
    deck_message [edited garbled-resistor $head$value ${head}1x5]
} -match glob -result {the extracted row * has a resistor * of '1x5'}

test wiring-other-device "a device that is no unit switch fails" -body {
    deck_message [edited other-device sky130_fd_pr__pfet_01v8 sky130_fd_pr__nfet_01v8]
} -match glob -result {the extracted row * holds X* of sky130_fd_pr__nfet_01v8, not a unit switch}

test wiring-other-port "a port that is neither vin, vout nor a gate fails" -body {
    deck_message [edited other-port ".subckt dldo_switches vin" ".subckt dldo_switches vx vin"]
} -match glob -result {the switch row's netlist * has a port vx that is neither vin, vout nor a gate}

test wiring-no-subcircuit "a netlist without the row's subcircuit fails" -body {
    deck_message [edited no-subcircuit ".subckt dldo_switches" ".subckt other_cell"]
} -match glob -result {the netlist * has no subcircuit dldo_switches}

test wiring-file "the sizing takes the measured sides, and keeps the estimate without a measurement" -body {
    set path [::testing::write [file join $folder measured.tcl] "dict create drain_ohm 12.5 source_ohm 7.25 w 1.3 l 0.8\n"]
    set with [::hakdropsizer::wiring::sizing_spec $spec $kit $path]
    set without [::hakdropsizer::wiring::sizing_spec $spec $kit [file join $folder none.tcl]]
    list [dict get $with switch wire_ohm] [dict get $with switch wire_source_ohm] [dict get $with switch wire_estimate_ohm] \
        [dict get $without switch wire_ohm] [dict get $without switch wire_source_ohm] [dict get $without switch wire_source]
} -result [list 12.5 7.25 [dict get $spec switch wire_ohm] [dict get $spec switch wire_ohm] 0 estimate]

test wiring-file-garbled "a measurement file without a side, or with a negative or garbled one, fails" -body {
    set results {}
    foreach {name text} {
        missing "dict create drain_ohm 12.5 w 1.3 l 0.8"
        negative "dict create drain_ohm 12.5 source_ohm -1 w 1.3 l 0.8"
        garbled "dict create drain_ohm 12,5 source_ohm 7 w 1.3 l 0.8"
    } {
        set path [::testing::write [file join $folder $name.tcl] $text\n]
        lappend results [string match "the switch row wiring * gives no *_ohm of 0 or more" [::testing::message {::hakdropsizer::wiring::measured $kit $path}]]
    }
    set results
} -result {1 1 1}

test wiring-contact-missing "a layout that draws no diffusion contact fails the hand figure" -body {
    set mag [::testing::write [file join $folder empty.mag] "magic\ntech sky130A\nmagscale 1 2\n<< metal1 >>\nrect 0 0 10 10\n<< end >>\n"]
    ::testing::message {::hakdropsizer::wiring::contact_length $mag pdiffc}
} -match glob -result {the layout * draws no pdiffc}
