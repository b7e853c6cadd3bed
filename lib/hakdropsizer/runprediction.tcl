# The loop predictor on a regulation run's own inputs, the bench's post
# step. Each input is measured on the run or on its netlist at its corner:
#   the map: VOUT stepped on a source on the same netlist with the clock
#     held and the register at the code that the run holds at its window's
#     start, the current into VOUT divided by the code;
#   the capacitance on VOUT: from the same run, the charge of each step;
#   the update delay: from the run's code file, the time from each rising
#     clock edge to the gate that changes after it, averaged;
#   the noise: the run's own VREF read back at each decision;
#   the trip point: the comparator of the netlist (carved out of it where
#     the netlist is flat) with the cells that its outputs drive, by bisection
#     with no mismatch, VOUT on that capacitance so that the kickback moves
#     it as in the regulator;
#   the kickback: the charge that the comparator draws from VOUT while it
#     evaluates and gives back while it precharges, for each decision;
#   the start state, the load and the window: the run's own.
# It then runs the predictor's loop on the bench's time line and compares its
# code with the run's period by period.
namespace eval ::hakdropsizer::runprediction {
    # the VOUT sweep of the map about VREF
    variable map_half_range 0.1
    variable map_step 0.005
    # each level's flat and the edge between levels, in s
    variable map_flat 10e-9
    variable map_edge 1e-9
    # VOUT's distance from VREF in the kickback runs, in V
    variable kick_offset 5e-3
    # The map keeps shunt without bypass, the solver of the trials that
    # judged the post step; bypass has not been tried on it.
    variable map_solver shunt
}

proc ::hakdropsizer::runprediction::number {value} {
    format %.6g $value
}

# A netlist line of one kit cell of a role, its pins given as a dict of
# pin and net; power pins take the kit's supplies
proc ::hakdropsizer::runprediction::cell_line {kit name role pins} {
    set cells [dict get $kit stdcells]
    set cell [dict get $cells $role cell]
    set nets {}
    foreach pin [dict get [::hakdropsizer::stdcells::subckt $kit $cell] pins] {
        if {[dict exists $cells power $pin]} {
            lappend nets [dict get $cells power $pin]
        } elseif {[dict exists $pins $pin]} {
            lappend nets [dict get $pins $pin]
        } else {
            error "no net given for pin $pin of $name ($cell)"
        }
    }
    return "$name [join $nets] [dict get $cells prefix]$cell"
}

# The deck of the map: every source of the regulation bench held still
# (clock low, reset high, no load), VOUT on a source that steps about VREF
# and holds each level for a flat, the register set at code by .ic on its
# flip-flops as the bench sets it. A DC sweep of the same circuit took
# about ten times the CPU a point, and gave the same current to 1e-9 at
# 1.49 V at tt.
proc ::hakdropsizer::runprediction::map_deck {spec kit header netlist code} {
    variable map_solver
    variable map_half_range
    variable map_step
    variable map_flat
    variable map_edge
    set units [dict get $spec switch units]
    if {![string is integer -strict $code] || $code < 1 || $code > $units} {
        error "a map at code '$code' needs a code from 1 to $units"
    }
    set on {}
    for {set bit 0} {$bit < $units} {incr bit} {
        lappend on [expr {$bit < $code}]
    }
    set vref [dict get $spec vref]
    set levels [map_levels $vref]
    set points [list 0 [number [lindex $levels 0]]]
    set k 0
    foreach level $levels {
        set start [expr {$k * ($map_edge + $map_flat)}]
        if {$k} {
            lappend points [number [expr {$start + $map_edge}]] [number $level]
        }
        lappend points [number [expr {$start + $map_edge + $map_flat}]] [number $level]
        incr k
    }
    set stop [expr {[llength $levels] * ($map_edge + $map_flat)}]
    set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
        "VIN vin 0 {vdd}" "VCCD vccd 0 {vdd}" "VSS vss 0 0" "VREF vref 0 [number $vref]" "VCLK clk 0 0" "VRST rst_n 0 {vdd}" \
        "VOUT vout 0 pwl([join $points { }])" "x1 vin vccd vss vref vout clk rst_n dldo" \
        ".option [::hakdropsizer::regulation::options $map_solver]" \
        [::hakdropsizer::regulation::register_conditions $spec $kit $on 1 {} x1 .ic]] \n]
    set control [list [::hakdropsizer::regulation::save_line $spec {i(VOUT)}] \
        "tran [number [expr {$map_edge / 10}]] [number $stop] 0 [number $map_flat]" \
        "wrdata map.txt i(VOUT)" {*}[::hakdropsizer::regulation::code_lines $spec $kit]]
    ::hakdropsizer::benches::deck "map of the switch array at code $code" $header $netlist $body {} $control
}

