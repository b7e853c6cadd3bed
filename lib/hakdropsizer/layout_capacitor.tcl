# Magic layout of the output capacitor
#
# The units come from the kit's cap_mim_m3_1 generator, one drawn and
# placed at every grid point of the capacitor's outline, row by row from
# the bottom left, so that the unit count is the one parameter that the
# schematic shares. The units' met3 bottom plates abut along a row and are
# joined across the rows into one vss sheet. The met4 over each top plate
# is joined to the unit above it, and a met4 bus across the top of the
# array ties the columns to vout. The generator also lifts each bottom
# plate to a met4 strip at the unit's right edge, which stays clear of the
# top plates' met4.
namespace eval ::hakdropsizer::layout_capacitor {
    # met4 between two top plates of a column, and the vout bus above them
    # at a gap from the plates
    variable bridge 6.0
    variable bus_height 3.0
    variable gap 1.0
}

# The unit's extents about the origin of the kit generator's cell at this
# side, in um: the met3 plate, the mim area and the met4 over it. At the
# sky130 rules the plate reaches 0.2 um beyond the mim on three sides and
# 1.66 um on the right, where the bottom plate's contact stands, and the
# top plate's met4 stops 0.2 um inside the mim; the cell is centred on the
# plate.
proc ::hakdropsizer::layout_capacitor::unit_shape {side} {
    set half_x [expr {($side + 1.86) / 2.0}]
    set half_y [expr {$side / 2.0 + 0.2}]
    set mim_x1 [expr {-$half_x + 0.2}]
    set mim_x2 [expr {$mim_x1 + $side}]
    dict create plate [list -$half_x -$half_y $half_x $half_y] \
        mim [list $mim_x1 [expr {-$side / 2.0}] $mim_x2 [expr {$side / 2.0}]] \
        top [list [expr {$mim_x1 + 0.2}] [expr {-$side / 2.0 + 0.2}] [expr {$mim_x2 - 0.2}] [expr {$side / 2.0 - 0.2}]]
}

# Unit positions on the outline's grid: columns from the outline, rows
# filled from the bottom, the last row holding what is left
proc ::hakdropsizer::layout_capacitor::floorplan {kit capacitor} {
    variable gap
    variable bus_height
    set count [dict get $capacitor count]
    set side [dict get $capacitor side]
    if {![string is integer -strict $count] || $count < 1} {
        error "layout_capacitor: the unit count '$count' is not a positive number"
    }
    if {![string is double -strict $side] || $side <= 0} {
        error "layout_capacitor: the unit side '$side' is not a positive length"
    }
    set outline [::hakdropsizer::capacitor::footprint $kit $capacitor]
    set columns [dict get $outline columns]
    set shape [unit_shape $side]
    lassign [dict get $shape plate] px1 py1 px2 py2
    set spacing [dict get $outline spacing]
    # plates abut along a row; rows keep the generator's spacing between mims
    set pitch_x [::hakdropsizer::layout::snap [expr {$px2 - $px1}]]
    set pitch_y [::hakdropsizer::layout::snap [expr {$side + $spacing}]]
    set units {}
    for {set index 0} {$index < $count} {incr index} {
        set column [expr {$index % $columns}]
        set row [expr {$index / $columns}]
        lappend units [dict create index $index column $column row $row \
            x [expr {-$px1 + $column * $pitch_x}] y [expr {-$py1 + $row * $pitch_y}]]
    }
    set rows [expr {($count + $columns - 1) / $columns}]
    set width [expr {$columns * $pitch_x}]
    set plates [expr {($rows - 1) * $pitch_y + $py2 - $py1}]
    set bus [list 0.0 [expr {$plates + $gap}] $width [expr {$plates + $gap + $bus_height}]]
    dict create units $units columns $columns rows $rows pitch_x $pitch_x pitch_y $pitch_y \
        width $width plates $plates height [lindex $bus 3] bus $bus shape $shape side $side count $count
}

