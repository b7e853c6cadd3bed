# Magic layout of the switch row
#
# The unit switches stand in one row at the pitch of the controller's gate
# wires, each gate contacted below its device and carried down to the cell's
# bottom edge on met2. The vout bus covers the devices on met2 and takes
# each drain through a via column, and the vin bus above it is met1 and met2
# joined by vias, which the source stubs reach under vout. An n-tap strip
# along the row, just above the devices, ties the one n-well to every
# source stub.
namespace eval ::hakdropsizer::layout_switches {
    # sizes in um
    variable defaults {
        source_stub 1.2
        drain_stub 0.8
        narrowest_stub 0.4
        pin_width 0.28
        well_edge 0.64
        tap_space 0.3
        tap_height 0.41
        vout_height 20.0
        vin_height 14.0
        wide_space 0.3
        via_margin 0.05
    }
}

# The comparator's grid helpers
interp alias {} ::hakdropsizer::layout_switches::snap {} ::hakdropsizer::layout::snap
interp alias {} ::hakdropsizer::layout_switches::um {} ::hakdropsizer::layout::um

# Positions of the units by bit: four controller rows of sixteen slices
# lie side by side, so position j holds bit (j % rows) * (count / rows) + j / rows
proc ::hakdropsizer::layout_switches::interleave {count rows} {
    if {$count % $rows} {
        error "layout_switches: $count units do not split into $rows rows"
    }
    set order {}
    for {set j 0} {$j < $count} {incr j} {
        lappend order [expr {($j % $rows) * ($count / $rows) + $j / $rows}]
    }
    return $order
}

# Every unit of the cell by bit, with its device size
proc ::hakdropsizer::layout_switches::units {kit cell} {
    set units [dict create]
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        set pins [dict get $instance pins]
        if {[dict get $instance model] ne [dict get $kit pfet]
                || ![regexp {^gate(\d+)$} [dict get $pins g] -> bit]
                || [dict get $pins d] ne "vout" || [dict get $pins s] ne "vin" || [dict get $pins b] ne "vin"} {
            error "layout_switches: $name ([dict get $instance model] $pins) is not a unit switch between vin and vout"
        }
        foreach key {w l} {
            set value [dict get $instance $key]
            if {abs($value * 100.0 - round($value * 100.0)) > 1e-6} {
                error "layout_switches: $key of $name is $value um; the layout needs W and L on a 10 nm grid"
            }
        }
        dict set units [scan $bit %d] [dict create name $name w [dict get $instance w] l [dict get $instance l]]
    }
    if {![dict size $units]} {
        error "layout_switches: [dict get $cell name] has no units"
    }
    set first [lindex [dict values $units] 0]
    dict for {bit unit} $units {
        if {[dict get $unit w] != [dict get $first w] || [dict get $unit l] != [dict get $first l]} {
            error "layout_switches: [dict get $unit name] is W [dict get $unit w] L [dict get $unit l], unlike [dict get $first name]"
        }
    }
    return $units
}

# The order must name every bit once
proc ::hakdropsizer::layout_switches::check_order {units order} {
    set seen [dict create]
    set j 0
    foreach entry $order {
        if {![regexp {^[0-9]+$} $entry]} {
            error "layout_switches: order entry '$entry' at position $j is not a bit number"
        }
        set bit [scan $entry %d]
        if {![dict exists $units $bit]} {
            error "layout_switches: order entry $bit at position $j is no unit of the cell"
        }
        if {[dict exists $seen $bit]} {
            error "layout_switches: bit $bit is placed twice, at positions [dict get $seen $bit] and $j"
        }
        dict set seen $bit $j
        incr j
    }
    set missing [lmap bit [lsort -integer [dict keys $units]] {expr {[dict exists $seen $bit] ? [continue] : $bit}}]
    if {[llength $missing]} {
        error "layout_switches: the order places no unit for bit [join $missing {, }]"
    }
}