# The VOUT levels of the map, evenly spaced about VREF
proc ::hakdropsizer::runprediction::map_levels {vref} {
    variable map_half_range
    variable map_step
    set count [expr {int(round(2 * $map_half_range / $map_step))}]
    set levels {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend levels [expr {$vref - $map_half_range + $k * $map_step}]
    }
    return $levels
}

# The map {v0 step i} of a written run: lines of time and the current into
# the VOUT source, sampled at the end of each level's flat and divided by
# the code. The switches feed the source, so a unit that feeds VOUT gives
# a positive current.
proc ::hakdropsizer::runprediction::read_map {path code vref} {
    variable map_step
    lassign [map_points $path] times values
    set i {}
    foreach level [map_levels $vref] index [flat_ends $path $times $vref] {
        set current [expr {[lindex $values $index] / double($code)}]
        if {$current <= 0} {
            error "the map $path gives a unit current of [number $current] A at [number $level] V, which feeds no current into VOUT"
        }
        lappend i $current
    }
    dict create v0 [lindex [map_levels $vref] 0] step $map_step i $i corner map
}

# The points {times currents} of a map file
proc ::hakdropsizer::runprediction::map_points {path} {
    time_series $path map
}

# The points {times values} of a file of two columns, time and value, as
# wrdata writes one vector; noun names the file in the errors
proc ::hakdropsizer::runprediction::time_series {path noun} {
    if {![file readable $path]} {
        error "the $noun $path is missing"
    }
    set times {}
    set values {}
    set count 0
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        incr count
        if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]] || ![string is double -strict [lindex $fields 1]]} {
            error "line $count of the $noun $path is garbled: [string trim $line]"
        }
        if {[llength $times] && [lindex $fields 0] < [lindex $times end]} {
            error "line $count of the $noun $path goes back in time: [string trim $line]"
        }
        lappend times [lindex $fields 0]
        lappend values [lindex $fields 1]
    }
    list $times $values
}

# The index of the point at the end of each level's flat
proc ::hakdropsizer::runprediction::flat_ends {path times vref} {
    variable map_flat
    variable map_edge
    set indices {}
    set index 0
    set total [llength $times]
    set k 0
    foreach level [map_levels $vref] {
        set end [expr {($k + 1) * ($map_edge + $map_flat)}]
        while {$index < $total && [lindex $times $index] < $end * (1 - 1e-9)} {
            incr index
        }
        if {$index == $total || abs([lindex $times $index] - $end) > 1e-9 * $end} {
            error "the map $path holds no point at the end of the flat at [number $level] V ([number $end] s)"
        }
        lappend indices $index
        incr k
    }
    return $indices
}

