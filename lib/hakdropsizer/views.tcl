# Views of a target: xschem schematics, symbol and benches, their netlists,
# and the Magic layout
namespace eval ::hakdropsizer::views {
    variable slots {XDL 0 XA1 1 XB1 2 XB2 3 XA2 4 XDR 5}
}

# Write a file whole or not at all, so a failed step leaves the old one
proc ::hakdropsizer::views::write_file {path text} {
    file mkdir [file dirname $path]
    set temporary $path.part
    set channel [open $temporary w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $temporary $path
}

# The sizing of a target, or one part of it
proc ::hakdropsizer::views::sizing {spec {part {}}} {
    set path [file join [::hakdropsizer::target::build_dir $spec] sizing.tcl]
    if {![file exists $path]} {
        error "there is no sizing at $path: run hakdropsizer size first"
    }
    set sizing [::hakdropsizer::target::read_dict $path sizing]
    if {![dict exists $sizing kit] || [dict get $sizing kit] ne [dict get $spec kit]} {
        error "sizing $path is not one of kit [dict get $spec kit]: run hakdropsizer size again"
    }
    set wanted [list $part]
    if {$part eq ""} {
        set wanted {comparator switch}
    }
    foreach name $wanted {
        if {![dict exists $sizing $name]} {
            error "sizing $path holds no $name sizing: run hakdropsizer size"
        }
    }
    if {$part eq ""} {
        return $sizing
    }
    dict get $sizing $part
}

# Folder of the committed views of a kit
proc ::hakdropsizer::views::view_dir {kit} {
    file join $::hakdropsizer::root [dict get $kit name]
}

proc ::hakdropsizer::views::write {spec kit} {
    set size [sizing $spec comparator]
    set cell [::hakdropsizer::circuit::comparator $kit $size]
    set views [view_dir $kit]
    set build [::hakdropsizer::target::build_dir $spec]
    set command "hakdropsizer views from [file tail [dict get $spec path]]"

    write_file [file join $views dldo_comparator.sch] [::hakdropsizer::xschem::schematic $kit $cell $command]
    write_file [file join $views dldo_comparator.sym] [::hakdropsizer::xschem::symbol $cell $command]
    foreach {name body} [::hakdropsizer::benches::testbenches $spec $kit [file join $views dldo_comparator.sym]] {
        write_file [file join $views $name.sch] [::hakdropsizer::xschem::testbench $name $command $body]
    }

    foreach name {dldo_comparator comparator_offset comparator_noise comparator_noise_static} {
        ::hakdropsizer::xschem::netlist [file join $views $name.sch] [file join $build $name.spice.part]
        file rename -force [file join $build $name.spice.part] [file join $build $name.spice]
        puts "wrote [file join $views $name.sch] and [file join $build $name.spice]"
    }
    regulator $spec $kit
}

# The controller, the switch row, the capacitor, the top cell and its
# benches. The top cell's netlist carries the subcircuits of the
# comparator, the controller, the switch row and the capacitor after its
# own; the kit's cells come from the kit.
proc ::hakdropsizer::views::regulator {spec kit} {
    set views [view_dir $kit]
    set build [::hakdropsizer::target::build_dir $spec]
    set command "hakdropsizer views from [file tail [dict get $spec path]]"

    set controller [::hakdropsizer::controller::cell $spec $kit]
    write_file [file join $views dldo_controller.sch] [::hakdropsizer::controller::schematic $kit $controller $command]
    write_file [file join $views dldo_controller.sym] [::hakdropsizer::xschem::symbol $controller $command]
    write_file [file join $build stdcells.spice] [::hakdropsizer::stdcells::library $kit $controller]

    set switches [::hakdropsizer::regulator::switches $spec $kit [sizing $spec switch]]
    write_file [file join $views dldo_switches.sch] [::hakdropsizer::regulator::schematic $kit $switches {} $command]
    write_file [file join $views dldo_switches.sym] [::hakdropsizer::xschem::symbol $switches $command]

    set capacitor [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]
    set capacitors [::hakdropsizer::regulator::capacitors $kit $capacitor]
    write_file [file join $views dldo_capacitor.sch] [::hakdropsizer::regulator::schematic $kit $capacitors {} $command]
    write_file [file join $views dldo_capacitor.sym] [::hakdropsizer::xschem::symbol $capacitors $command]

    set top [::hakdropsizer::regulator::cell $spec $kit [sizing $spec switch] $capacitor]
    set symbols [dict create comparator [file join $views dldo_comparator.sym] controller [file join $views dldo_controller.sym] \
        switches [file join $views dldo_switches.sym] capacitors [file join $views dldo_capacitor.sym]]
    write_file [file join $views dldo.sch] [::hakdropsizer::regulator::schematic $kit $top $symbols $command]
    write_file [file join $views dldo.sym] [::hakdropsizer::xschem::symbol $top $command]
    set model [::hakdropsizer::verilog_model::parameters $spec]
    write_file [file join $views dldo_parameters.vh] [::hakdropsizer::verilog_model::parameter_file $model $command]
    write_file [file join $views dldo.v] [::hakdropsizer::verilog_model::model $command]

    set benches {regulation dropout startup register_timing}
    foreach name $benches {
        set bench [::hakdropsizer::${name}::testbench $spec $kit [file join $views dldo.sym]]
        write_file [file join $views $name.sch] [::hakdropsizer::xschem::testbench $name $command $bench]
    }

    foreach name [list dldo_controller dldo_switches dldo_capacitor {*}$benches] {
        ::hakdropsizer::xschem::netlist [file join $views $name.sch] [file join $build $name.spice.part]
        file rename -force [file join $build $name.spice.part] [file join $build $name.spice]
    }
    ::hakdropsizer::xschem::netlist [file join $views dldo.sch] [file join $build dldo.spice.part]
    set text [read_text [file join $build dldo.spice.part]]
    foreach name {dldo_controller dldo_switches dldo_capacitor dldo_comparator} {
        append text \n [read_text [file join $build $name.spice]]
    }
    write_file [file join $build dldo.spice] $text
    file delete [file join $build dldo.spice.part]
    puts "wrote [file join $views dldo.sch], [file join $views dldo_controller.sch] and [file join $build dldo.spice]"
}

proc ::hakdropsizer::views::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The layout in build/NAME, or in another folder with other slots of the
# input quad (the tests move units); only "comparator" draws that cell alone
proc ::hakdropsizer::views::layout {spec kit {place {}} {folder {}} {only {}}} {
    variable slots
    set size [sizing $spec comparator]
    set cell [::hakdropsizer::circuit::comparator $kit $size]
    if {$folder eq ""} {
        set folder [::hakdropsizer::target::build_dir $spec]
    }
    if {$place eq ""} {
        set place $slots
    }
    file mkdir $folder
    set script [file join $folder dldo_comparator_layout.tcl]
    write_file $script [::hakdropsizer::layout::comparator_script $kit $cell $size $place $folder]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_comparator
    puts "wrote [file join $folder dldo_comparator.gds]"
    if {$place ne $slots || $only eq "comparator"} {
        return
    }

    set controller [::hakdropsizer::controller::cell $spec $kit]
    set plan [::hakdropsizer::layout_controller::plan $kit $controller]
    set script [file join $folder dldo_controller_layout.tcl]
    write_file $script [::hakdropsizer::layout_controller::script $kit $controller $plan $folder]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_controller
    puts "wrote [file join $folder dldo_controller.gds]"

    # the switch row, its gates above the controller's outputs
    set switches [::hakdropsizer::regulator::switches $spec $kit [sizing $spec switch]]
    set pitch [dict get $plan quarter]
    set order [::hakdropsizer::layout_switches::interleave [dict size [dict get $plan outputs]] [dict get $controller rows]]
    set row [::hakdropsizer::layout_switches::floorplan $kit $switches $pitch $order]
    set script [file join $folder dldo_switches_layout.tcl]
    write_file $script [::hakdropsizer::layout_switches::script $kit $switches $pitch $order $folder]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_switches
    puts "wrote [file join $folder dldo_switches.gds]"

    # the capacitor, its unit count shared with the schematic
    set capacitor [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]
    set capacitors [::hakdropsizer::regulator::capacitors $kit $capacitor]
    set script [file join $folder dldo_capacitor_layout.tcl]
    write_file $script [::hakdropsizer::layout_capacitor::script $kit $capacitors $capacitor $folder]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo_capacitor
    puts "wrote [file join $folder dldo_capacitor.gds]"

    # the whole regulator from the four cells
    set top [::hakdropsizer::regulator::cell $spec $kit [sizing $spec switch] $capacitor]
    set top_plan [::hakdropsizer::layout_top::floorplan $kit $plan $row \
        [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor] \
        [::hakdropsizer::layout_top::mag_geometry [file join $folder dldo_comparator.mag]]]
    set script [file join $folder dldo_layout.tcl]
    write_file $script [::hakdropsizer::layout_top::script $kit $top $top_plan $folder]
    ::hakdropsizer::layout_cells::run_magic $kit $script $folder dldo
    set lef [::hakdropsizer::layout_top::lef_view [file join $folder dldo.lef] $top \
        "hakdropsizer layout from [file tail [dict get $spec path]]"]
    write_file [file join $folder dldo.lef] $lef
    write_file [file join [view_dir $kit] dldo.lef] $lef
    puts "wrote [file join $folder dldo.gds] and [file join [view_dir $kit] dldo.lef]"
    set extracted [::hakdropsizer::extraction::run $spec $kit $controller $plan $top $top_plan $folder]
    puts [format "wrote %s: %d resistors, %d capacitors of %.1f pF in all, %d kit nodes named as in the schematic" \
        [dict get $extracted path] [expr {[::tcl::mathop::+ {*}[dict values [dict get $extracted resistors]]] / 2}] \
        [dict get $extracted capacitors] [expr {[dict get $extracted capacitance] * 1e12}] [dict get $extracted renamed]]

    set report [floorplan_report $spec $kit $plan $row $top_plan]
    write_file [file join $folder floorplan.rpt] $report
    puts -nonewline $report
}

# The rows' outline against the capacitor's: the controller and the switch
# row stacked, each as wide as it is drawn
proc ::hakdropsizer::views::floorplan {plan row outline} {
    set controller_width [expr {[dict get $plan right] - [dict get $plan left]}]
    set controller_height [expr {[dict get $plan top] + 0.24}]
    set row_y [dict values [dict get $plan row_y]]
    set width [expr {max($controller_width, [dict get $row width])}]
    set height [expr {$controller_height + [dict get $row height]}]
    dict create controller_width $controller_width controller_height $controller_height \
        row_pitch [expr {[lindex $row_y end] - [lindex $row_y end-1]}] width $width height $height \
        fits [expr {$width <= [dict get $outline width] + 1e-9 && $height <= [dict get $outline height] + 1e-9}]
}

proc ::hakdropsizer::views::floorplan_report {spec kit plan row {top_plan {}}} {
    set capacitor [::hakdropsizer::capacitor::size $kit [dict get $spec cout]]
    set outline [::hakdropsizer::layout_capacitor::floorplan $kit $capacitor]
    set floor [floorplan $plan $row $outline]
    set lines [list "Floorplan of [dict get $spec name], written by hakdropsizer layout" ""]
    lappend lines [format "capacitor: %d units of %s um in %d columns and %d rows with its vout bus, %.2f x %.2f um" \
        [dict get $capacitor count] [dict get $capacitor side] [dict get $outline columns] [dict get $outline rows] \
        [dict get $outline width] [dict get $outline height]]
    lappend lines [format "controller: %.2f x %.2f um, slice pitch %.3f um, row pitch %.3f um, no cell further than %.2f um from a tap" \
        [dict get $floor controller_width] [dict get $floor controller_height] [dict get $plan period] \
        [dict get $floor row_pitch] [dict get $plan tap_distance]]
    lappend lines [format "switch row: %.2f x %.2f um, unit pitch %.3f um" [dict get $row width] [dict get $row height] [dict get $row pitch]]
    lappend lines [format "rows under the capacitor: %.2f x %.2f um, %s" [dict get $floor width] [dict get $floor height] \
        [expr {[dict get $floor fits] ? "inside its outline" : "outside its outline"}]]
    if {[llength $top_plan]} {
        lappend lines [format "whole regulator dldo: %.2f x %.2f um, %.0f um2, the comparator in the array's empty place at %.2f, %.2f um" \
            [dict get $top_plan width] [dict get $top_plan height] [expr {[dict get $top_plan width] * [dict get $top_plan height]}] \
            {*}[dict get $top_plan comparator]]
    }
    lappend lines ""
    join $lines \n
}

proc ::hakdropsizer::views::sizing_report {spec kit result} {
    set study [dict get $result study]
    set chosen [dict get $result chosen]
    set size [dict get $chosen size]
    set comparator [dict get $spec comparator]
    set lines [list "Sizing of [dict get $spec name] on [dict get $kit name], written by hakdropsizer size" ""]
    lappend lines "Matching study: [dict get $study pairs] pairs of [dict get $kit nfet] W [dict get $study test_w] um L [dict get $study test_l] um in one deck, seed [dict get $comparator matching_seed], at tt 27 C"
    lappend lines [format "  pair sigma %.3f mV, mean %.3f mV, matching coefficient %.3f mV um" \
        [expr {[dict get $study sigma_v] * 1e3}] [expr {[dict get $study mean_v] * 1e3}] [expr {[dict get $study avt_vum] * 1e3}]]
    set area [expr {2 * [dict get $size in_w] * [dict get $size in_l]}]
    lappend lines [format "  offset sigma allowed by the VOUT budget: (%s - %s) / 3 = %.2f mV; pair sigma target %.2f mV" \
        [dict get $comparator vout_error_mv] [dict get $comparator mean_error_allowance_mv] \
        [::hakdropsizer::comparator::offset_target $spec] [::hakdropsizer::comparator::pair_target $spec]]
    lappend lines [format "  input device: two units of W %s um L %s um (%.3f um2), pair sigma %.2f mV" \
        [dict get $size in_w] [dict get $size in_l] $area [expr {[dict get $study avt_vum] / sqrt($area) * 1e3}]]
    lappend lines "" "Candidates: estimated noise sqrt(P/2) and decision time at 1 mV, worst of the five corners"
    lappend lines [format "  %-8s %-8s %-10s %-12s %-14s" tail_l cap_l noise_mv decision_ns integration_ps]
    foreach row [dict get $result candidates] {
        lappend lines [format "  %-8s %-8s %-10.3f %-12.3f %-14.1f" [dict get $row size tail_l] [dict get $row size cap_l] \
            [dict get $row noise_mv] [dict get $row decision_ns] [expr {[dict get $row integration_s] * 1e12}]]
    }
    lappend lines "" [format "Chosen: tail L %s um, integration capacitors W %s L %s um, noise %.3f mV (target %s mV, %s), decision %.3f ns (limit %s ns)" \
        [dict get $size tail_l] [dict get $size cap_w] [dict get $size cap_l] [dict get $chosen noise_mv] \
        [dict get $comparator noise_target_mv] [expr {[dict get $chosen target_met] ? "met" : "missed"}] \
        [dict get $chosen decision_ns] [dict get $comparator decision_ns]]
    lappend lines "Device sizes (um): [join [lmap {key value} $size {string cat $key " " $value}] {, }]" ""
    join $lines \n
}

# Magic's flat extraction of the comparator's GDS, for the centroid check
proc ::hakdropsizer::views::extract_flat {spec kit {build {}}} {
    if {$build eq ""} {
        set build [::hakdropsizer::target::build_dir $spec]
    }
    set gds [file join $build dldo_comparator.gds]
    if {![file exists $gds]} {
        error "there is no layout at $gds: run hakdropsizer layout first"
    }
    set folder [file join $build centroid]
    file delete -force $folder
    file mkdir $folder
    write_file [file join $folder extract.tcl] [join [list \
        "gds read [file normalize $gds]" "load dldo_comparator" "flatten dldo_comparator_flat" \
        "load dldo_comparator_flat" "select top cell" "extract all" "quit -noprompt"] \n]\n
    set status [catch {
        exec sh -c "cd '$folder' && exec magic -dnull -noconsole -rcfile '[dict get $kit magicrc]' extract.tcl > extract.log 2>&1 < /dev/null"
    } message]
    set ext [file join $folder dldo_comparator_flat.ext]
    if {$status || ![file exists $ext]} {
        error "Magic did not extract $gds (see [file join $folder extract.log]): $message"
    }
    return $ext
}