# Unit positions, gate pins, well, tap, stubs and buses. The cell spans
# x from 0 to the row's width and y from the ends of the gate pins at 0 to
# the top of the vin bus. The gate of position j lies at (j + 0.5) * pitch.
proc ::hakdropsizer::layout_switches::floorplan {kit cell pitch order} {
    variable defaults
    set grid [dict get $kit grid]
    set units [units $kit $cell]
    check_order $units $order

    # the pitch in grid steps; devices stand on the grid, half a step to
    # the right of the gate line where the pitch is an odd number of steps
    if {![string is double -strict $pitch] || $pitch <= 0 || abs($pitch / $grid - round($pitch / $grid)) > 1e-6} {
        error "layout_switches: pitch $pitch um is not a positive multiple of the $grid um grid"
    }
    set steps [expr {round($pitch / $grid)}]
    set offset [expr {($steps + 1) / 2}]

    # a pin centred on the gate line has its edges on the grid only if its
    # width and the pitch are both odd or both even numbers of steps
    set pin_steps [expr {round([dict get $defaults pin_width] / $grid)}]
    if {($pin_steps - $steps) % 2} {
        incr pin_steps
    }

    set first [lindex [dict values $units] 0]
    set w [dict get $first w]
    set l [dict get $first l]
    set shape [::hakdropsizer::layout::shape p $w $l down]
    set stripe [dict get $shape stripe]
    set half [dict get $shape half]
    set inner [expr {$stripe - 0.115}]
    set source_stub [dict get $defaults source_stub]
    set drain_stub [dict get $defaults drain_stub]
    # longer units narrow both stubs in proportion, on the grid, until
    # they fit the pitch or reach the narrowest stub
    set narrowest [dict get $defaults narrowest_stub]
    while {max(2.0 * $inner + $source_stub + $drain_stub + 0.14, 2.0 * ($inner + $source_stub + 0.07)) > $pitch + 1e-6
            && $drain_stub > $narrowest + 1e-6} {
        set source_stub [snap [expr {$source_stub - 0.03}]]
        set drain_stub [snap [expr {$drain_stub - 0.02}]]
    }
    # the first source stub must also keep half a space from the left edge
    set least [expr {max(2.0 * $half + 0.27, 2.0 * $inner + $source_stub + $drain_stub + 0.14,
        2.0 * ($inner + $source_stub + 0.07))}]
    if {$pitch < $least - 1e-6} {
        error "layout_switches: pitch $pitch um is too small for units of W $w L $l and their stubs, which need [format %.3f $least] um"
    }

    # rows from the bottom up
    set space [dict get $defaults wide_space]
    set gate_y [snap [expr {[dict get $defaults well_edge] + 0.18}]]
    set device_y [snap [expr {$gate_y + [dict get $shape pad]}]]
    set tap_y1 [snap [expr {$device_y + $w / 2.0 + [dict get $defaults tap_space]}]]
    set tap_y2 [snap [expr {$tap_y1 + [dict get $defaults tap_height]}]]
    set vout_y1 [snap [expr {$gate_y + 0.13 + $space}]]
    set vout_y2 [snap [expr {$vout_y1 + [dict get $defaults vout_height]}]]
    set vin_y1 [snap [expr {$vout_y2 + $space}]]
    set vin_y2 [snap [expr {$vin_y1 + [dict get $defaults vin_height]}]]
    set count [llength $order]
    set width [expr {$count * $steps * $grid}]

    # units and gate pins
    set placed [dict create]
    set gates [dict create]
    set j 0
    foreach bit $order {
        set bit [scan $bit %d]
        set x [expr {($j * $steps + $offset) * $grid}]
        set gate_x [expr {($j + 0.5) * $steps * $grid}]
        dict set placed $bit [dict create name [dict get $units $bit name] position $j x $x y $device_y]
        dict set gates $bit $gate_x
        incr j
    }

    # one n-well over the devices and the tap strip
    set left [snap [expr {$offset * $grid - $half - 0.18}]]
    set right [snap [expr {$width - ($steps - $offset) * $grid + $half + 0.18}]]
    set well [list $left [expr {$gate_y - 0.18}] $right [expr {$tap_y2 + 0.18}]]
    set tap [list [expr {$left + 0.18}] $tap_y1 [expr {$right - 0.18}] $tap_y2]

    set buses [dict create \
        vout [dict create layers {m2} x1 0.0 y1 $vout_y1 x2 $width y2 $vout_y2 \
            width [snap [expr {$vout_y2 - $vout_y1}]] length $width] \
        vin [dict create layers {m1 m2} x1 0.0 y1 $vin_y1 x2 $width y2 $vin_y2 \
            width [snap [expr {$vin_y2 - $vin_y1}]] length $width]]

    dict create width $width height $vin_y2 pitch $pitch grid $grid \
        device [dict create model [dict get $kit pfet] w $w l $l shape $shape] \
        units $placed gates $gates \
        pin [dict create width [expr {$pin_steps * $grid}] y1 0.0 y2 $gate_y] \
        gate_y $gate_y well $well tap $tap buses $buses \
        stubs [dict create source $source_stub drain $drain_stub inner $inner]
}