# The capacitance on VOUT from the same map run: the charge that the source
# gives at each step between levels beyond the switches' own current (taken
# as the mean of the two flats' over the edge and the new flat's after
# it), over the step, averaged over the steps
proc ::hakdropsizer::runprediction::map_capacitance {path vref} {
    variable map_step
    variable map_flat
    variable map_edge
    lassign [map_points $path] times values
    set ends [flat_ends $path $times $vref]
    set total 0.0
    set steps 0
    foreach from [lrange $ends 0 end-1] to [lrange $ends 1 end] {
        set charge 0.0
        for {set j $from} {$j < $to} {incr j} {
            set charge [expr {$charge + 0.5 * ([lindex $values $j] + [lindex $values $j+1]) * ([lindex $times $j+1] - [lindex $times $j])}]
        }
        set own [expr {0.5 * ([lindex $values $from] + [lindex $values $to]) * $map_edge + [lindex $values $to] * $map_flat}]
        # the switches feed the source; the source charges the capacitor
        set total [expr {$total + ($own - $charge) / $map_step}]
        incr steps
    }
    set farad [expr {$total / $steps}]
    if {$farad <= 0} {
        error "the map $path gives a capacitance of [number $farad] F on VOUT, which is not above 0"
    }
    return $farad
}

# The map of a netlist at its corner: the sweep, each of whose points must
# hold the code
proc ::hakdropsizer::runprediction::map {spec kit header netlist code {name prediction-map}} {
    set outcome [::hakdropsizer::ngspice::run $name [map_deck $spec $kit $header $netlist $code]]
    set folder [file join [::hakdropsizer::ngspice::runs_dir] $name]
    set map [read_map [file join $folder map.txt] $code [dict get $spec vref]]
    set farad [map_capacitance [file join $folder map.txt] [dict get $spec vref]]
    foreach {time count} [held_codes [file join $folder codes.txt] [words $spec]] {
        if {$count != $code} {
            error "the map's register held code $count, not $code, at [number $time] s"
        }
    }
    dict create map $map capacitance $farad cpu_s [dict get $outcome cpu_s]
}

proc ::hakdropsizer::runprediction::words {spec} {
    set bits $::hakdropsizer::regulation::word_bits
    expr {([dict get $spec switch units] + $bits - 1) / $bits}
}

# {time count ...} of a code file: the time and the number of units on
proc ::hakdropsizer::runprediction::held_codes {path words} {
    if {![file readable $path]} {
        error "the code file $path is missing"
    }
    set held {}
    set count 0
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        incr count
        if {[llength $fields] != $words + 1} {
            error "line $count of the code file $path is garbled: [string trim $line]"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "line $count of the code file $path is garbled: [string trim $line]"
            }
        }
        set words_of [lmap field [lrange $fields 1 end] {
            if {$field < 0 || $field != round($field)} {
                error "line $count of the code file $path holds a word that is no whole number: [string trim $line]"
            }
            expr {round($field)}
        }]
        lappend held [lindex $fields 0] [::hakdropsizer::regulation::code_count $words_of]
    }
    if {![llength $held]} {
        error "the code file $path holds no point"
    }
    return $held
}

# The comparator as loaded in the controller: its netlist (the run's where
# the comparator is a subcircuit there, else carved out of the run's flat
# netlist, as our extraction is, into the runs folder), the lines of the
# comparator with inp on VREF and inn on vout, and the three cells that its
# outputs drive (the direction latch and the ready gate)
proc ::hakdropsizer::runprediction::comparator_lines {spec kit netlist} {
    set text [::hakdropsizer::views::read_text $netlist]
    set source $netlist
    set origin "the run's netlist"
    if {![regexp -nocase -line {^\.subckt\s+dldo_comparator\s} $text]} {
        set source [file join [::hakdropsizer::ngspice::runs_dir] comparator_carved.spice]
        ::hakdropsizer::views::write_file $source [carve_comparator $text]
        set origin "the comparator carved from the run's flat netlist"
    }
    set cells [dict get $kit stdcells]
    set nor [dict get $cells nor]
    set or [dict get $cells or]
    set lines [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $source] \
        "VDD vccd 0 {vdd}" "VSS vss 0 0" "VREF vref 0 [number [dict get $spec vref]]" \
        "xcomparator clk vref vout outp outn vccd vss dldo_comparator" \
        [cell_line $kit xlatch_up nor [dict create [dict get $nor a] outn [dict get $nor b] direction_b [dict get $nor out] direction]] \
        [cell_line $kit xlatch_down nor [dict create [dict get $nor a] outp [dict get $nor b] direction [dict get $nor out] direction_b]] \
        [cell_line $kit xready or [dict create [dict get $or a] outp [dict get $or b] outn [dict get $or out] ready]]]
    list $source $lines $origin
}

