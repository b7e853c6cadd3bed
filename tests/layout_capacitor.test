# The capacitor array's layout: its grid, its unit count shared with the
# schematic, and the inputs that must stop it
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set capacitor [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]

test layout-capacitor-grid "every unit is placed once, row by row from the bottom left, on the drawn pitch" -body {
    set plan [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor]
    set units [dict get $plan units]
    set wrong {}
    foreach unit $units {
        set index [dict get $unit index]
        set column [expr {$index % 8}]
        set row [expr {$index / 8}]
        set x [expr {15.915 + $column * 31.83}]
        set y [expr {15.185 + $row * 31.17}]
        if {[dict get $unit column] != $column || [dict get $unit row] != $row
                || abs([dict get $unit x] - $x) > 1e-6 || abs([dict get $unit y] - $y) > 1e-6} {
            lappend wrong $index
        }
    }
    list [llength $units] [expr {[lsort -integer -unique [lmap unit $units {dict get $unit index}]] eq [::hakdropsizer::regulator::bits 55]}] \
        $wrong [format %.2f [dict get $plan width]] [format %.2f [dict get $plan height]]
} -result {55 1 {} 254.64 221.39}

test layout-capacitor-count "the schematic and the layout take the same unit count, and half the count gives half the units" -body {
    set cell [::hakdropsizer::regulator::capacitors $kit $capacitor]
    set half [dict replace $capacitor count [expr {[dict get $capacitor count] / 2}]]
    set plan [::hakdropsizer::layout_capacitor::floorplan $kit $half]
    list [llength [dict get $cell instances]] [llength [dict get [::hakdropsizer::regulator::capacitors $kit $half] instances]] \
        [llength [dict get $plan units]] [dict get $plan columns] [dict get $plan rows]
} -result {55 27 27 6 5}

test layout-capacitor-garbled "a unit count or side that is no positive number stops the layout" -body {
    list [::testing::message {::hakdropsizer::layout_capacitor::floorplan $kit [dict replace $capacitor count 0]}] \
        [::testing::message {::hakdropsizer::layout_capacitor::floorplan $kit [dict replace $capacitor count 5x]}] \
        [::testing::message {::hakdropsizer::layout_capacitor::floorplan $kit [dict replace $capacitor side -3]}]
} -result {{layout_capacitor: the unit count '0' is not a positive number} {layout_capacitor: the unit count '5x' is not a positive number} {layout_capacitor: the unit side '-3' is not a positive length}}

test layout-capacitor-layers "the built array draws its plates on met3 and met4 and nothing above met4" -body {
    set layers [::hakdropsizer::layout_cells::gds_layers [file join $build dldo_capacitor.gds]]
    list [expr {"70/20" in $layers}] [expr {"71/20" in $layers}] [lmap entry $layers {expr {[lindex [split $entry /] 0] == 72 ? $entry : [continue]}}]
} -result {1 1 {}}

test layout-capacitor-run "a layout of half the units writes its GDS" -body {
    set folder [::testing::scratch capacitor-half]
    set half [dict replace $capacitor count 27]
    set cell [::hakdropsizer::regulator::capacitors $kit $half]
    set script [::testing::write [file join $folder dldo_capacitor_layout.tcl] [::hakdropsizer::layout_capacitor::script $kit $cell $half $folder]]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_capacitor
    file exists [file join $folder dldo_capacitor.gds]
} -result 1