# The devices from the kit's generator, one cell placed at every unit and
# flattened
proc ::hakdropsizer::layout_switches::placement {kit plan} {
    set shape [dict get $plan device shape]
    set parameters [list w [dict get $plan device w] l [dict get $plan device l] m 1 nf 1 guard 0 \
        topc 0 botc 1 viasrc 100 viadrn 100 viagate 100 \
        diffcov 100 polycov 100 gate_to_polycont [dict get $shape contact]]
    set lines [list "set cell \[magic::gencell_makecell sky130::[dict get $kit pfet] $parameters\]"]
    set lift [expr {([dict get $shape top] - [dict get $shape bottom]) / 2.0}]
    set first 1
    dict for {bit unit} [dict get $plan units] {
        set x [dict get $unit x]
        set y [expr {[dict get $unit y] + $lift}]
        lappend lines "# [dict get $unit name]" \
            "set instance \[getcell \$cell child 0 0 parent [um $x] [um $y]\]"

        # the generator reports a failed draw only on stderr and leaves
        # the cell empty
        if {$first} {
            lappend lines "lassign \[box values\] x1 y1 x2 y2" \
                "if \{\$x2 - \$x1 < 2 || \$y2 - \$y1 < 2\} \{error \"the kit's generator drew no device in \$cell\"\}"
            set first 0
        }
        lappend lines "flatten -doinplace \$instance"
    }
    return $lines
}

# The n-well, the tap strip with its licon row, and an mcon at every
# source stub that crosses the strip. The li runs on to the first source
# stub, which reaches past the well.
proc ::hakdropsizer::layout_switches::well {plan} {
    set paint [dict create nwell [list [dict get $plan well]] mcon {}]
    lassign [dict get $plan tap] x1 y1 x2 y2
    set contact_y1 [expr {$y1 + 0.12}]
    set contact_y2 [expr {$y2 - 0.12}]
    set li_x1 [expr {$x1 + 0.04}]
    dict for {bit unit} [dict get $plan units] {
        lassign [stub $plan $unit source] stub_x1 stub_x2
        dict lappend paint mcon [list [expr {$stub_x1 + 0.06}] $contact_y1 [expr {$stub_x2 - 0.06}] $contact_y2]
        set li_x1 [expr {min($li_x1, $stub_x1 + 0.06)}]
    }
    dict set paint nsd [list [list $x1 $y1 $x2 $y2]]
    dict set paint li [list [list $li_x1 $contact_y1 [expr {$x2 - 0.04}] $contact_y2]]
    dict set paint nsc [list [list [expr {$x1 + 0.12}] $contact_y1 [expr {$x2 - 0.12}] $contact_y2]]
    return $paint
}

# The x span of a unit's source or drain stub, whose inner edge is that of
# the contact's met1
proc ::hakdropsizer::layout_switches::stub {plan unit which} {
    set x [dict get $unit x]
    set inner [dict get $plan stubs inner]
    set width [dict get $plan stubs $which]
    if {$which eq "source"} {
        list [expr {$x - $inner - $width}] [expr {$x - $inner}]
    } else {
        list [expr {$x + $inner}] [expr {$x + $inner + $width}]
    }
}