# The comparator of a flat netlist (our extraction) as a subcircuit of its
# own: every device and capacitor with a terminal on a node of the
# comparator's instance (xcomparator.), its nets vref and vout renamed to
# its inputs inp and inn. A device there on any other net than its ports
# fails, as does a netlist without the instance's nodes.
proc ::hakdropsizer::runprediction::carve_comparator {text {prefix xcomparator.}} {
    set ports [dict create vref inp vout inn clk clk outp outp outn outn vccd vccd vss vss]
    set joined {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string range $line 1 end]"
        } else {
            lappend joined $line
        }
    }
    set kept {}
    set devices 0
    foreach line $joined {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        if {$kind eq "x"} {
            set model [lsearch -regexp $fields {^sky130_fd_pr__}]
            if {$model < 2} {
                continue
            }
            set nodes [lrange $fields 1 $model-1]
        } elseif {$kind in {c r}} {
            set nodes [lrange $fields 1 2]
        } else {
            continue
        }
        set inside 0
        foreach node $nodes {
            if {[string match $prefix* $node]} {
                set inside 1
            }
        }
        if {!$inside} {
            continue
        }
        set renamed {}
        foreach node $nodes {
            if {[string match $prefix* $node]} {
                lappend renamed [string range $node [string length $prefix] end]
            } elseif {[dict exists $ports $node]} {
                lappend renamed [dict get $ports $node]
            } else {
                error "the comparator's [lindex $fields 0] in the flat netlist lies on the net $node, which is none of its ports"
            }
        }
        set count [llength $nodes]
        lappend kept [join [list [lindex $fields 0] {*}$renamed {*}[lrange $fields [expr {$count + 1}] end]]]
        if {$kind eq "x"} {
            incr devices
        }
    }
    if {!$devices} {
        error "the flat netlist holds no device on a node of $prefix"
    }
    join [list "* dldo_comparator carved from a flat netlist by hakdropsizer: $devices devices" \
        ".subckt dldo_comparator clk inp inn outp outn vccd vss" {*}$kept .ends ""] \n
}

# The trip deck: VOUT below VREF by vd, fed through 1 Mohm onto the
# capacitance on VOUT, so that the comparator's kickback moves it as in the
# regulator, and the comparator bench's bisection of vd
proc ::hakdropsizer::runprediction::trip_deck {spec kit header netlist farad} {
    lassign [comparator_lines $spec $kit $netlist] source lines origin
    set body [join [list {*}$lines "VCLK clk 0 [::hakdropsizer::benches::clock_wave]" \
        "VD vref feed dc {vd}" "RFEED feed vout 1meg" "CVOUT vout 0 [number $farad]" \
        [format ".param per=%s tedge=%s vd=0" [number $::hakdropsizer::benches::period] [number $::hakdropsizer::benches::edge]] \
        ".option method=gear"] \n]
    list [::hakdropsizer::benches::deck "trip point of the comparator as loaded in the controller" $header $source $body {} \
        [::hakdropsizer::benches::trip_control trip_offset_mv]] $origin
}

# The comparator's trip point: VOUT minus VREF, in V, at which its decision
# turns from up to down
proc ::hakdropsizer::runprediction::trip {spec kit header netlist farad {name prediction-trip}} {
    lassign [trip_deck $spec $kit $header $netlist $farad] deck origin
    set outcome [::hakdropsizer::ngspice::run $name $deck trip_offset_mv]
    # vd is VREF minus VOUT at the trip
    dict create trip [expr {-[dict get $outcome figures trip_offset_mv] * 1e-3}] origin $origin cpu_s [dict get $outcome cpu_s]
}

