# The whole regulator's layout: the comparator's place in the capacitor
# array, the free met1 bands, a cell's geometry from its .mag file, and
# the built top cell's ports, cells and area
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set cases [file join $::testing::root tests cases layout_top]
set capacitor [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]

# The ports of a .mag file in their order: each rlabel followed by a port
# line, as {name layer}
proc mag_ports {path} {
    set lines [split [::hakdropsizer::views::read_text $path] \n]
    set ports {}
    for {set k 0} {$k < [llength $lines] - 1} {incr k} {
        if {[regexp {^rlabel (\S+) (-?\d+ ){4}\d+ (\S+)$} [lindex $lines $k] -> layer - name]
                && [regexp {^port (\d+) } [lindex $lines $k+1] -> index]} {
            lappend ports [list $index $name $layer]
        }
    }
    lmap port [lsort -integer -index 0 $ports] {lrange $port 1 2}
}

# The placed cells of a .mag file as {cell use}
proc mag_uses {path} {
    set uses {}
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        if {[regexp {^use (\S+)\s+(\S+)$} $line -> cell use]} {
            lappend uses [list $cell $use]
        }
    }
    return $uses
}

test layout-top-spot "the empty place of 55 units in 8 columns runs from the left edge to the first unit of the last row, from the plates below to the bus" -body {
    set plan [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor]
    set spot [::hakdropsizer::layout_top::spot $plan]
    lassign [dict get $spot bridge] bx1 by1 bx2 by2
    list [dict get $capacitor count] [dict get $plan columns] \
        {*}[lmap key {x1 x2 y1 y2} {format %.2f [dict get $spot $key]}] \
        [format %.2f [expr {$bx2 - $bx1}]] [expr {$bx1 > [dict get $spot x1] && $bx2 < [dict get $spot x2]}] \
        [format %.2f $by2]
} -result {55 8 0.00 31.83 186.22 218.39 6.00 1 218.39}

