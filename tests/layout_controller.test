# The controller's layout: its placement, taps, wiring layers and the
# inputs that must stop it
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set build [file join $::testing::root build [dict get $spec name]]
set controller [::hakdropsizer::controller::cell $spec $kit]
set plan [::hakdropsizer::layout_controller::plan $kit $controller]

# The controller with one instance changed by a script on its dict
proc changed {script} {
    set cell $::controller
    set instances {}
    foreach instance [dict get $cell instances] {
        set result [apply [list {instance} $script] $instance]
        if {$result ne ""} {
            lappend instances $result
        }
    }
    dict set cell instances $instances
    return $cell
}

# A kit whose cell abstracts are another file
proc kit_with_lef {path} {
    set kit $::kit
    dict set kit stdcells lef $path
    return $kit
}

test layout-controller-placement "every instance of the schematic is placed once, the slices in bit order along their rows" -body {
    set seen {}
    set order ok
    dict for {row content} [dict get $plan rows] {
        set last -1
        foreach member [dict get $content instances] {
            lassign $member name macro x
            if {[string match tap* $name]} {
                continue
            }
            lappend seen $name
            if {[regexp {^xflop(\d+)$} $name -> bit]} {
                if {$bit != $last + 1 && !($last == -1 && $bit == $row * 16)} {
                    set order "xflop$bit after xflop$last in row $row"
                }
                set last $bit
            }
        }
    }
    set wanted [lsort [lmap instance [dict get $controller instances] {dict get $instance name}]]
    list [expr {[lsort $seen] eq $wanted}] [llength $seen] [llength [lsort -unique $seen]] $order
} -result {1 162 162 ok}

test layout-controller-taps "no cell lies more than 14 um from a tap, and the slices repeat at one pitch" -body {
    list [expr {[dict get $plan tap_distance] <= 14.0}] [format %.2f [dict get $plan period]]
} -result {1 14.26}

test layout-controller-tap-limit "a row whose cell ends 14.01 um from its tap fails, and one at 13.99 um passes" -body {
    set library [::hakdropsizer::layout_controller::kit_cells $kit $controller]
    set tap [dict get $library tap]
    set prefix [dict get $library prefix]
    # a tap at 0 and one cell that ends the distance past it
    set results {}
    foreach end {14.01 13.99} {
        set macros [dict get $library macros]
        dict set macros wide [dict create width $end height 2.72 pins {} obstructions {}]
        set test_library [dict replace $library macros $macros]
        set rows [dict create 0 [dict create instances [list [list t1 $tap 0.0] [list c1 wide 0.46]] width [expr {$end + 0.46}]]]
        lappend results [::testing::message {::hakdropsizer::layout_controller::check_taps $rows $test_library}]
    }
    set results
} -result {{a cell of the controller lies 14.010 um from its nearest tap, more than 14.0 um} {no error}}

test layout-controller-tap-order "the furthest cell is found whichever of two rows holds it" -body {
    set library [::hakdropsizer::layout_controller::kit_cells $kit $controller]
    set tap [dict get $library tap]
    set macros [dict get $library macros]
    dict set macros near [dict create width 3.0 height 2.72 pins {} obstructions {}]
    dict set macros far [dict create width 9.0 height 2.72 pins {} obstructions {}]
    set library [dict replace $library macros $macros]
    set near [dict create instances [list [list t1 $tap 0.0] [list c1 near 0.46]] width 3.46]
    set far [dict create instances [list [list t2 $tap 0.0] [list c2 far 0.46]] width 9.46]
    list [::hakdropsizer::layout_controller::tap_distance [dict create a $near b $far] $library] \
        [::hakdropsizer::layout_controller::tap_distance [dict create a $far b $near] $library]
} -result {9.0 9.0}

test layout-controller-outputs "each register output leaves at the top edge in its own column, a quarter slice from the next bit up the column" -body {
    set outputs [dict get $plan outputs]
    set xs {}
    for {set position 0} {$position < 64} {incr position} {
        set bit [expr {($position % 4) * 16 + $position / 4}]
        lappend xs [lindex [dict get $outputs gate$bit] 1]
    }
    set steps [lsort -unique [lmap a [lrange $xs 0 end-1] b [lrange $xs 1 end] {format %.3f [expr {$b - $a}]}]]
    list [dict size $outputs] $steps
} -result {64 3.565}

test layout-controller-missing-slice "a controller without the mux of slice 5 can't be placed" -body {
    ::testing::message {::hakdropsizer::layout_controller::plan $kit [changed {
        expr {[dict get $instance name] eq "xmux5" ? "" : $instance}
    }]}
} -result {the controller has no instance xmux5 for slice 5}

test layout-controller-repeated "a controller with an instance named twice can't be placed" -body {
    set cell $controller
    dict set cell instances [concat [dict get $cell instances] [lrange [dict get $cell instances] 0 0]]
    ::testing::message {::hakdropsizer::layout_controller::placement $kit $cell [::hakdropsizer::layout_controller::kit_cells $kit $controller]}
} -result {the controller has two instances named xtie}