# The kickback deck: the comparator under the regulator's clock, VOUT on a
# source 5 mV below VREF (the decision up) and then 5 mV above it (down);
# for each, the charge that the source gives VOUT from the rising clock
# edge to the start of the falling one (evaluation), and from there to the
# next rising edge (precharge), in the second period
proc ::hakdropsizer::runprediction::kick_deck {spec kit header netlist} {
    variable kick_offset
    lassign [comparator_lines $spec $kit $netlist] source lines origin
    set period [expr {1.0 / [dict get $spec fclk]}]
    set edge $::hakdropsizer::regulation::clock_edge
    set body [join [list {*}$lines "VCLK clk 0 $::hakdropsizer::regulation::clock_source" "VD vref vout dc {vd}" \
        [format ".param per=%s tedge=%s vd=0" [number $period] [number $edge]] ".option method=gear"] \n]
    set control {}
    foreach {sense vd} [list up $kick_offset down -$kick_offset] {
        lappend control "alter vd dc = $vd" "tran 10p [number [expr {2.5 * $period}]] 0 50p" \
            "meas tran evaluate_$sense integ i(VD) from=[number [expr {1.5 * $period}]] to=[number [expr {2 * $period - $edge}]]" \
            "meas tran precharge_$sense integ i(VD) from=[number [expr {2 * $period - $edge}]] to=[number [expr {2.5 * $period - $edge}]]" \
            "print evaluate_$sense precharge_$sense" "destroy all"
    }
    ::hakdropsizer::benches::deck "kickback of the comparator onto VOUT" $header $source $body {} $control
}

# The kickback: for each decision (up, down), the charge that the
# comparator draws from VOUT while it evaluates and while it precharges,
# in C (positive drawn from VOUT): {up {evaluate precharge} down {...}}
proc ::hakdropsizer::runprediction::kick {spec kit header netlist {name prediction-kick}} {
    set wanted {evaluate_up precharge_up evaluate_down precharge_down}
    set outcome [::hakdropsizer::ngspice::run $name [kick_deck $spec $kit $header $netlist] $wanted]
    # i(VD) runs from VREF through the source into VOUT, and on to the comparator
    set figures [dict get $outcome figures]
    dict create up [list [dict get $figures evaluate_up] [dict get $figures precharge_up]] \
        down [list [dict get $figures evaluate_down] [dict get $figures precharge_down]] cpu_s [dict get $outcome cpu_s]
}

# The run's noise: VREF, as written in the run's reference file, at each of
# count decisions ((k + 1/2) periods), less its DC value; each sample the
# value of the last point at or before its decision
proc ::hakdropsizer::runprediction::read_reference {path period count vref} {
    lassign [time_series $path "reference file"] times values
    set last [expr {($count - 0.5) * $period}]
    if {![llength $times] || [lindex $times end] < $last * (1 - 1e-12)} {
        error "the reference file $path ends before the run's decision at [number $last] s"
    }
    set samples {}
    set index 0
    set total [llength $times]
    for {set k 0} {$k < $count} {incr k} {
        set instant [expr {($k + 0.5) * $period}]
        while {$index + 1 < $total && [lindex $times $index+1] <= $instant * (1 + 1e-12)} {
            incr index
        }
        if {[lindex $times $index] > $instant * (1 + 1e-12)} {
            error "the reference file $path starts after the run's first decision"
        }
        lappend samples [expr {[lindex $values $index] - $vref}]
    }
    return $samples
}

# The update delay of a run from its code file: for each change of the code
# before the end of its count periods, the time from the rising clock edge
# before it ((k + 1/2) periods) to the middle of the two points between
# which it changed. Returns the mean, least and greatest delay in s and
# the number of changes.
proc ::hakdropsizer::runprediction::update_delay {path period words count} {
    set points [held_codes $path $words]
    set delays {}
    set previous_time {}
    set previous_code {}
    foreach {time code} $points {
        if {$time >= $count * $period} {
            break
        }
        if {$previous_code ne "" && $code != $previous_code} {
            set k [expr {int(floor($time / $period - 0.5))}]
            set edge [expr {($k + 0.5) * $period}]
            if {$k < 0} {
                error "the code file $path changes at [number $time] s, before the run's first clock edge"
            }
            set delay [expr {(max($previous_time, $edge) + $time) / 2 - $edge}]
            if {$delay >= $period / 2} {
                error "the code file $path changes at [number $time] s, [number [expr {$delay * 1e9}]] ns after the clock edge before it"
            }
            lappend delays $delay
        }
        set previous_time $time
        set previous_code $code
    }
    if {![llength $delays]} {
        error "the code of the code file $path never changes, so it gives no update delay"
    }
    dict create mean [expr {[::tcl::mathop::+ {*}$delays] / [llength $delays]}] \
        least [::tcl::mathfunc::min {*}$delays] greatest [::tcl::mathfunc::max {*}$delays] changes [llength $delays]
}

