# Magic layout of the whole regulator dldo
#
# The capacitor array is placed mirrored, so that the place that its last
# row leaves empty lies at the top left. The comparator sits in that place
# and senses vout through a via stack onto the met4 bridge of the plate
# below it. The controller and the switch row, both flipped upside down,
# stand under the plates with the controller on top, so that its ports at
# the left end face the comparator and its gate columns meet the switch
# row's gate pins. A channel left of the array carries the vout riser on
# met4 from the switch row to the plates' bus, and the vccd and vss straps
# on met3 that feed the comparator and the controller. Every port is
# labelled on metal.
namespace eval ::hakdropsizer::layout_top {
    variable defaults {
        channel 9.0
        riser {0.3 2.8}
        vccd_strap {4.7 5.7}
        vss_strap {3.3 4.3}
        drop 2.5
        outp_lane 1.5
        outn_lane 0.5
        row_gap 0.5
        comparator_x 10.0
        comparator_gap 2.2
        controller_gap 1.0
    }
}

# Port labels and extent of a flat Magic cell, in um, from its .mag file
proc ::hakdropsizer::layout_top::mag_geometry {path} {
    if {![file readable $path]} {
        error "layout_top: the cell's layout $path can't be read"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set scale 0.005
    set labels [dict create]
    set box {}
    set section {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> section]} {
            continue
        }
        if {$section ne "checkpaint" && [regexp {^rect\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s*$} $line -> x1 y1 x2 y2]} {
            set rect [lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]
            if {![llength $box]} {
                set box $rect
            } else {
                set box [list [expr {min([lindex $box 0], [lindex $rect 0])}] [expr {min([lindex $box 1], [lindex $rect 1])}] \
                    [expr {max([lindex $box 2], [lindex $rect 2])}] [expr {max([lindex $box 3], [lindex $rect 3])}]]
            }
        } elseif {$section ne "checkpaint" && [string match "rect*" $line]} {
            error "layout_top: a shape in $path can't be read: $line"
        } elseif {[regexp {^rlabel\s+(\S+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+(-?\d+)\s+\d+\s+(\S+)\s*$} $line -> layer x1 y1 x2 y2 name]} {
            dict set labels $name [list $layer {*}[lmap value [list $x1 $y1 $x2 $y2] {expr {$value * $scale}}]]
        }
    }
    if {![llength $box]} {
        error "layout_top: $path holds no shapes"
    }
    dict create labels $labels box $box
}

# The place that the capacitor's last row leaves empty, after mirroring:
# from the left edge to the first unit of that row, from the top of the
# plates below it to the vout bus; and the met4 bridge that rises through
# it from the plate below to the bus
proc ::hakdropsizer::layout_top::spot {plan} {
    variable ::hakdropsizer::layout_capacitor::bridge
    set columns [dict get $plan columns]
    set count [dict get $plan count]
    set filled [expr {$count - ([dict get $plan rows] - 1) * $columns}]
    if {$filled >= $columns} {
        error "layout_top: the capacitor's last row is full, so it leaves no place for the comparator"
    }
    set width [dict get $plan width]
    lassign [dict get $plan shape plate] px1 py1 px2 py2
    lassign [dict get $plan shape top] tx1 ty1 tx2 ty2
    set below [expr {[dict get $plan rows] - 2}]
    set unit_x [expr {-$px1 + ($columns - 1) * [dict get $plan pitch_x]}]
    set unit_y [expr {-$py1 + $below * [dict get $plan pitch_y]}]
    set centre [expr {$width - ($unit_x + ($tx1 + $tx2) / 2.0)}]
    dict create x1 0.0 x2 [expr {($columns - $filled) * [dict get $plan pitch_x]}] \
        y1 [expr {$unit_y + $py2}] y2 [lindex [dict get $plan bus] 1] \
        bridge [list [expr {$centre - $bridge / 2.0}] [expr {$unit_y + $ty2}] [expr {$centre + $bridge / 2.0}] [lindex [dict get $plan bus] 1]]
}

