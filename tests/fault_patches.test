# The planted faults of the switch width and the capacitor count change
# the schematic and the layout together, in a copy of the project
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]

# A copy of the tool with one patch applied, its sizing beside it, and its
# views and layouts built
proc planted {name} {
    set copy [::testing::scratch $name]
    foreach part {bin lib kits specs sky130} {
        file copy [file join $::testing::root $part] [file join $copy $part]
    }
    file mkdir [file join $copy build [dict get $::spec name]]
    file copy [file join $::build sizing.tcl] [file join $copy build [dict get $::spec name] sizing.tcl]
    exec patch -d $copy -p1 -i [file join $::testing::root tests faults $name.patch]
    set ::env(HAKDROPSIZER_RUNS) [file join $copy runs]
    exec tclsh [file join $copy bin hakdropsizer] views
    exec tclsh [file join $copy bin hakdropsizer] layout
    file join $copy build [dict get $::spec name]
}

proc count_lines {path pattern} {
    llength [regexp -all -inline -line $pattern [::hakdropsizer::views::read_text $path]]
}

set runs $::env(HAKDROPSIZER_RUNS)

test fault-half-unit-width "the half-width patch gives units of half the width in the schematic and in the switch row's layout" -body {
    set folder [planted half_unit_width]
    set ::env(HAKDROPSIZER_RUNS) $runs
    set unit [::hakdropsizer::views::sizing $spec switch]
    set half [format %.3f [expr {[dict get $unit w] / 2.0}]]
    set schematic [count_lines [file join $folder dldo_switches.spice] "^XS\\d+ .* W=$half "]
    list $schematic [file exists [file join $folder dldo_switches.gds]] [expr {[string first "w $half " [::hakdropsizer::views::read_text [file join $folder dldo_switches_layout.tcl]]] >= 0}]
} -result {64 1 1}

test fault-half-mim-fingers "the half-capacitor patch gives half the units in the schematic and in the capacitor's layout" -body {
    set folder [planted half_mim_fingers]
    set ::env(HAKDROPSIZER_RUNS) $runs
    list [count_lines [file join $folder dldo_capacitor.spice] {^XC\d+ vout vss }] \
        [count_lines [file join $folder dldo_capacitor_layout.tcl] {^# XC\d+$}] [file exists [file join $folder dldo_capacitor.gds]]
} -result {27 27 1}
