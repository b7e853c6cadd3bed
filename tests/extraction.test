# Our extraction of the whole regulator: the load and sense paths'
# resistance against hand figures from the drawn wires, the total
# capacitance against signoff's extraction, and the extraction's own procs
# on small netlists
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set cases [file join $::testing::root tests cases extraction]
set folder [::testing::scratch extraction-cases]

proc case {name} {
    ::hakdropsizer::views::read_text [file join $::cases $name]
}

# The built netlist's two paths, solved once
proc built_paths {} {
    if {![info exists ::built_paths]} {
        set text [::hakdropsizer::views::read_text [file join $::build dldo_extracted.spice]]
        set schematic [::hakdropsizer::views::read_text [file join $::build dldo_comparator.spice]]
        set unit [::hakdropsizer::views::sizing $::spec switch]
        set capacitor [::hakdropsizer::capacitor::size $::kit [dict get $::spec cout]]
        set ::built_paths [::hakdropsizer::extraction_check::paths $text $schematic \
            [list [dict get $::kit pfet] [format %g [dict get $unit w]] [dict get $::spec switch units]] \
            [list sky130_fd_pr__cap_mim_m3_1 [dict get $capacitor count]]]
    }
    return $::built_paths
}

# The top cell's floorplan as the layout drew it, built once
proc top_plan {} {
    if {![info exists ::top_plan]} {
        set kit $::kit
        set controller [::hakdropsizer::controller::cell $::spec $kit]
        set plan [::hakdropsizer::layout_controller::plan $kit $controller]
        set switches [::hakdropsizer::regulator::switches $::spec $kit [::hakdropsizer::views::sizing $::spec switch]]
        set order [::hakdropsizer::layout_switches::interleave [dict size [dict get $plan outputs]] [dict get $controller rows]]
        set row [::hakdropsizer::layout_switches::floorplan $kit $switches [dict get $plan quarter] $order]
        set capacitor [::hakdropsizer::capacitor::size $kit [dict get $::spec cout]]
        set ::comparator [::hakdropsizer::layout_top::mag_geometry [file join $::build dldo_comparator.mag]]
        set ::top_plan [::hakdropsizer::layout_top::floorplan $kit $plan $row \
            [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor] $::comparator]
    }
    return $::top_plan
}

proc tech {} {
    ::hakdropsizer::extraction_check::tech [::hakdropsizer::extraction_check::tech_path $::kit]
}

# Measured against hand, printed, and 1 where they agree within 1.5
proc agree {name measured hand} {
    set ratio [expr {$measured / [dict get $hand ohm]}]
    set parts [lmap key [lsort [dict keys $hand *_ohm]] {format "%s %.4f" [string range $key 0 end-4] [dict get $hand $key]}]
    puts [format "%s path: extracted %.4f ohm, by hand %.4f ohm (%s), ratio %.3f" $name $measured [dict get $hand ohm] [join $parts {, }] $ratio]
    expr {$ratio > 1.0 / 1.5 && $ratio < 1.5}
}

test extraction-paths-nodes "the load path runs from vout to the 64 switches' drains, the sense path from the two inn gates to the 55 top plates" -body {
    set paths [built_paths]
    list [dict get $paths load from] [llength [dict get $paths load to]] [llength [dict get $paths sense from]] \
        [llength [dict get $paths sense to]] [dict get $paths sense gate]
} -result {vout 64 2 55 {w 11.28 l 0.5}}

test extraction-load-path-hand "the extracted resistance from the switches' drains to vout lies within a factor of 1.5 of the drawn band, via stack and riser" -body {
    agree load [dict get [built_paths] load ohm] [::hakdropsizer::extraction_check::hand_load $kit [top_plan] [tech]]
} -result 1