test layout-controller-garbled-cell "an instance of a kit cell that the abstracts do not hold can't be placed" -body {
    ::testing::message {::hakdropsizer::layout_controller::plan $kit [changed {
        if {[dict get $instance name] eq "xready"} {
            dict set instance cell or2_x
        }
        return $instance
    }]}
} -match glob -result {the kit's cell abstracts */sky130_fd_sc_hd.lef have no macro sky130_fd_sc_hd__or2_x}

test layout-controller-missing-lef "missing cell abstracts stop the layout" -body {
    ::testing::message {::hakdropsizer::layout_controller::plan [kit_with_lef /nonexistent/cells.lef] $controller}
} -result {the kit's cell abstracts /nonexistent/cells.lef can't be read}

test layout-controller-garbled-lef "a garbled rectangle in the cell abstracts stops the layout" -body {
    set lef [::testing::write [file join [::testing::scratch garbled-lef] cells.lef] [string map {"RECT 1.990 0.255 2.265 1.415" "RECT 1.990 0.255 2.26x 1.415"} \
        [::hakdropsizer::views::read_text [dict get $kit stdcells lef]]]]
    ::testing::message {::hakdropsizer::layout_controller::plan [kit_with_lef $lef] $controller}
} -match glob -result {a rectangle of sky130_fd_sc_hd__mux2_1 in */cells.lef can't be read: *}

test layout-controller-unlabelled-port "a port that the layout gives no label stops the script" -body {
    set cell $controller
    dict set cell ports extra in
    ::testing::message {::hakdropsizer::layout_controller::script $kit $cell $plan [::testing::scratch unlabelled]}
} -result {the port extra of dldo_controller has no label in its layout}

test layout-controller-layers "the built controller draws nothing on via2, met3 or above" -body {
    ::hakdropsizer::layout_cells::upper_metal $kit [file join $build dldo_controller.gds]
} -result {}

test layout-controller-layers-found "a GDS with a met3 shape is caught" -body {
    set folder [::testing::scratch layers-found]
    set script [::testing::write [file join $folder met3.tcl] [join [list \
        [list cd $folder] "load met3 -silent" "box values 0 0 2um 2um" "paint m3" "save met3" "gds write met3" "quit -noprompt"] \n]\n]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder met3
    ::hakdropsizer::layout_cells::upper_metal $kit [file join $folder met3.gds]
} -result {70/20}

test layout-controller-gds-garbled "a missing or cut-off GDS file fails the layer check" -body {
    set folder [::testing::scratch gds-garbled]
    set channel [open [file join $build dldo_controller.gds] rb]
    set data [read $channel]
    close $channel
    set cut [file join $folder cut.gds]
    set channel [open $cut wb]
    puts -nonewline $channel [string range $data 0 [expr {[string length $data] / 2 + 1}]]
    close $channel
    list [::testing::message {::hakdropsizer::layout_cells::gds_layers [file join $folder none.gds]}] \
        [string match "the GDS file * ??* *" [::testing::message {::hakdropsizer::layout_cells::gds_layers $cut}]]
} -match glob -result {{the GDS file */none.gds can't be read} 1}

test layout-controller-floorplan "the controller and the switch row stacked fit the capacitor's outline for 100 pF, and an outline 0.01 um smaller either way does not hold them" -body {
    set capacitor [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]
    set outline [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor]
    set switches [::hakdropsizer::regulator::switches $spec $kit [::hakdropsizer::views::sizing $spec switch]]
    set row [::hakdropsizer::layout_switches::floorplan $kit $switches [dict get $plan quarter] [::hakdropsizer::layout_switches::interleave 64 4]]
    set floor [::hakdropsizer::views::floorplan $plan $row $outline]
    set narrow [dict replace $outline width [expr {[dict get $floor width] - 0.01}]]
    set low [dict replace $outline height [expr {[dict get $floor height] - 0.01}]]
    set exact [dict replace $outline width [dict get $floor width] height [dict get $floor height]]
    list [dict get $floor fits] [dict get [::hakdropsizer::views::floorplan $plan $row $narrow] fits] \
        [dict get [::hakdropsizer::views::floorplan $plan $row $low] fits] [dict get [::hakdropsizer::views::floorplan $plan $row $exact] fits]
} -result {1 0 0 1}

test layout-controller-outline "the capacitor's grid is the units' at the kit generator's spacing and surround" -body {
    # 55 units of 29.97 um in 8 columns and 7 rows, 1.2 um apart, 0.2 um of plate around
    set outline [::hakdropsizer::capacitor::footprint $kit [dict create count 55 side 29.97]]
    list [dict get $outline columns] [dict get $outline rows] [format %.2f [dict get $outline width]] [format %.2f [dict get $outline height]]
} -result {8 7 248.56 217.39}

test layout-controller-outline-generator "a kit generator without its spacing fails the outline" -body {
    set path [::testing::write [file join [::testing::scratch outline] generator.tcl] "proc sky130::sky130_fd_pr__cap_mim_m3_1_draw {parameters} {\n    set newdict \[dict create bot_surround 0.2\]\n}\n"]
    set other $kit
    dict set other mim generator $path
    ::testing::message {::hakdropsizer::capacitor::footprint $other [dict create count 55 side 29.97]}
} -match glob -result {the procedure sky130::sky130_fd_pr__cap_mim_m3_1_draw in */generator.tcl gives no cap_spacing}