# The error of a prediction against the bench, in percent of the bench
proc ::hakdropsizer::runprediction::error_pct {predicted measured} {
    if {![string is double -strict $predicted] || ![string is double -strict $measured]
            || [regexp -nocase {nan|inf} "$predicted $measured"] || $measured <= 0} {
        error "a prediction of '$predicted' against a bench figure of '$measured' gives no error"
    }
    expr {abs($predicted - $measured) / $measured * 100}
}

# The first period whose code differs between the prediction's and the
# run's codes (numbers of units on), or -1 where none does over the shorter
proc ::hakdropsizer::runprediction::parting {predicted measured} {
    set periods [expr {min([llength $predicted], [llength $measured])}]
    for {set k 0} {$k < $periods} {incr k} {
        if {[lindex $predicted $k] != [lindex $measured $k]} {
            return $k
        }
    }
    return -1
}

# The prediction of a regulation run from its inputs, measured as the file's
# head says: the loop on the run's time line with them
proc ::hakdropsizer::runprediction::inputs {spec kit corner load header netlist result} {
    set folder [dict get $result folder]
    set schedule [dict get $result schedule]
    set period [dict get $schedule period]
    set count [expr {int(round([dict get $schedule end] / $period))}]
    set first [expr {int(round([dict get $schedule start] / $period))}]
    # the map at the code that the run holds at its window's start
    if {[llength [dict get $result codes]] <= $first} {
        error "the run holds [llength [dict get $result codes]] period starts, fewer than its window needs"
    }
    set code [::hakdropsizer::regulation::code_count [lindex [dict get $result codes] $first]]
    set noise [read_reference [file join $folder reference.txt] $period $count [dict get $spec vref]]
    set delay [update_delay [file join $folder codes.txt] $period [words $spec] $count]
    set mapped [map $spec $kit $header $netlist [expr {max(1, $code)}]]
    set farad [dict get $mapped capacitance]
    set tripped [trip $spec $kit $header $netlist $farad]
    set kicked [kick $spec $kit $header $netlist]
    set table [::hakdropsizer::predictor::unit_current [::hakdropsizer::regulation::corner_map $spec $corner] [dict get $spec vref]]
    dict create map_code [expr {max(1, $code)}] table_unit $table noise $noise delay $delay map [dict get $mapped map] trip [dict get $tripped trip] \
        trip_origin [dict get $tripped origin] count $count first $first capacitance $farad \
        kick [dict create up [lmap charge [dict get $kicked up] {expr {$charge / $farad}}] \
            down [lmap charge [dict get $kicked down] {expr {$charge / $farad}}]] \
        cpu_s [expr {[dict get $mapped cpu_s] + [dict get $tripped cpu_s] + [dict get $kicked cpu_s]}]
}

# The bounds that a run's own decisions put on its comparator's trip point:
# each decision's margin (VOUT less VREF less the noise sample, in V) and
# its direction (up, down, or "" where the code could not move); a
# decision down needs a margin above the trip point, one up a margin below
# it. Returns {low high}, -Inf or Inf where no decision bounds that side.
proc ::hakdropsizer::runprediction::trip_bounds {margins directions} {
    if {[llength $margins] != [llength $directions] || ![llength $margins]} {
        error "the trip bounds take one direction for each of one or more margins"
    }
    set low -Inf
    set high Inf
    foreach margin $margins direction $directions {
        switch -- $direction {
            up {
                set low [expr {max($low, $margin)}]
            }
            down {
                set high [expr {min($high, $margin)}]
            }
            "" {}
            default {
                error "a decision's direction is up, down or none, not '$direction'"
            }
        }
    }
    list $low $high
}