# A band of met1 of the given height across x1 to x2 between low and high
# that keeps the spacing from every rect, or an error
proc ::hakdropsizer::layout_top::free_band {rects x1 x2 low high height {space 0.14}} {
    set blocked {}
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        if {$rx2 + $space > $x1 && $rx1 - $space < $x2} {
            lappend blocked [list [expr {$ry1 - $space}] [expr {$ry2 + $space}]]
        }
    }
    set y $low
    foreach span [lsort -real -index 0 $blocked] {
        lassign $span by1 by2
        if {$by1 >= $y + $height - 1e-9} {
            if {$y + $height <= $high + 1e-9} {
                return [::hakdropsizer::layout::snap $y]
            }
            break
        }
        set y [expr {max($y, $by2)}]
    }
    if {$y + $height <= $high + 1e-9} {
        return [::hakdropsizer::layout::snap [expr {ceil($y / 0.005) * 0.005}]]
    }
    error "layout_top: no free met1 band of $height um across $x1 to $x2 um between $low and $high um"
}

# Positions of the four cells and every wire, in um
proc ::hakdropsizer::layout_top::floorplan {kit controller_plan row capacitor_plan comparator} {
    variable defaults
    set snap ::hakdropsizer::layout::snap
    set d $defaults
    set spot [spot $capacitor_plan]
    set cbox [dict get $comparator box]
    set clabels [dict get $comparator labels]
    foreach port {clk inp inn outp outn vccd vss} {
        if {![dict exists $clabels $port]} {
            error "layout_top: the comparator's layout has no label $port"
        }
    }
    set paint [dict create m1 {} m2 {} m3 {} m4 {} via1 {} via2 {} via3 {}]
    set labels {}
    set names {}
    set edge [expr {-[dict get $d channel]}]
    set drop_x [expr {-[dict get $d drop]}]

    # comparator in the empty place, its bottom above the outn lane
    set cx [dict get $d comparator_x]
    set lane [$snap [expr {[dict get $spot y1] + 0.45}]]
    set cy [$snap [expr {[dict get $spot y1] + [dict get $d comparator_gap] - [lindex $cbox 1]}]]
    set comp_bottom [expr {$cy + [lindex $cbox 1]}]
    set comp_top [expr {$cy + [lindex $cbox 3]}]
    if {$comp_top + 1.6 > [dict get $spot y2] || $cx + [lindex $cbox 2] + 1.5 > [dict get $spot x2]} {
        error "layout_top: the comparator does not fit the capacitor's empty place"
    }
    # controller flipped: frame (x, y) lands at (ox + x, oy - y)
    set top [dict get $controller_plan top]
    set ox [$snap [expr {[dict get $d controller_gap] - [dict get $controller_plan left]}]]
    set oy [$snap [expr {[dict get $spot y1] - [dict get $d controller_gap]}]]
    set flip [list $ox $oy]

    # switch row flipped below it, its gate pins on the controller's columns
    set outputs [dict get $controller_plan outputs]
    set first [lindex [dict keys [dict get $row gates]] 0]
    set dx [$snap [expr {[lindex [dict get $outputs gate$first] 1] - [dict get $row gates $first]}]]
    set sx [$snap [expr {$ox + $dx}]]
    set sy [$snap [expr {$oy - $top - [dict get $d row_gap]}]]
    set half_pin [expr {[dict get $row pin width] / 2.0}]
    dict for {bit gate_x} [dict get $row gates] {
        set column [expr {$ox + [lindex [dict get $outputs gate$bit] 1]}]
        set pin [expr {$sx + $gate_x}]
        set bridge [list [expr {min($column - 0.13, $pin - $half_pin)}] [expr {$sy - 0.3}] \
            [expr {max($column + 0.13, $pin + $half_pin)}] [expr {$oy - $top + 0.3}]]
        dict lappend paint m2 $bridge
        lappend names [list gate$bit m2 {*}$bridge]
    }

    # vin and vout from the switch row's left end into the channel; vout
    # climbs the riser to the plates' bus
    lassign [dict get $d riser] r1 r2
    set riser_x1 [expr {$edge + $r1}]
    set riser_x2 [expr {$edge + $r2}]
    set bus [dict get $capacitor_plan bus]
    foreach net {vin vout} {
        set band [dict get $row buses $net]
        set y1 [expr {$sy - [dict get $band y2]}]
        set y2 [expr {$sy - [dict get $band y1]}]
        set from [expr {$net eq "vin" ? $edge : $riser_x1}]
        dict lappend paint m2 [list $from $y1 [expr {$sx + 1.0}] $y2]
        if {$net eq "vin"} {
            lappend labels [list vin m2 $edge $y1 [expr {$edge + 1.0}] $y2]
        } else {
            set inset 0.2
            foreach via {via2 via3} {
                dict lappend paint $via [list [expr {$riser_x1 + $inset}] [expr {$y1 + $inset}] [expr {$riser_x2 - $inset}] [expr {$y2 - $inset}]]
            }
            dict lappend paint m4 [list $riser_x1 $y1 $riser_x2 [lindex $bus 3]] \
                [list $riser_x1 [lindex $bus 1] 0.5 [lindex $bus 3]]
            lappend labels [list vout m4 $riser_x1 [lindex $bus 1] $riser_x2 [lindex $bus 3]]
        }
    }

    # the comparator's outputs to the controller's, on met2 lanes in the
    # channel and met1 stubs that continue the controller's own
    set clabels_at [dict create]
    foreach port {clk inp inn outp outn vccd vss} {
        lassign [dict get $clabels $port] layer x1 y1 x2 y2
        dict set clabels_at $port [list $layer [expr {$cx + $x1}] [expr {$cy + $y1}] [expr {$cx + $x2}] [expr {$cy + $y2}]]
    }
    set plabels [dict create]
    foreach label [dict get $controller_plan labels] {
        dict set plabels [lindex $label 0] [lrange $label 1 end]
    }
    foreach port {outp outn rst_n vccd vss} {
        if {![dict exists $plabels $port]} {
            error "layout_top: the controller's layout has no label $port"
        }
    }
    foreach port {outp outn} {
        set lane_x [expr {-[dict get $d ${port}_lane]}]
        lassign [dict get $plabels $port] layer fx1 fy1 fx2 fy2
        set stub_y1 [expr {$oy - $fy2}]
        set stub_y2 [expr {$oy - $fy1}]
        dict lappend paint m1 [list [expr {$lane_x - 0.2}] $stub_y1 [expr {$ox + $fx2}] $stub_y2]
        dict lappend paint via1 [list [expr {$lane_x - 0.13}] $stub_y1 [expr {$lane_x + 0.13}] $stub_y2]
        lappend names [list $port m1 [expr {$lane_x + 0.2}] $stub_y1 [expr {$lane_x + 0.5}] $stub_y2]
        lassign [dict get $clabels_at $port] - px1 py1 px2 py2
        if {$port eq "outp"} {
            dict lappend paint m2 [list [expr {$lane_x - 0.13}] $py1 [expr {$px2 + 0.2}] $py2] \
                [list [expr {$lane_x - 0.13}] $stub_y1 [expr {$lane_x + 0.13}] $py2]
        } else {
            set turn [expr {$px2 + 0.84}]
            dict lappend paint m2 [list [expr {$px1 - 0.2}] $py1 [expr {$turn + 0.26}] $py2] \
                [list $turn $lane [expr {$turn + 0.26}] $py2] \
                [list [expr {$lane_x - 0.13}] $lane [expr {$turn + 0.26}] [expr {$lane + 0.26}]] \
                [list [expr {$lane_x - 0.13}] $stub_y1 [expr {$lane_x + 0.13}] [expr {$lane + 0.26}]]
        }
    }

    # clk and vref: a via2 on the comparator's track, met3 to the channel,
    # met2 out to the edge under the straps
    foreach {port net outward} {clk clk 0.0 inp vref -0.5} {
        lassign [dict get $clabels_at $port] - px1 py1 px2 py2
        set mx [expr {($px1 + $px2) / 2.0 + $outward}]
        set my [expr {($py1 + $py2) / 2.0}]
        dict lappend paint m2 [list [expr {min($mx - 0.2, $px1)}] $py1 [expr {max($mx + 0.2, $px2)}] $py2]
        dict lappend paint via2 [list [expr {$mx - 0.2}] [expr {$my - 0.19}] [expr {$mx + 0.2}] [expr {$my + 0.19}]]
        dict lappend paint m3 [list [expr {$drop_x - 0.25}] [expr {$my - 0.19}] [expr {$mx + 0.2}] [expr {$my + 0.19}]]
        dict lappend paint via2 [list [expr {$drop_x - 0.25}] [expr {$my - 0.25}] [expr {$drop_x + 0.25}] [expr {$my + 0.25}]]
        dict lappend paint m2 [list $edge [expr {$my - 0.13}] $drop_x [expr {$my + 0.13}]]
        lappend labels [list $net m2 $edge [expr {$my - 0.13}] [expr {$edge + 1.0}] [expr {$my + 0.13}]]
    }

    # the sense: inn out past the comparator's edge, a via2 there, met3 to
    # the bridge and a via3 onto it
    lassign [dict get $clabels_at inn] - px1 py1 px2 py2
    set my [expr {($py1 + $py2) / 2.0}]
    set sense_x [expr {$px2 + 0.35}]
    dict lappend paint m2 [list $px1 $py1 [expr {$sense_x + 0.2}] $py2]
    dict lappend paint via2 [list [expr {$sense_x - 0.2}] [expr {$my - 0.2}] [expr {$sense_x + 0.2}] [expr {$my + 0.2}]]
    lassign [dict get $spot bridge] bx1 by1 bx2 by2
    set via_x [expr {($bx1 + $bx2) / 2.0}]
    dict lappend paint m3 [list [expr {$via_x - 0.3}] [expr {$my - 0.25}] [expr {$sense_x + 0.2}] [expr {$my + 0.25}]]
    dict lappend paint via3 [list [expr {$via_x - 0.25}] [expr {$my - 0.25}] [expr {$via_x + 0.25}] [expr {$my + 0.25}]]

    # supply straps in the channel
    lassign [dict get $d vccd_strap] v1 v2
    lassign [dict get $d vss_strap] s1 s2
    set vccd_x1 [expr {-$v2}]
    set vccd_x2 [expr {-$v1}]
    set vss_x1 [expr {-$s2}]
    set vss_x2 [expr {-$s1}]
    set taps [dict create vccd {} vss {}]

    # comparator supplies: met1 from its rings' labels over and under it
    foreach {net side} {vccd above vss below} {
        lassign [dict get $clabels_at $net] - lx1 ly1 lx2 ly2
        if {$side eq "above"} {
            set band [list [expr {$comp_top + 0.8}] [expr {$comp_top + 1.3}]]
            dict lappend paint m1 [list [expr {$lx1 - 0.15}] $ly1 [expr {$lx2 + 0.15}] [lindex $band 1]]
        } else {
            set band [list [expr {$comp_bottom - 1.0}] [expr {$comp_bottom - 0.5}]]
            dict lappend paint m1 [list [expr {$lx1 - 0.15}] [lindex $band 0] [expr {$lx2 + 0.15}] $ly2]
        }
        dict lappend taps $net [list [lindex $band 0] [lindex $band 1] [expr {$lx2 + 0.15}]]
    }

    # controller supplies: met1 bands from its straps' left edge to the
    # channel, each with a via1 on its strap, below the outputs' stubs
    set m1 [dict get $controller_plan paint m1]
    lassign [dict get $plabels vss] - sx1 - sx2 -
    lassign [dict get $plabels vccd] - vx1 - vx2 -
    lassign [dict get $plabels outp] - - oy1 - oy2
    lassign [dict get $plabels outn] - - ny1 - ny2
    set left [dict get $controller_plan left]
    set reserved [list [list $left [expr {min($oy1, $ny1)}] $vx2 [expr {max($oy2, $ny2)}]]]
    set used [concat $m1 [dict get $controller_plan paint via1]]
    foreach {net x1 x2} [list vss $sx1 $sx2 vccd $vx1 $vx2] {
        set y [free_band [concat $used $reserved] $left [expr {$x2 + 0.1}] [expr {max($oy2, $ny2) + 0.3}] [expr {$top - 3.0}] 0.3]
        lappend used [list $left $y [expr {$x2 + 0.1}] [expr {$y + 0.3}]]
        set band [list [expr {$oy - $y - 0.3}] [expr {$oy - $y}]]
        set middle [expr {$ox + ($x1 + $x2) / 2.0}]
        dict lappend paint via1 [list [expr {$middle - 0.13}] [expr {[lindex $band 0] + 0.02}] [expr {$middle + 0.13}] [expr {[lindex $band 1] - 0.02}]]
        dict lappend taps $net [list {*}$band [expr {$ox + $x2 + 0.1}]]
    }

    # rst_n: a met1 band from its spine column out to the edge
    lassign [dict get $plabels rst_n] layer rx1 ry1 rx2 ry2
    if {$layer ne "m2"} {
        # a controller whose rst_n reaches one row labels it on its left
        # edge, where a met2 rect under the label would be another net's
        error "layout_top: the controller's rst_n label lies on $layer, not on a met2 column"
    }
    set column {}
    foreach rect [dict get $controller_plan paint m2] {
        lassign $rect ax1 ay1 ax2 ay2
        if {$ax1 <= $rx1 + 1e-6 && $ax2 >= $rx2 - 1e-6 && $ay1 <= $ry1 + 1e-6 && $ay2 >= $ry2 - 1e-6} {
            set column $rect
            break
        }
    }
    if {![llength $column]} {
        error "layout_top: the controller's rst_n label lies on no met2 column"
    }
    set y [free_band [concat $used $reserved] $left [expr {$rx2 + 0.1}] [expr {[lindex $column 1] + 0.2}] [expr {[lindex $column 3] - 0.5}] 0.3]
    set band [list [expr {$oy - $y - 0.3}] [expr {$oy - $y}]]
    dict lappend paint m1 [list $edge {*}[lindex $band 0] [expr {$ox + $rx2 + 0.1}] [lindex $band 1]]
    set middle [expr {$ox + ($rx1 + $rx2) / 2.0}]
    dict lappend paint via1 [list [expr {$middle - 0.13}] [expr {[lindex $band 0] + 0.02}] [expr {$middle + 0.13}] [expr {[lindex $band 1] - 0.02}]]
    lappend labels [list rst_n m1 $edge [lindex $band 0] [expr {$edge + 1.0}] [lindex $band 1]]

    # each tap's met1 band runs to its strap, where a via1 and a via2 stack
    set plate_tab [list [expr {$oy - $top / 2.0 - 1.0}] [expr {$oy - $top / 2.0 + 1.0}]]
    foreach {net x1 x2} [list vccd $vccd_x1 $vccd_x2 vss $vss_x1 $vss_x2] {
        set middle [expr {($x1 + $x2) / 2.0}]
        set low {}
        set high {}
        foreach tap [dict get $taps $net] {
            lassign $tap y1 y2 end
            dict lappend paint m1 [list [expr {$middle - 0.25}] $y1 $end $y2]
            dict lappend paint via1 [list [expr {$middle - 0.13}] [expr {$y1 + 0.02}] [expr {$middle + 0.13}] [expr {$y2 - 0.02}]]
            dict lappend paint via2 [list [expr {$middle - 0.25}] $y1 [expr {$middle + 0.25}] $y2]
            set low [expr {$low eq "" ? $y1 : min($low, $y1)}]
            set high [expr {$high eq "" ? $y2 : max($high, $y2)}]
        }
        if {$net eq "vss"} {
            set low [expr {min($low, [lindex $plate_tab 0])}]
            dict lappend paint m3 [list $x1 {*}[lindex $plate_tab 0] 0.5 [lindex $plate_tab 1]]
        }
        dict lappend paint m3 [list $x1 $low $x2 $high]
        lappend labels [list $net m3 $x1 $low $x2 [expr {$low + 1.0}]]
    }

    # metal around every via: met1 and met2 beyond a via1 at its ends and
    # sides, met2 beside a via2, met3 and met4 around via2 and via3
    foreach {via pads} {via1 {m1 {0.03 0.0} m2 {0.03 0.05}} via2 {m2 {0.05 0.0} m3 {0.07 0.07}} via3 {m3 {0.07 0.07} m4 {0.07 0.07}}} {
        foreach rect [dict get $paint $via] {
            lassign $rect x1 y1 x2 y2
            foreach {layer grow} $pads {
                lassign $grow gx gy
                dict lappend paint $layer [list [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]]
            }
        }
    }

    dict create paint $paint labels $labels names $names spot $spot \
        capacitor [list [dict get $capacitor_plan width] 0.0] \
        comparator [list $cx $cy] controller [list $ox $oy] switches [list $sx $sy] \
        width [expr {[dict get $capacitor_plan width] - $edge}] height [lindex $bus 3] left $edge
}

