# The output capacitor: equal square MIM units. The count is the fewest
# units of the kit's largest side that reach the target, and the side is
# then the smallest on the grid at which that count still reaches it.
namespace eval ::hakdropsizer::capacitor {}

# The kit generator's defaults of the MIM device: carea (fF/um2), cperi
# (fF/um), wmin, wmax, lmin, lmax (um), read from its defaults procedure
proc ::hakdropsizer::capacitor::coefficients {kit} {
    set mim [dict get $kit mim]
    set path [dict get $mim generator]
    if {![file readable $path]} {
        error "the kit's device generator $path can't be read"
    }
    set text [::hakdropsizer::views::read_text $path]
    set name [dict get $mim defaults]
    set pattern "proc\[ \t\]+[string map {: \\:} $name]\[ \t\]+\\{\\}\[ \t\]+\\{\[ \t\n\]*return\[ \t\]+\\{(\[^\\}\]*)\\}"
    if {![regexp -- $pattern $text -> body]} {
        error "the kit's device generator $path has no procedure $name returning its defaults"
    }
    set body [string map {\\\n " "} $body]
    if {[catch {dict size $body}]} {
        error "the defaults of $name in $path are not a list of names and values"
    }
    set values {}
    foreach key {carea cperi wmin wmax lmin lmax} {
        if {![dict exists $body $key] || ![string is double -strict [dict get $body $key]] || [dict get $body $key] <= 0} {
            error "the defaults of $name in $path give no positive $key"
        }
        dict set values $key [dict get $body $key]
    }
    return $values
}

# Capacitance of one unit of side (um), in F
proc ::hakdropsizer::capacitor::unit_farad {coefficients side} {
    dict with coefficients {}
    expr {($carea * $side * $side + $cperi * 4 * $side) * 1e-15}
}

# Units and side for a target capacitance (F)
proc ::hakdropsizer::capacitor::size {kit target} {
    set coefficients [coefficients $kit]
    set grid [dict get $kit mim grid]
    set largest [expr {min([dict get $coefficients wmax], [dict get $coefficients lmax])}]
    set smallest [expr {max([dict get $coefficients wmin], [dict get $coefficients lmin])}]
    if {$target <= 0} {
        error "the output capacitance must be above 0, not $target"
    }
    set count [expr {int(ceil($target / [unit_farad $coefficients $largest] - 1e-9))}]

    # smallest side on the grid for that count
    dict with coefficients {}
    set each [expr {$target / $count * 1e15}]
    set side [expr {(-4 * $cperi + sqrt(16 * $cperi * $cperi + 4 * $carea * $each)) / (2 * $carea)}]
    set side [expr {ceil($side / $grid - 1e-6) * $grid}]
    set side [expr {min($largest, max($smallest, $side))}]
    set side [format %.3f $side]
    dict create count $count side $side unit_farad [unit_farad $coefficients $side] \
        total_farad [expr {$count * [unit_farad $coefficients $side]}] coefficients $coefficients
}

# The array's grid: the units in a near-square grid at the spacing and
# with the bottom plate's surround of the kit generator's draw procedure.
# The width and height leave out the bottom plate's contact beside each
# unit; the layout's floorplan gives the drawn outline.
proc ::hakdropsizer::capacitor::footprint {kit capacitor} {
    set mim [dict get $kit mim]
    set path [dict get $mim generator]
    if {![file readable $path]} {
        error "the kit's device generator $path can't be read"
    }
    set text [::hakdropsizer::views::read_text $path]
    set name [dict get $mim draw]
    set start [string first "proc $name " $text]
    if {$start < 0} {
        error "the kit's device generator $path has no procedure $name"
    }
    set body [string range $text $start [expr {$start + 2000}]]
    set rules {}
    foreach key {cap_spacing bot_surround} {
        if {![regexp "\\m$key\[ \t\]+(\[0-9.\]+)" $body -> value] || ![string is double -strict $value]} {
            error "the procedure $name in $path gives no $key"
        }
        dict set rules $key $value
    }
    set count [dict get $capacitor count]
    set side [dict get $capacitor side]
    set columns [expr {int(ceil(sqrt($count) - 1e-9))}]
    set rows [expr {int(ceil(double($count) / $columns - 1e-9))}]
    set spacing [dict get $rules cap_spacing]
    set surround [dict get $rules bot_surround]
    dict create columns $columns rows $rows spacing $spacing surround $surround \
        width [expr {$columns * $side + ($columns - 1) * $spacing + 2 * $surround}] \
        height [expr {$rows * $side + ($rows - 1) * $spacing + 2 * $surround}]
}