test layout-top-spot-full "a last row that is full leaves no place for the comparator" -body {
    set plan [::hakdropsizer::layout_capacitor::floorplan $kit [dict replace $capacitor count 56]]
    list [dict get $plan columns] [dict get $plan rows] [::testing::message {::hakdropsizer::layout_top::spot $plan}]
} -result {8 7 {layout_top: the capacitor's last row is full, so it leaves no place for the comparator}}

# rects blocked at 0.14 um around them: 0 to 1.14 and 1.86 to 3.14 um
test layout-top-free-band "a band is found between two rects in either order, above them when it does not fit between, and beside a rect out of its span" -body {
    set pair {{0 0 10 1} {0 2 10 3}}
    set bands [list [::hakdropsizer::layout_top::free_band $pair 0 10 0 5 0.5] \
        [::hakdropsizer::layout_top::free_band [lreverse $pair] 0 10 0 5 0.5] \
        [::hakdropsizer::layout_top::free_band $pair 0 10 0 5 1.0] \
        [::hakdropsizer::layout_top::free_band [lreverse $pair] 0 10 0 5 1.0] \
        [::hakdropsizer::layout_top::free_band {{20 0 30 5}} 0 10 0 5 0.5]]
    lmap band $bands {format %.3f $band}
} -result {1.140 1.140 3.140 3.140 0.000}

test layout-top-free-band-none "no band that fits fails, in either order of the rects" -body {
    set pair {{0 0 10 1} {0 2 10 3}}
    list [::testing::message {::hakdropsizer::layout_top::free_band $pair 0 10 0 3 1.0}] \
        [::testing::message {::hakdropsizer::layout_top::free_band [lreverse $pair] 0 10 0 3 1.0}]
} -result [lrepeat 2 {layout_top: no free met1 band of 1.0 um across 0 to 10 um between 0 and 3 um}]

test layout-top-mag-geometry "the built comparator's .mag gives every port label and an extent" -body {
    set geometry [::hakdropsizer::layout_top::mag_geometry [file join $build dldo_comparator.mag]]
    lassign [dict get $geometry box] x1 y1 x2 y2
    list [lmap port {clk inp inn outp outn vccd vss} {dict exists $geometry labels $port}] [expr {$x2 > $x1 && $y2 > $y1}] \
        [lindex [dict get $geometry labels inn] 0]
} -result {{1 1 1 1 1 1 1} 1 metal2}

test layout-top-mag-geometry-errors "a missing .mag, one without a rect and one with a garbled rect fail" -body {
    set folder [::testing::scratch layout-top-cases]
    list [::testing::message {::hakdropsizer::layout_top::mag_geometry [file join $folder none.mag]}] \
        [::testing::message {::hakdropsizer::layout_top::mag_geometry [file join $cases no_rect.mag]}] \
        [::testing::message {::hakdropsizer::layout_top::mag_geometry [file join $cases garbled_rect.mag]}]
} -match glob -result {{layout_top: the cell's layout */none.mag can't be read} {layout_top: */no_rect.mag holds no shapes} {layout_top: a shape in */garbled_rect.mag can't be read: rect 0 0 10}}

test layout-top-ports "the built dldo labels its seven ports on metal in the cell's port order" -body {
    mag_ports [file join $build dldo.mag]
} -result {{vin metal2} {vccd metal3} {vss metal3} {vref metal2} {vout metal4} {clk metal2} {rst_n metal1}}

test layout-top-cells "the built dldo places the four cells under their instance names" -body {
    lsort [mag_uses [file join $build dldo.mag]]
} -result {{dldo_capacitor xcapacitor} {dldo_comparator xcomparator} {dldo_controller xcontroller} {dldo_switches xswitches}}

test layout-top-area "the floorplan's width times height is the area that the floorplan report prints" -body {
    set controller [::hakdropsizer::controller::cell $spec $kit]
    set plan [::hakdropsizer::layout_controller::plan $kit $controller]
    set switches [::hakdropsizer::regulator::switches $spec $kit [::hakdropsizer::views::sizing $spec switch]]
    set order [::hakdropsizer::layout_switches::interleave [dict size [dict get $plan outputs]] [dict get $controller rows]]
    set row [::hakdropsizer::layout_switches::floorplan $kit $switches [dict get $plan quarter] $order]
    set top [::hakdropsizer::layout_top::floorplan $kit $plan $row [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor] \
        [::hakdropsizer::layout_top::mag_geometry [file join $build dldo_comparator.mag]]]
    set area [format %.0f [expr {[dict get $top width] * [dict get $top height]}]]
    set line [format "whole regulator dldo: %.2f x %.2f um, %s um2," [dict get $top width] [dict get $top height] $area]
    set report [::hakdropsizer::views::read_text [file join $build floorplan.rpt]]
    list $area [expr {[string first $line $report] >= 0}]
} -result {58367 1}

# The floorplan's inputs as the layout builds them, with the controller's
# plan given
proc floorplan_with {controller_plan} {
    set controller [::hakdropsizer::controller::cell $::spec $::kit]
    set switches [::hakdropsizer::regulator::switches $::spec $::kit [::hakdropsizer::views::sizing $::spec switch]]
    set order [::hakdropsizer::layout_switches::interleave [dict size [dict get $controller_plan outputs]] [dict get $controller rows]]
    set row [::hakdropsizer::layout_switches::floorplan $::kit $switches [dict get $controller_plan quarter] $order]
    ::hakdropsizer::layout_top::floorplan $::kit $controller_plan $row \
        [::hakdropsizer::layout_capacitor::floorplan $::kit $::capacitor] \
        [::hakdropsizer::layout_top::mag_geometry [file join $::build dldo_comparator.mag]]
}

test layout-top-rst-n-column "the controller's rst_n on its met2 column is drawn; a label on met1 at the controller's edge fails" -body {
    set plan [::hakdropsizer::layout_controller::plan $kit [::hakdropsizer::controller::cell $spec $kit]]
    set good [expr {[lsearch -index 0 [dict get [floorplan_with $plan] labels] rst_n] >= 0}]
    set labels [lmap label [dict get $plan labels] {expr {[lindex $label 0] eq "rst_n" ? [lreplace $label 1 1 m1] : $label}}]
    dict set plan labels $labels
    list $good [::testing::message {floorplan_with $plan}]
} -result {1 {layout_top: the controller's rst_n label lies on m1, not on a met2 column}}

# The built LEF without its first line, as Magic wrote it, and the same
# with one change
proc lef_case {name {from {}} {to {}}} {
    set lines [lrange [split [::hakdropsizer::views::read_text [file join $::testing::root sky130 dldo.lef]] \n] 1 end]
    set text [join $lines \n]
    if {$from ne ""} {
        set text [regsub -line $from $text $to]
    }
    ::testing::write [file join [::testing::scratch lef-$name] dldo.lef] $text
}

set top [::hakdropsizer::regulator::cell $spec $kit [::hakdropsizer::views::sizing $spec switch] $capacitor]

test layout-top-lef "the committed LEF is the built one: seven pins of the ports' directions, headed by its command, the rest hidden under obstructions" -body {
    set text [::hakdropsizer::layout_top::lef_view [lef_case good] $top "hakdropsizer layout from dldo_sky130.tcl"]
    list [string equal $text [::hakdropsizer::views::read_text [file join $::testing::root sky130 dldo.lef]]] \
        [regexp -all -line {^  PIN } $text] [regexp -all -line {^  OBS$} $text] [lindex [split $text \n] 0]
} -result {1 7 1 {# Written by hakdropsizer layout from dldo_sky130.tcl: Magic's lef write -hide of dldo}}

test layout-top-lef-errors "a missing LEF, a missing pin, a pin of another direction, a pin that is no port, no size and a cut file fail" -body {
    set command "hakdropsizer layout"
    list [::testing::message {::hakdropsizer::layout_top::lef_view [file join [::testing::scratch lef-none] dldo.lef] $top $command}] \
        [::testing::message {::hakdropsizer::layout_top::lef_view [lef_case no-pin {^(\s*)(PIN|END) rst_n$} {\1\2 reset}] $top $command}] \
        [::testing::message {::hakdropsizer::layout_top::lef_view [lef_case direction {^(\s*DIRECTION) OUTPUT ;} {\1 INOUT ;}] $top $command}] \
        [::testing::message {::hakdropsizer::layout_top::lef_view [lef_case no-size {^\s*SIZE .*$} {}] $top $command}] \
        [::testing::message {::hakdropsizer::layout_top::lef_view [lef_case cut {^END LIBRARY$} {}] $top $command}]
} -match glob -result {{layout_top: Magic wrote no LEF at */lef-none/dldo.lef} {layout_top: the LEF */lef-no-pin/dldo.lef has no pin rst_n} {layout_top: the LEF */lef-direction/dldo.lef gives the pin vout no shape or not the direction OUTPUT} {layout_top: the LEF */lef-no-size/dldo.lef gives no size of dldo} {layout_top: the LEF */lef-cut/dldo.lef is not one whole macro dldo}}

test layout-top-lef-extra-pin "a pin that is no port of dldo fails" -body {
    set text [lef_case extra-pin {^  PIN clk$} "  PIN test\n    DIRECTION INPUT ;\n    PORT\n      LAYER met2 ;\n        RECT 0 0 1 1 ;\n    END\n  END test\n  PIN clk"]
    ::testing::message {::hakdropsizer::layout_top::lef_view $text $top "hakdropsizer layout"}
} -match glob -result {layout_top: the LEF */lef-extra-pin/dldo.lef has pins that are no ports of dldo: test}