# A port's use in the top cell's LEF: vss is the ground, vin and vccd power
proc ::hakdropsizer::layout_top::port_use {port direction} {
    expr {$port eq "vss" ? "ground" : $port in {vin vccd} ? "power" : "signal"}
}

# Script lines that place the four cells under the current cell, paint
# the wiring and put every label; children maps a cell to the name of the
# cell that stands in for it
proc ::hakdropsizer::layout_top::drawing {cell plan {children {}}} {
    set um ::hakdropsizer::layout::um
    set lines {}
    foreach {instance child orientation} {xcapacitor dldo_capacitor h xcomparator dldo_comparator 0
            xcontroller dldo_controller v xswitches dldo_switches v} {
        lassign [dict get $plan [string range $instance 1 end]] x y
        if {[dict exists $children $child]} {
            set child [dict get $children $child]
        }
        lappend lines "set instance \[getcell $child $orientation child 0 0 parent [$um $x] [$um $y]\]" \
            "select cell \$instance" "identify $instance"
    }
    lappend lines "select clear"
    set paint [dict get $plan paint]
    foreach layer {m1 m2 m3 m4 via1 via2 via3} {
        foreach rect [dict get $paint $layer] {
            lassign $rect x1 y1 x2 y2
            lappend lines "box values [$um $x1] [$um $y1] [$um $x2] [$um $y2]" "paint $layer"
        }
    }

    # ports in the cell's port order, then the inner nets by name
    set placed [dict create]
    foreach label [dict get $plan labels] {
        dict set placed [lindex $label 0] [lrange $label 1 end]
    }
    lappend lines {*}[::hakdropsizer::layout_cells::label_lines [dict get $cell name] [dict get $cell ports] $placed \
        ::hakdropsizer::layout_top::port_use $um [dict get $plan names]]
    return $lines
}

