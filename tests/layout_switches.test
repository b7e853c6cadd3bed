# The switch row's layout generator
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set unit [::hakdropsizer::views::sizing $spec switch]
set cell [::hakdropsizer::regulator::switches $spec $kit $unit]
set pitch 3.565
set order [::hakdropsizer::layout_switches::interleave 64 4]

# Layer sections of a .mag file
proc mag_layers {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set layers [regexp -all -inline -line {^<< (\S+) >>$} $text]
    lsort -unique [lmap {match name} $layers {set name}]
}

# Gate labels {x1 y1 x2 y2} in um by port, from the .mag's rlabel lines
proc mag_labels {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale 1.0
    regexp -line {^magscale (\d+) (\d+)$} $text -> numerator denominator
    if {[info exists numerator]} {
        set scale [expr {0.01 * $numerator / $denominator}]
    }
    set labels {}
    foreach {match layer x1 y1 x2 y2 name} [regexp -all -inline -line {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict lappend labels $name [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
    }
    return $labels
}

test switches-placement "every bit is placed once at one pitch, position j holding bit (j % 4) * 16 + j / 4, its gate pin at (j + 0.5) * pitch" -body {
    set plan [::hakdropsizer::layout_switches::floorplan $kit $cell $pitch $order]
    set units [dict get $plan units]
    set bits [lsort -integer [dict keys $units]]
    set misplaced {}
    dict for {bit placed} $units {
        set j [dict get $placed position]
        set gate [dict get $plan gates $bit]
        if {$bit != ($j % 4) * 16 + $j / 4 || abs($gate - ($j + 0.5) * $pitch) > 1e-9
                || abs([dict get $placed x] - $gate) > 0.0025 + 1e-9} {
            lappend misplaced $bit
        }
    }
    set xs [lsort -real [lmap {bit placed} $units {dict get $placed x}]]
    set steps [lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {format %.4f [expr {$b - $a}]}]]
    list [expr {$bits eq [::hakdropsizer::regulator::bits 64]}] $misplaced $steps \
        [format %.3f [dict get $plan width]] [dict get $plan device w] [dict get $plan device l]
} -result [list 1 {} 3.5650 228.160 [dict get $unit w] [dict get $unit l]]

test switches-order-missing "an order without one bit fails and names it" -body {
    ::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell $pitch [lreplace $order 5 5]}
} -result {layout_switches: the order places no unit for bit 17}

test switches-order-repeated "an order with one bit twice fails and names both positions" -body {
    ::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell $pitch [lreplace $order 9 9 0]}
} -result {layout_switches: bit 0 is placed twice, at positions 0 and 9}

test switches-order-garbled "an order entry that is no bit number fails" -body {
    list [::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell $pitch [lreplace $order 3 3 x48]}] \
        [::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell $pitch [lreplace $order 3 3 48.0]}] \
        [::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell $pitch [lreplace $order 3 3 64]}]
} -result {{layout_switches: order entry 'x48' at position 3 is not a bit number} {layout_switches: order entry '48.0' at position 3 is not a bit number} {layout_switches: order entry 64 at position 3 is no unit of the cell}}

test switches-pitch "a pitch off the grid or too small for the units fails" -body {
    list [::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell 3.5625 $order}] \
        [::testing::message {::hakdropsizer::layout_switches::floorplan $kit $cell 2.0 $order}]
} -match glob -result {{layout_switches: pitch 3.5625 um is not a positive multiple of the 0.005 um grid} {layout_switches: pitch 2.0 um is too small for units of W * L * and their stubs, which need * um}}

set folder [::testing::scratch switches-layout]

test switches-layout "a layout run writes the .mag and the GDS, with each gate labelled on met2 at the bottom edge at its pin and vin and vout at both ends" -body {
    set script [::testing::write [file join $folder dldo_switches_layout.tcl] \
        [::hakdropsizer::layout_switches::script $kit $cell $pitch $order $folder]]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_switches
    set plan [::hakdropsizer::layout_switches::floorplan $kit $cell $pitch $order]
    set labels [mag_labels [file join $folder dldo_switches.mag]]
    set wrong {}
    dict for {bit x} [dict get $plan gates] {
        set found [expr {[dict exists $labels gate$bit] ? [dict get $labels gate$bit] : {}}]
        lassign [lindex $found 0] layer x1 y1 x2 y2
        if {[llength $found] != 1 || $layer ne "metal2" || abs($y1) > 1e-9 || abs(($x1 + $x2) / 2.0 - $x) > 1e-9} {
            lappend wrong gate$bit
        }
    }
    foreach name {vin vout} {
        set ends [lsort -real -index 1 [dict get $labels $name]]
        set left [lindex $ends 0]
        set right [lindex $ends end]
        if {[llength $ends] != 2 || [lsort -unique [lmap box $ends {lindex $box 0}]] ne "metal2"
                || abs([lindex $left 1]) > 1e-9 || abs([lindex $right 3] - [dict get $plan width]) > 1e-6} {
            lappend wrong $name
        }
    }
    list [file size [file join $folder dldo_switches.gds]] $wrong
} -match glob -result {[1-9]* {}}

test switches-no-met3 "the written .mag and GDS hold no layer above met2" -body {
    foreach name {dldo_switches.mag dldo_switches.gds} {
        if {![file exists [file join $folder $name]]} {
            error "there is no $name in $folder"
        }
    }
    set allowed {checkpaint nwell pmos pdiff pdiffc nsubdiff nsubdiffcont poly polycont locali viali metal1 via1 metal2 labels properties end}
    set mag [lmap name [mag_layers [file join $folder dldo_switches.mag]] {expr {$name in $allowed ? [continue] : $name}}]
    set gds [file join $folder dldo_switches.gds]
    list $mag [::hakdropsizer::layout_cells::upper_metal $kit $gds] [expr {"69/20" in [::hakdropsizer::layout_cells::gds_layers $gds]}]
} -result {{} {} 1}

test switches-no-gds "the runner fails on a script that writes no GDS" -body {
    set empty [::testing::scratch switches-no-gds]
    set script [::testing::write [file join $empty empty.tcl] "quit -noprompt\n"]
    ::testing::message {::hakdropsizer::layout_cells::run_magic $kit $script $empty dldo_switches}
} -match glob -result "Magic wrote no dldo_switches.gds in *"
