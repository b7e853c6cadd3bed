# The 64-bit thermometer register and its control, on the kit's standard
# cells. The comparator's outputs set or reset a latch that holds the
# direction, and their OR, the ready signal, clocks the register through a
# short delay chain so that the direction reaches every mux first. A stored
# bit at the kit's off level turns its switch off; up moves every bit to
# its upper neighbour's place, so a run of on-levels grows from bit 0.
#
# Each row of 16 slices is clocked through a clock gate and steered through
# a latch that holds its direction, both enabled only where a step up or
# down would change one of the row's bits: the row's enable is
#   (below on and top off) or (lowest on and above off)
# of the bit below the row, the row's lowest and top bits and the bit
# above, the ends taking the constants (on below bit 0, off above the top
# bit). In a thermometer code one row is enabled, or the two that meet at
# the code's edge when it lies on a row boundary.
namespace eval ::hakdropsizer::controller {
    variable row_slices 16
    variable pitch_x 400
    variable pitch_y 560
}

# The controller of a target: its ports and its instances, each a dict of
# name, role (the kit table's key), the kit cell and the pin connections
proc ::hakdropsizer::controller::cell {spec kit} {
    variable row_slices
    set cells [dict get $kit stdcells]
    foreach role {flop mux tie nor or delay buffer clock_gate hold and_not} {
        if {![dict exists $cells $role cell]} {
            error "the kit table's stdcells has no $role cell"
        }
    }
    set units [dict get $spec switch units]
    set stages [dict get $spec controller delay_stages]
    if {$units % $row_slices} {
        error "$units units do not fill rows of $row_slices slices"
    }
    set rows [expr {$units / $row_slices}]
    set stored_off [dict get $cells stored_off]
    if {$stored_off ni {0 1}} {
        error "the kit table's stored_off is '$stored_off', not 0 or 1"
    }
    set flop [dict get $cells flop]
    set mux [dict get $cells mux]
    set tie [dict get $cells tie]
    set separate [expr {[dict get $flop stored] ne [dict get $flop gate]}]

    set ports [dict create outp in outn in rst_n in vccd inout vss inout]
    for {set bit 0} {$bit < $units} {incr bit} {
        dict set ports gate$bit out
    }

    # Constants: the level that turns a switch on enters at bit 0 on up,
    # and the off level at the top bit on down
    set tie_net [dict create 1 tie_high 0 tie_low]
    set below [dict get $tie_net [expr {1 - $stored_off}]]
    set above [dict get $tie_net $stored_off]
    set instances [list [instance xtie tie $cells \
        [dict create [dict get $tie high] tie_high [dict get $tie low] tie_low]]]

    # Direction latch and ready
    set nor [dict get $cells nor]
    set or [dict get $cells or]
    lappend instances \
        [instance xlatch_up nor $cells [dict create [dict get $nor a] outn [dict get $nor b] direction_b [dict get $nor out] direction]] \
        [instance xlatch_down nor $cells [dict create [dict get $nor a] outp [dict get $nor b] direction [dict get $nor out] direction_b]] \
        [instance xready or $cells [dict create [dict get $or a] outp [dict get $or b] outn [dict get $or out] ready]]

    # Delay chain
    if {$stages < 1} {
        error "the delay chain needs at least one stage"
    }
    set delay [dict get $cells delay]
    set net ready
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set next [expr {$stage == $stages ? "delayed" : "delay$stage"}]
        lappend instances [instance xdelay$stage delay $cells [dict create [dict get $delay in] $net [dict get $delay out] $next]]
        set net $next
    }

    # Slices' stored nets
    set stored {}
    for {set bit 0} {$bit < $units} {incr bit} {
        lappend stored [expr {$separate ? "bit$bit" : "gate$bit"}]
    }

    # Row enables, clock gates and direction holds. Each term is an AND of
    # an on-test and an off-test, one of which reads its bit inverted: the
    # off level's bit where stored_off is 0, the on level's where it is 1.
    set and_not [dict get $cells and_not]
    set clock_gate [dict get $cells clock_gate]
    set hold [dict get $cells hold]
    set buffer [dict get $cells buffer]
    foreach {row terms} [enable_terms $units $row_slices $stored $below $above] {
        set inputs {}
        foreach term {up down} {
            lassign [dict get $terms $term] on off
            lassign [expr {$stored_off ? [list $on $off] : [list $off $on]}] inverted plain
            lappend instances [instance xenable_${term}$row and_not $cells \
                [dict create [dict get $and_not a_n] $inverted [dict get $and_not b] $plain [dict get $and_not out] enable_${term}$row]]
            lappend inputs enable_${term}$row
        }
        lappend instances \
            [instance xenable$row or $cells [dict create [dict get $or a] [lindex $inputs 0] [dict get $or b] [lindex $inputs 1] [dict get $or out] enable$row]] \
            [instance xclock$row clock_gate $cells [dict create [dict get $clock_gate clock] delayed [dict get $clock_gate enable] enable$row \
                [dict get $clock_gate out] clock$row]] \
            [instance xhold$row hold $cells [dict create [dict get $hold data] direction [dict get $hold enable] enable$row \
                [dict get $hold out] direction_held$row]] \
            [instance xdirection$row buffer $cells [dict create [dict get $buffer in] direction_held$row [dict get $buffer out] direction$row]]
    }
    for {set bit 0} {$bit < $units} {incr bit} {
        set row [expr {$bit / $row_slices}]
        set lower [expr {$bit == 0 ? $below : [lindex $stored $bit-1]}]
        set upper [expr {$bit == $units - 1 ? $above : [lindex $stored $bit+1]}]
        lappend instances [instance xmux$bit mux $cells [dict create \
            [dict get $mux when_low] $upper [dict get $mux when_high] $lower \
            [dict get $mux select] direction$row [dict get $mux out] d$bit]]
        set pins [dict create [dict get $flop clock] clock$row [dict get $flop data] d$bit \
            [dict get $flop preset] rst_n [dict get $flop stored] [lindex $stored $bit]]
        if {$separate} {
            dict set pins [dict get $flop gate] gate$bit
        }
        lappend instances [instance xflop$bit flop $cells $pins]
    }
    dict create name dldo_controller ports $ports instances $instances rows $rows stages $stages \
        below $below above $above
}