# The Magic script that draws the top cell and writes its .mag, GDS and
# LEF. The LEF hides the inside: each port is a pin on the metal of its
# label, and every other shape lies under a solid obstruction on its
# layer. Listed shape by shape, the obstructions took 12,194 rectangles
# (563 kB), and a router at the level above has no business inside.
proc ::hakdropsizer::layout_top::script {kit cell plan outdir} {
    set name [dict get $cell name]
    set lines [list "# $name, written by hakdropsizer" "if \{\[catch \{" [list cd [file normalize $outdir]] \
        "snap internal" "drc off" "file delete -force $name.mag $name.gds" "load $name -silent" "box values 0 0 0 0"]
    lappend lines {*}[drawing $cell $plan]
    lappend lines {*}[::hakdropsizer::layout_cells::script_end $name [list "file delete -force $name.lef" "lef write $name -hide"]]
    return "[join $lines \n]\n"
}

# The LEF that Magic wrote for the top cell, checked against the cell's
# ports and headed by the command that wrote it: every port a pin of its
# direction with at least one rectangle, no other pin, a size, and the
# file's ends
proc ::hakdropsizer::layout_top::lef_view {path cell command} {
    if {![file readable $path]} {
        error "layout_top: Magic wrote no LEF at $path"
    }
    set text [::hakdropsizer::views::read_text $path]
    set name [dict get $cell name]
    if {![regexp -line "^MACRO $name\$" $text] || ![regexp -line "^END $name\$" $text] || ![regexp -line {^END LIBRARY$} $text]} {
        error "layout_top: the LEF $path is not one whole macro $name"
    }
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height]
            || ![string is double -strict $width] || ![string is double -strict $height] || $width <= 0 || $height <= 0} {
        error "layout_top: the LEF $path gives no size of $name"
    }
    set pins [dict create]
    foreach {block pin body} [regexp -all -inline -line {^\s*PIN (\S+)$((?:.|\n)*?)^\s*END \1$} $text] {
        dict set pins $pin $body
    }
    foreach {port direction} [dict get $cell ports] {
        if {![dict exists $pins $port]} {
            error "layout_top: the LEF $path has no pin $port"
        }
        set body [dict get $pins $port]
        set wanted [dict get {in INPUT out OUTPUT inout INOUT} $direction]
        if {![regexp "DIRECTION $wanted ;" $body] || ![regexp {RECT } $body]} {
            error "layout_top: the LEF $path gives the pin $port no shape or not the direction $wanted"
        }
        dict unset pins $port
    }
    if {[dict size $pins]} {
        error "layout_top: the LEF $path has pins that are no ports of $name: [dict keys $pins]"
    }
    return "# Written by $command: Magic's lef write -hide of $name\n$text"
}