# Gate pins, stubs and buses by layer
proc ::hakdropsizer::layout_switches::routing {plan} {
    variable defaults
    set margin [dict get $defaults via_margin]
    set paint [dict create m1 {} m2 {} via1 {}]
    set half_pin [expr {[dict get $plan pin width] / 2.0}]
    set gate_y [dict get $plan gate_y]
    set low [expr {[dict get $plan device w] / -2.0}]
    set vout [dict get $plan buses vout]
    set vin [dict get $plan buses vin]

    dict for {bit unit} [dict get $plan units] {
        set x [dict get $unit x]
        set y [dict get $unit y]

        # gate: a via on the poly contact's met1 and the pin wire down to
        # the bottom edge
        dict lappend paint via1 [list [expr {$x - 0.13}] [expr {$gate_y - 0.13}] [expr {$x + 0.13}] [expr {$gate_y + 0.13}]]
        dict lappend paint m1 [list [expr {$x - 0.13}] [expr {$gate_y - 0.18}] [expr {$x + 0.13}] [expr {$gate_y + 0.18}]]
        dict lappend paint m2 [list [expr {$x - 0.18}] [expr {$gate_y - 0.13}] [expr {$x + 0.18}] [expr {$gate_y + 0.13}]]
        set gate_x [dict get $plan gates $bit]
        dict lappend paint m2 [list [expr {$gate_x - $half_pin}] 0.0 [expr {$gate_x + $half_pin}] $gate_y]

        # source stub into the vin bus's met1
        lassign [stub $plan $unit source] x1 x2
        dict lappend paint m1 [list $x1 [expr {$y + $low}] $x2 [dict get $vin y1]]

        # drain stub under vout, with vias along its length
        lassign [stub $plan $unit drain] x1 x2
        set top [dict get $vout y2]
        dict lappend paint m1 [list $x1 [expr {$y + $low}] $x2 $top]
        dict lappend paint via1 [list [expr {$x1 + $margin}] [expr {max($y + $low, [dict get $vout y1]) + $margin}] \
            [expr {$x2 - $margin}] [expr {$top - $margin}]]
    }

    # buses, vin with vias over its whole area
    foreach name {vout vin} {
        set bus [dict get $plan buses $name]
        foreach layer [dict get $bus layers] {
            dict lappend paint $layer [list [dict get $bus x1] [dict get $bus y1] [dict get $bus x2] [dict get $bus y2]]
        }
    }
    dict lappend paint via1 [list [expr {[dict get $vin x1] + $margin}] [expr {[dict get $vin y1] + $margin}] \
        [expr {[dict get $vin x2] - $margin}] [expr {[dict get $vin y2] - $margin}]]
    return $paint
}

# Port labels in the cell's port order: vin and vout on met2 at both ends
# of their buses, each gate on its pin wire at the bottom edge
proc ::hakdropsizer::layout_switches::ports {cell plan} {
    set lines {}
    set index 0
    set half_pin [expr {[dict get $plan pin width] / 2.0}]
    foreach {port direction} [dict get $cell ports] {
        incr index
        if {[dict exists $plan buses $port]} {
            set bus [dict get $plan buses $port]
            set depth [expr {min(1.0, [dict get $bus width])}]
            set boxes [list \
                [list [dict get $bus x1] [dict get $bus y1] [expr {[dict get $bus x1] + $depth}] [dict get $bus y2]] \
                [list [expr {[dict get $bus x2] - $depth}] [dict get $bus y1] [dict get $bus x2] [dict get $bus y2]]]
            set use power
        } elseif {[regexp {^gate(\d+)$} $port -> bit] && [dict exists $plan gates [scan $bit %d]]} {
            set x [dict get $plan gates [scan $bit %d]]
            set boxes [list [list [expr {$x - $half_pin}] [dict get $plan pin y1] [expr {$x + $half_pin}] [dict get $plan pin y2]]]
            set use signal
        } else {
            error "layout_switches: port $port of [dict get $cell name] has no place in the layout"
        }
        set class [dict get {inout inout in input out output} $direction]
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" \
                "label $port c m2" "port make $index" "port class $class" "port use $use"
        }
    }
    return $lines
}

# The Magic script that draws the switch row and writes its .mag and GDS
# in outdir
proc ::hakdropsizer::layout_switches::script {kit cell pitch order outdir} {
    set plan [floorplan $kit $cell $pitch $order]
    set name [dict get $cell name]
    set lines [list "# $name, written by hakdropsizer" "if \{\[catch \{"]
    lappend lines [list cd [file normalize $outdir]]
    lappend lines "units internal" "snap internal" "drc off"
    lappend lines "file delete -force $name.mag $name.gds"
    lappend lines "load $name -silent"
    lappend lines "box values 0 0 0 0"
    lappend lines {*}[placement $kit $plan]

    # well, tap and wiring
    set paint [dict merge [well $plan] [dict create m1 {} m2 {} via1 {}]]
    set routes [routing $plan]
    foreach layer {m1 m2 via1} {
        dict set paint $layer [concat [dict get $paint $layer] [dict get $routes $layer]]
    }
    foreach layer {nwell nsd li nsc m1 m2 mcon via1} {
        set rects [dict get $paint $layer]
        if {$layer in {mcon via1}} {
            set rects [::hakdropsizer::layout::merge $rects]
        }
        foreach rect $rects {
            lassign $rect x1 y1 x2 y2
            lappend lines "box values [um $x1] [um $y1] [um $x2] [um $y2]" \
                "paint $layer"
        }
    }

    lappend lines {*}[ports $cell $plan]
    lappend lines {*}[::hakdropsizer::layout_cells::script_end $name]
    return "[join $lines \n]\n"
}