# The nets of each row's two enable terms, row by row: up {on off} is the
# bit below the row and the row's top bit, down {on off} the row's lowest
# bit and the bit above; a step up changes a bit of the row where the first
# is on and the second off, a step down where the third is on and the
# fourth off
proc ::hakdropsizer::controller::enable_terms {units row_slices stored below above} {
    set rows {}
    for {set row 0} {$row * $row_slices < $units} {incr row} {
        set low [expr {$row * $row_slices}]
        set top [expr {min($units, $low + $row_slices) - 1}]
        set under [expr {$low == 0 ? $below : [lindex $stored $low-1]}]
        set over [expr {$top == $units - 1 ? $above : [lindex $stored $top+1]}]
        dict set rows $row [dict create up [list $under [lindex $stored $top]] down [list [lindex $stored $low] $over]]
    }
    return $rows
}

# Which rows a code of on-flags enables, by the rule of the row enables
proc ::hakdropsizer::controller::enabled_rows {on row_slices} {
    set units [llength $on]
    set rows {}
    for {set low 0} {$low < $units} {incr low $row_slices} {
        set top [expr {min($units, $low + $row_slices) - 1}]
        set under [expr {$low == 0 ? 1 : [lindex $on $low-1]}]
        set over [expr {$top == $units - 1 ? 0 : [lindex $on $top+1]}]
        lappend rows [expr {($under && ![lindex $on $top]) || ([lindex $on $low] && !$over)}]
    }
    return $rows
}

proc ::hakdropsizer::controller::instance {name role cells pins} {
    dict create name $name role $role cell [dict get $cells $role cell] pins $pins
}

# Instances placed for the schematic: the control cells in a column on the
# left, then each row of slices with its mux above its flop
proc ::hakdropsizer::controller::placed {kit cell} {
    variable row_slices
    variable pitch_x
    variable pitch_y
    set cells [dict get $kit stdcells]
    set placed {}
    set control 0
    foreach instance [dict get $cell instances] {
        set name [dict get $instance name]
        if {[regexp {^x(mux|flop)(\d+)$} $name -> kind bit]} {
            set x [expr {600 + ($bit % $row_slices) * $pitch_x}]
            set y [expr {($bit / $row_slices) * $pitch_y + ($kind eq "flop" ? 240 : 0)}]
        } else {
            set x 100
            set y [expr {$control * 160}]
            incr control
        }
        set attributes [dict create name $name {*}[dict get $cells power] prefix [dict get $cells prefix]]
        lappend placed [dict create symbol [file join [dict get $cells symbols] [dict get $instance cell].sym] \
            x $x y $y attributes $attributes connections [dict get $instance pins]]
    }
    return $placed
}

proc ::hakdropsizer::controller::schematic {kit cell command} {
    ::hakdropsizer::xschem::cell_schematic [dict get $cell name] [dict get $cell ports] [placed $kit $cell] $command
}