test extraction-sense-path-hand "the extracted resistance from the inn gates to the top plates lies within a factor of 1.5 of the gate poly, the drawn stub, vias and met3" -body {
    set paths [built_paths]
    set gate [list [llength [dict get $paths sense from]] {*}[dict values [dict get $paths sense gate]]]
    agree sense [dict get $paths sense ohm] [::hakdropsizer::extraction_check::hand_sense $kit [top_plan] $::comparator [tech] $gate]
} -result 1

# Magic's sky130A.tech: resist (allm3)/metal3 47 and (allm4)/metal4 47
# and (allpolynonres)/active 48200 milliohm per square, contact m3c (via2) and via3 3410 milliohm per cut,
# VIA2 squares-grid 40 200 200 and VIA3 60 200 200 nm
test extraction-tech "the sheet resistances and vias are read from Magic's tech file" -body {
    set tech [tech]
    list [dict get $tech m3_sheet] [dict get $tech m4_sheet] [dict get $tech poly_sheet] [dict get $tech via2] [dict get $tech via3]
} -result {0.047 0.047 48.2 {ohm 3.41 border 0.04 cut 0.2 spacing 0.2} {ohm 3.41 border 0.06 cut 0.2 spacing 0.2}}

test extraction-tech-missing "a tech file without via3, or no tech file, fails" -body {
    list [::testing::message {::hakdropsizer::extraction_check::tech [file join $cases tech_no_via3.tech]}] \
        [::testing::message {::hakdropsizer::extraction_check::tech [file join $folder none.tech]}]
} -match glob -result {{extraction_check: the Magic tech file */tech_no_via3.tech has no type via3} {extraction_check: the Magic tech file */none.tech can't be read}}

test extraction-cuts "a via array holds as many cuts as fit inside its border on each side" -body {
    set via [dict create ohm 3.41 border 0.04 cut 0.2 spacing 0.2]
    list [::hakdropsizer::extraction_check::cuts {0 0 2.1 19.6} $via] [::hakdropsizer::extraction_check::cuts {0 0 0.4 0.4} $via] \
        [::hakdropsizer::extraction_check::cuts {0 0 0.68 0.4} $via] \
        [::testing::message {::hakdropsizer::extraction_check::cuts {0 0 0.2 0.2} $via}]
} -result {245 1 2 {extraction_check: the via 0 0 0.2 0.2 holds no cut}}

# a riser 2 um wide, the stack's centre at (1, 10) and the label's foot at
# 100 um: met2 9 um over 20 um at 0.1, 4 by 49 cuts of each via at 4 ohm,
# met4 90 um over 2 um at 0.05
test extraction-hand-load-small "the load path's hand figure adds the band, the two via arrays and the riser" -body {
    set plan [dict create labels {{vout m4 0 100 2 102}} switches {10 0} paint [dict create \
        m2 {{0 0 11 20}} m4 {{0 0 2 102} {0 100 20 102}} via2 {{0.2 0.2 1.8 19.8}} via3 {{0.2 0.2 1.8 19.8}}]]
    set tech [dict create m4_sheet 0.05 via2 {ohm 4 border 0.04 cut 0.2 spacing 0.2} via3 {ohm 4 border 0.06 cut 0.2 spacing 0.2}]
    set hand [::hakdropsizer::extraction_check::hand_load {sheet_ohm {m2 0.1}} $plan $tech]
    list [dict get $hand via2_cuts] [dict get $hand via3_cuts] [format %.4f [dict get $hand ohm]] \
        [::testing::message {::hakdropsizer::extraction_check::hand_load {sheet_ohm {m2 0.1}} [dict set plan paint m4 {}] $tech}]
} -result {196 196 2.3358 {extraction_check: the floorplan draws no vout riser on m4}}

test extraction-solve "ngspice solves a small network between two sets of nodes" -body {
    set text [case network.spice]
    set network [::hakdropsizer::extraction_check::resistors $text]
    list [format %.4f [::hakdropsizer::extraction_check::solve $network vout [::hakdropsizer::extraction_check::net_nodes $network xswitches.vout] small-bus]] \
        [format %.4f [::hakdropsizer::extraction_check::solve $network vout [::hakdropsizer::extraction_check::net_nodes $network xcapacitor.vout] small-capacitor]] \
        [::hakdropsizer::extraction_check::net_nodes $network xswitches.vout]
} -result {2.0000 0.2500 {xswitches.vout.n0 xswitches.vout.t0}}

test extraction-solve-errors "a missing node, a node at both ends, no path, a garbled resistor, no resistor or a singular network fails" -body {
    set network [::hakdropsizer::extraction_check::resistors [case network.spice]]
    list [::testing::message {::hakdropsizer::extraction_check::solve $network vout {xswitches.vout.n9} missing}] \
        [::testing::message {::hakdropsizer::extraction_check::solve $network vout {vout vout.n1} both}] \
        [::testing::message {::hakdropsizer::extraction_check::solve $network vout {other.n0} apart}] \
        [::testing::message {::hakdropsizer::extraction_check::net_nodes $network xcomparator.inn}] \
        [::testing::message {::hakdropsizer::extraction_check::resistors [case network_garbled.spice]}] \
        [::testing::message {::hakdropsizer::extraction_check::resistors [case signoff_c.spice]}] \
        [::testing::message {::hakdropsizer::extraction_check::solve {{a b 1.0} {a b -1.0}} a b singular}]
} -match glob -result {{extraction_check: the node xswitches.vout.n9 of the missing check is on no resistor} {extraction_check: the node vout of the both check is at both ends} {extraction_check: no resistor path joins vout to other.n0 in the apart check} {extraction_check: no resistor of the netlist lies on the net xcomparator.inn} {extraction_check: a resistor line can't be read: R2 vout.n1 xswitches.vout.n0 two} {extraction_check: the netlist holds no resistor} {extraction_check: the singular network has no DC solution (*)}}

test extraction-path-nodes-small "the switches' drains, the inn gates and the top plates are found, and a wrong count or a gate off vout fails" -body {
    set flat [case comparator_flat.spice]
    set schematic [case comparator.spice]
    list [::hakdropsizer::extraction_check::drain_nodes $flat sky130_fd_pr__pfet_01v8 1.62 2] \
        [::hakdropsizer::extraction_check::sense_nodes $flat $schematic] \
        [::hakdropsizer::extraction_check::plate_nodes $flat sky130_fd_pr__cap_mim_m3_1 3] \
        [::testing::message {::hakdropsizer::extraction_check::drain_nodes $flat sky130_fd_pr__pfet_01v8 1.62 3}] \
        [::testing::message {::hakdropsizer::extraction_check::plate_nodes $flat sky130_fd_pr__cap_mim_m3_1 4}] \
        [::testing::message {::hakdropsizer::extraction_check::sense_nodes $flat [case comparator_no_inn.spice]}] \
        [::testing::message {::hakdropsizer::extraction_check::sense_nodes [string map {"X2 xcomparator.tail vout.t2" "X2 xcomparator.tail vx"} $flat] $schematic}]
} -result {{vout.t6 vout.t7} {{vout.t1 vout.t2} {w 11.28 l 0.5}} {vout.t3 vout.t4 vout.t5} {extraction_check: the netlist has 2 drain nodes of sky130_fd_pr__pfet_01v8 switches of W 1.62 on vin, not 3} {extraction_check: the netlist has 3 top plates of sky130_fd_pr__cap_mim_m3_1, not 4} {extraction_check: the comparator's schematic has 0 channels of devices with the gate inn, not one} {extraction_check: the extracted device X2 from xcomparator.intn to xcomparator.tail has its gate on vx, off the vout network}}

test extraction-capacitance "the total capacitance against another netlist's, a coupling between two signal nets counted twice and a substrate capacitor marked floating once, and its report" -body {
    set figures [::hakdropsizer::extraction_check::capacitance [case summary.spice] [file join $cases signoff_c.spice]]
    list [format %.3e [dict get $figures ours]] [format %.3e [dict get $figures signoff]] [format %.3f [dict get $figures ratio]] \
        [::hakdropsizer::extraction_check::capacitance_report $figures]
} -result {2.000e-12 2.000e-12 1.000 {capacitance: our extraction 2.000 pF, signoff's extraction (signoff_c.spice) 2.000 pF, ratio 1.000}}

test extraction-capacitance-errors "a missing or garbled netlist, or ours without capacitance, fails" -body {
    list [::testing::message {::hakdropsizer::extraction_check::capacitance [case summary.spice] [file join $folder none.spice]}] \
        [::testing::message {::hakdropsizer::extraction_check::capacitance [case summary.spice] [file join $cases signoff_c_garbled.spice]}] \
        [::testing::message {::hakdropsizer::extraction_check::capacitance "R1 a b 1\n" [file join $cases signoff_c.spice]}] \
        [::testing::message {::hakdropsizer::extraction_check::capacitance [case summary.spice] [file join $cases comparator.spice]}]
} -match glob -result {{extraction_check: the netlist */none.spice can't be read} {extraction_check: a capacitor line of */signoff_c_garbled.spice can't be read: C2 vin vout 0.25q} {extraction_check: our extraction holds no capacitance} {extraction_check: the netlist */comparator.spice holds no capacitance}}

# signoff's "c" extraction of dldo, run on a copy of the sign-off files and
# the built layouts (about 14 s of CPU), because signoff extract hands back
# our own netlist while dldo names it in "extracted". Both extractions
# take Magic's capacitance rules, so their totals must agree within 10%.
test extraction-capacitance-signoff "our extraction's total capacitance lies within 10% of signoff's extraction of the built dldo" -body {
    set netlist [::hakdropsizer::extraction_check::signoff_netlist $::testing::root signoff/dldo_sky130.toml $build dldo \
        [::testing::scratch signoff-copy]]
    if {[string match "*extracted by the project*" [::hakdropsizer::views::read_text $netlist]]} {
        error "signoff handed back our own netlist in $netlist"
    }
    set figures [::hakdropsizer::extraction_check::capacitance \
        [::hakdropsizer::views::read_text [file join $build dldo_extracted.spice]] $netlist]
    puts [::hakdropsizer::extraction_check::capacitance_report $figures]
    expr {[dict get $figures ratio] > 1.0 / 1.1 && [dict get $figures ratio] < 1.1}
} -result 1

test extraction-rename "the work subcircuit takes the cell's name, '/' becomes '.', a kit node its schematic name, a zero capacitor is dropped, a coupling between two signal nets goes to vss from each, a substrate capacitor (marked floating) is kept on a net's own node and on extresist's nodes of a net whose own node holds none, and dropped on those of a net whose own node holds one" -body {
    set names [dict create xcontroller/a_2027_47# xcontroller.xb2.a_27_47#]
    ::hakdropsizer::extraction::rename [case rename.spice] $names dldo
} -result [list [join {
    "* NGSPICE file created from dldo_rc.ext - technology: sky130A"
    ""
    ".subckt dldo vin vout vss"
    "X0 xcontroller.xb2.a_27_47# xcontroller.d0 vss vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.42 l=0.15"
    "R0 vout.n0 vout 0.5"
    "C0 xcomparator.tail vss 1.5f"
    "C3 xcontroller.xb2.a_27_47# vss 0.2f"
    "C4a vout vss 0.3f"
    "C4b xcomparator.tail vss 0.3f"
    "C5 vin vout 0.4f"
    "C6 xcontroller.d0 vss 0.05f"
    "C7a xcontroller.clock0 vss 0.9f"
    "C7b xcontroller.d0 vss 0.9f"
    "C9 xcontroller.delayed.t0 vss 0.6f"
    ".ends"
    ""
} \n] 2]

test extraction-rename-errors "a netlist without the work subcircuit or without .ends fails" -body {
    list [::testing::message {::hakdropsizer::extraction::rename [case rename_no_subckt.spice] {} dldo}] \
        [::testing::message {::hakdropsizer::extraction::rename [case rename_no_ends.spice] {} dldo}]
} -result {{extraction: the netlist holds no subcircuit dldo_rc} {extraction: the netlist has no .ends}}

test extraction-summary "resistor ends are counted per net, and the capacitors counted and summed" -body {
    set figures [::hakdropsizer::extraction::summary [case summary.spice]]
    list [lsort -stride 2 [dict get $figures resistors]] [dict get $figures capacitors] [format %.3e [dict get $figures capacitance]]
} -result {{vin 2 vout 3 xcapacitor.vout 1} 4 2.000e-12}

test extraction-summary-garbled "a garbled resistor or capacitor line fails" -body {
    list [::testing::message {::hakdropsizer::extraction::summary [case summary_garbled_resistor.spice]}] \
        [::testing::message {::hakdropsizer::extraction::summary [case summary_garbled_capacitor.spice]}]
} -result {{extraction: a resistor line can't be read: R3 vin vin.n2 2x} {extraction: a capacitor line can't be read: C4 vin vout}}

test extraction-farads "a value takes its suffix f, p, n, u or m, and a garbled one fails" -body {
    set values [lmap value {1.5f 2p 3n 4u 5m 6 2P 1e-12} {format %.3e [::hakdropsizer::extraction::farads $value]}]
    lappend values [::testing::message {::hakdropsizer::extraction::farads 1.2x}] [::testing::message {::hakdropsizer::extraction::farads p}]
} -result {1.500e-15 2.000e-12 3.000e-09 4.000e-06 5.000e-03 6.000e+00 2.000e-12 1.000e-12 {extraction: the value '1.2x' can't be read} {extraction: the value 'p' can't be read}}

# buf_1's inner node a_27_47# and nor2_1's a_109_297#; xb3 in the row
# above at 20.41 um lands its a_27_47# on xn1's a_109_297#
test extraction-kit-names "a kit cell's inner node is named by its instance, and a node that two cells share is not renamed" -body {
    set plan [dict create row_y {0 0.0 1 1.25} rows [dict create \
        0 {instances {{xb1 sky130_fd_sc_hd__buf_1 0.0} {xb2 sky130_fd_sc_hd__buf_1 10.0} {xn1 sky130_fd_sc_hd__nor2_1 20.0}}} \
        1 {instances {{xb3 sky130_fd_sc_hd__buf_1 20.41}}}]]
    set other [dict create row_y {0 0.0} rows {0 {instances {{xq other_cell 0.0}}}}]
    list [lsort -stride 2 [::hakdropsizer::extraction::kit_names $kit $plan]] \
        [::testing::message {::hakdropsizer::extraction::kit_names $kit $other}]
} -result {{xcontroller/a_2027_47# xcontroller.xb2.a_27_47# xcontroller/a_27_47# xcontroller.xb1.a_27_47#} {extraction: xq is other_cell, which is no kit cell}}

test extraction-controller-nets "the controller's direction, clock and enable nets are found, and a controller without them fails" -body {
    set controller [dict create instances [list \
        [dict create pins {CLK clock1 D direction Q q0}] [dict create pins {GATE enable0 CLK clock1 GCLK clock10}] [dict create pins {A a Y y}]]]
    list [::hakdropsizer::extraction::controller_nets $controller] \
        [::testing::message {::hakdropsizer::extraction::controller_nets [dict create instances [list [dict create pins {A a Y y}]]]}]
} -result {{clock1 clock10 direction enable0} {extraction: the controller has no net of the direction, the delayed ready, the row clocks or enables}}