# The met3 joining each row's plates to the row above, the met4 bridges
# of each column's top plates, and the vout bus above the array
proc ::hakdropsizer::layout_capacitor::routing {plan} {
    variable bridge
    set paint [dict create m3 {} m4 {}]
    set shape [dict get $plan shape]
    lassign [dict get $shape plate] px1 py1 px2 py2
    lassign [dict get $shape top] tx1 ty1 tx2 ty2
    set placed [dict create]
    foreach unit [dict get $plan units] {
        dict set placed [dict get $unit column] [dict get $unit row] $unit
    }
    lassign [dict get $plan bus] bus_x1 bus_y1 bus_x2 bus_y2
    foreach unit [dict get $plan units] {
        set x [dict get $unit x]
        set y [dict get $unit y]
        set centre [expr {$x + ($tx1 + $tx2) / 2.0}]
        set column [dict get $unit column]
        set above [expr {[dict get $unit row] + 1}]
        if {[dict exists $placed $column $above]} {
            set next_y [dict get $placed $column $above y]
            dict lappend paint m3 [list [expr {$x + $px1}] [expr {$y + $py2}] [expr {$x + $px2}] [expr {$next_y + $py1}]]
            set end [expr {$next_y + $ty1}]
        } else {
            set end $bus_y1
        }
        dict lappend paint m4 [list [expr {$centre - $bridge / 2.0}] [expr {$y + $ty2}] [expr {$centre + $bridge / 2.0}] $end]
    }
    dict lappend paint m4 [dict get $plan bus]
    return $paint
}

# The Magic script that draws the array and writes its .mag and GDS
proc ::hakdropsizer::layout_capacitor::script {kit cell capacitor outdir} {
    set plan [floorplan $kit $capacitor]
    set name [dict get $cell name]
    set um ::hakdropsizer::layout::um
    set side [dict get $plan side]
    set lines [list "# $name, written by hakdropsizer" "if \{\[catch \{" [list cd [file normalize $outdir]] \
        "snap internal" "drc off" "file delete -force $name.mag $name.gds" "load $name -silent" "box values 0 0 0 0"]
    lappend lines "set unit \[magic::gencell_makecell sky130::[dict get $kit mim model] w $side l $side nx 1 ny 1 dummy 0 square 0 bconnect 1 tconnect 1 ccov 100\]"
    foreach unit [dict get $plan units] {
        lappend lines "# XC[dict get $unit index]" \
            "set instance \[getcell \$unit child 0 0 parent [$um [dict get $unit x]] [$um [dict get $unit y]]\]" \
            "flatten -doinplace \$instance"
    }
    set paint [routing $plan]
    set bus [dict get $plan bus]
    foreach layer {m3 m4} {
        foreach rect [dict get $paint $layer] {
            lassign $rect x1 y1 x2 y2
            lappend lines "box values [$um $x1] [$um $y1] [$um $x2] [$um $y2]" "paint $layer"
        }
    }

    # vout on the bus, vss on the first unit's plate
    lassign $bus x1 y1 x2 y2
    lappend lines "box values [$um $x1] [$um $y1] [$um [expr {$x1 + 1.0}]] [$um $y2]" \
        "label vout c m4" "port make 1" "port class inout" "port use signal"
    set first [lindex [dict get $plan units] 0]
    lassign [dict get $plan shape plate] px1 py1 px2 py2
    set x [expr {[dict get $first x] + $px1}]
    set y [expr {[dict get $first y] + $py1}]
    lappend lines "box values [$um $x] [$um $y] [$um [expr {$x + 1.0}]] [$um [expr {$y + 1.0}]]" \
        "label vss c m3" "port make 2" "port class inout" "port use ground"
    lappend lines {*}[::hakdropsizer::layout_cells::script_end $name]
    return "[join $lines \n]\n"
}