# The run's decisions: the margin at each of count decisions, read from its
# waveform, and the direction of the code's move after it
proc ::hakdropsizer::runprediction::run_decisions {spec result noise count} {
    lassign [::hakdropsizer::regulation::read_waveform [file join [dict get $result folder] waveform.txt]] times volts
    set period [dict get $result schedule period]
    set codes [lmap words [dict get $result codes] {::hakdropsizer::regulation::code_count $words}]
    set units [dict get $spec switch units]
    set margins {}
    set directions {}
    for {set k 0} {$k < $count} {incr k} {
        set instant [expr {($k + 0.5) * $period}]
        set value [dict get [::hakdropsizer::regulation::span_figures $times $volts $instant [expr {$instant * (1 + 1e-9)}]] low]
        lappend margins [expr {$value - [dict get $spec vref] - [lindex $noise $k]}]
        set before [lindex $codes $k]
        set after [lindex $codes $k+1]
        lappend directions [expr {$after > $before ? "up" : ($after < $before ? "down" : "")}]
    }
    list $margins $directions
}

# The loop on given inputs against the run: predicted figures, the code
# period by period and the error of the ripple where the load is the
# ripple row's
proc ::hakdropsizer::runprediction::compare {spec load result inputs} {
    set loop [dict replace [::hakdropsizer::predictor::loop_parameters $spec] cout [dict get $inputs capacitance]]
    dict with inputs {}
    set line [::hakdropsizer::predictor::timeline $loop $map [dict get $result state] $load $noise $trip \
        [dict get $delay mean] $count $first $count $kick]
    set measured [dict get $result measured]
    set bench_ripple [expr {([dict get $measured vout_high] - [dict get $measured vout_low]) * 1e3}]
    set predicted_ripple [expr {([dict get $line high] - [dict get $line low]) * 1e3}]
    set bench_codes [lmap words [dict get $result codes] {::hakdropsizer::regulation::code_count $words}]
    set figures [dict create predicted_ripple_mv $predicted_ripple \
        predicted_error_mv [expr {([dict get $line mean] - [dict get $spec vref]) * 1e3}] \
        predicted_vout_min_v [dict get $line low] \
        update_delay_ns [expr {[dict get $delay mean] * 1e9}] \
        trip_mv [expr {$trip * 1e3}] \
        capacitance_pf [expr {$capacitance * 1e12}] \
        kick_up_mv [expr {[lindex [dict get $kick up] 0] * 1e3}] kick_down_mv [expr {[lindex [dict get $kick down] 0] * 1e3}] \
        map_unit_ua [expr {[::hakdropsizer::predictor::unit_current $map [dict get $spec vref]] * 1e6}] \
        map_against_table_pct [expr {([::hakdropsizer::predictor::unit_current $map [dict get $spec vref]] / $table_unit - 1) * 100}] \
        codes_part_at [parting [dict get $line codes] $bench_codes]]
    if {abs($load - [dict get $spec loop ripple_load]) <= 1e-6 * $load} {
        dict set figures prediction_error_pct [error_pct $predicted_ripple $bench_ripple]
    }
    # a check of the trip point: the bounds that the run's own decisions
    # put on it, printed where a decision bounds that side
    lassign [run_decisions $spec $result $noise $count] margins directions
    lassign [trip_bounds $margins $directions] low high
    if {$low > -Inf} {
        dict set figures run_trip_above_mv [expr {$low * 1e3}]
    }
    if {$high < Inf} {
        dict set figures run_trip_below_mv [expr {$high * 1e3}]
    }
    dict set figures trip_within_run_bounds [expr {$low <= $trip && $trip <= $high}]
    dict create figures $figures codes [dict get $line codes] bench_codes $bench_codes bench_ripple_mv $bench_ripple
}
