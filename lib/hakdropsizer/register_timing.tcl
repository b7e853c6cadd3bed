# The register-timing bench. Only the rows that a step can change are
# clocked and steered, so each corner runs four cases: the code of units on
# in pairs turning down, in which two rows change and two must hold, and
# the thermometer code at each row boundary stepping up, down and down
# again across it. VOUT is held at VREF, and VREF lies 10 mV above or below
# it in each period, so that each decision goes the way the case asks.
namespace eval ::hakdropsizer::register_timing {
    variable difference 0.01
    # the gates are read this far into the period after a decision
    variable settled 0.45
    # The bench keeps shunt without bypass. On our extraction at ss -40 C
    # bypass left every bit as it was but moved the setup margin from
    # 1.733 to 1.789 ns, more than the 20 ps within which two extractions
    # must agree (the Run times notes, "Solver trials on the extraction").
    variable solver shunt
}

# The code of the pair case: units on in pairs, from bit 0
proc ::hakdropsizer::register_timing::pattern {spec} {
    lmap bit [::hakdropsizer::regulation::bits $spec] {expr {$bit % 4 < 2}}
}

# The cases of the bench, each a dict of name, the code at the start (one
# on-flag per bit), the direction latched at the start (1 for up) and the
# decision of each period
proc ::hakdropsizer::register_timing::cases {spec} {
    set slices $::hakdropsizer::controller::row_slices
    set units [dict get $spec switch units]
    set list [list [dict create name pairs on [pattern $spec] up 1 decisions {0}]]
    for {set boundary $slices} {$boundary < $units} {incr boundary $slices} {
        set on [lmap bit [::hakdropsizer::regulation::bits $spec] {expr {$bit < $boundary}}]
        lappend list [dict create name boundary$boundary on $on up 0 decisions {1 0 0}]
    }
    return $list
}

# The most periods of a case, which the VREF source of the bench covers
proc ::hakdropsizer::register_timing::period_count {spec} {
    tcl::mathfunc::max {*}[lmap case [cases $spec] {llength [dict get $case decisions]}]
}

proc ::hakdropsizer::register_timing::testbench {spec kit symbol} {
    variable difference
    set count [period_count $spec]
    set points [list 0 {{vref+dv0}}]
    for {set k 1} {$k < $count} {incr k} {
        set start [expr {$k == 1 ? "per" : "$k*per"}]
        lappend points "{$start}" "{vref+dv[expr {$k - 1}]}" "{$start+tedge}" "{vref+dv$k}"
    }
    set instances [::hakdropsizer::regulation::bench_instances $symbol [dict create \
        VOUT {{vref}} \
        VREF "pwl([join $points { }])"]]
    set number ::hakdropsizer::regulation::number

    # defaults: the decisions of the first boundary case
    set steps [lmap up [dict get [lindex [cases $spec] 1] decisions] {
        expr {$up ? $difference : -$difference}
    }]
    set code [format ".param vdd=%s vref=%s per=%s tedge=%s" [dict get $spec vin] [dict get $spec vref] \
        [$number [expr {1.0 / [dict get $spec fclk]}]] [$number $::hakdropsizer::regulation::clock_edge]]
    set k 0
    foreach step $steps {
        append code " dv$k=$step"
        incr k
    }
    dict create instances $instances code $code
}

# The register after one step of a direction: a list of on-flags per bit
proc ::hakdropsizer::register_timing::step {on up} {
    set count [llength $on]
    set next {}
    for {set bit 0} {$bit < $count} {incr bit} {
        if {$up} {
            lappend next [expr {$bit == 0 ? 1 : [lindex $on $bit-1]}]
        } else {
            lappend next [expr {$bit == $count - 1 ? 0 : [lindex $on $bit+1]}]
        }
    }
    return $next
}

# The periods of a case, each a dict: the decision's clock edge, the
# direction before it (old) and after it (up), the rows that the code
# before it enables, the bits whose data change with the direction and the
# register after it. A row that is not enabled keeps its bits.
proc ::hakdropsizer::register_timing::periods {spec case} {
    set slices $::hakdropsizer::controller::row_slices
    set period [expr {1.0 / [dict get $spec fclk]}]
    set on [dict get $case on]
    set old [dict get $case up]
    set list {}
    set k 0
    foreach up [dict get $case decisions] {
        set enabled [::hakdropsizer::controller::enabled_rows $on $slices]
        set before [step $on $old]
        set moved [step $on $up]
        set after {}
        set changing {}
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            if {[lindex $enabled [expr {$bit / $slices}]]} {
                lappend after [lindex $moved $bit]
                if {[lindex $before $bit] != [lindex $moved $bit]} {
                    lappend changing $bit
                }
            } else {
                lappend after [lindex $on $bit]
            }
        }
        lappend list [dict create edge [expr {($k + 0.5) * $period}] old $old up $up enabled $enabled \
            changing $changing after $after]
        set on $after
        set old $up
        incr k
    }
    return $list
}

# The waveforms that a case's run writes, as {key vector}: the direction,
# ready, every row's clock and enable, and the data of every bit that
# changes in one of its periods
proc ::hakdropsizer::register_timing::waves {spec rows case} {
    set prefix x1.xcontroller
    set waves [list direction v($prefix.direction) ready v($prefix.ready)]
    for {set row 0} {$row < $rows} {incr row} {
        lappend waves clock$row v($prefix.clock$row) enable$row v($prefix.enable$row)
    }
    set bits {}
    foreach period [periods $spec $case] {
        lappend bits {*}[dict get $period changing]
    }
    foreach bit [lsort -integer -unique $bits] {
        lappend waves data$bit v($prefix.d$bit)
    }
    return $waves
}

# Control lines of a case's run and the figures that it prints, each name
# led by prefix: every gate's level in each period. The waveforms go to
# the file given.
proc ::hakdropsizer::register_timing::control {spec rows case {prefix {}} {file waves.txt}} {
    variable settled
    set number ::hakdropsizer::regulation::number
    set period [expr {1.0 / [dict get $spec fclk]}]
    set waves [waves $spec $rows $case]
    set stop [expr {[llength [dict get $case decisions]] * $period}]
    set lines [list "tran [$number [expr {$period / 1000}]] [$number $stop] 0 [$number [expr {$period / 100}]]"]
    set wanted {}
    set k 0
    foreach entry [periods $spec $case] {
        set at [$number [expr {[dict get $entry edge] + $settled * $period}]]
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            lappend lines "meas tran ${prefix}gate${bit}_$k find v(x1.gate$bit) at=$at"
            lappend wanted ${prefix}gate${bit}_$k
        }
        incr k
    }

    # The crossings are found afterwards from the written waveforms,
    # because a row that is not enabled never clocks and a register
    # clocked too early changes its muxes' inputs so that some data never
    # cross, and a failed measure would void the run.
    lappend lines "print [join $wanted { }]" "wrdata $file [join [dict values $waves] { }]"
    list $lines $wanted
}

# The waveforms of a run: the times and a list of values per vector,
# from wrdata's pairs of columns
proc ::hakdropsizer::register_timing::read_data {path count} {
    if {![file readable $path]} {
        error "the data waveform $path is missing"
    }
    set times {}
    set columns [lrepeat $count {}]
    set number 0
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        incr number
        if {[llength $words] != 2 * $count || [lsearch -not -regexp $words {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$}] >= 0} {
            error "line $number of the data waveform $path is garbled: $line"
        }
        lappend times [lindex $words 0]
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [lindex $words [expr {2 * $index + 1}]]
        }
    }
    if {[llength $times] < 2} {
        error "the data waveform $path holds fewer than two points"
    }
    list $times $columns
}

# The times between a start and a stop at which a waveform crosses a
# level, rising or falling, linear between points; at most limit of them
# where limit is above 0
proc ::hakdropsizer::register_timing::crossings {times values level start {stop Inf} {limit 0}} {
    set found {}
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start
                && ($previous_value - $level) * ($value - $level) <= 0 && $value != $previous_value} {
            set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at >= $stop} {
                break
            }
            if {$at > $start} {
                lappend found $at
                if {[llength $found] == $limit} {
                    break
                }
            }
        }
        if {$time >= $stop} {
            break
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# The first crossing after a start, or "" where there is none before the stop
proc ::hakdropsizer::register_timing::crossing {times values level start {stop Inf}} {
    lindex [crossings $times $values $level $start $stop 1] 0
}

# The times of a case's run, as figures takes them. For each period k,
# the first crossing within one period after its decision's clock edge of
# the direction (latchK), ready (readyK), each row's clock (clockR_K) and
# each changing data (dataB_K), left out where there is none, and the
# crossings of each row's enable (enableR_K, a list) from the decision
# before to the end of that period.
proc ::hakdropsizer::register_timing::measure {spec rows case path vdd} {
    set period [expr {1.0 / [dict get $spec fclk]}]
    set waves [waves $spec $rows $case]
    lassign [read_data $path [dict size $waves]] times columns
    ::hakdropsizer::regulation::clock_edges_resolved $times $period
    set level [expr {$vdd / 2.0}]
    set values {}
    foreach key [dict keys $waves] column $columns {
        dict set values $key $column
    }
    set measured {}
    set start 0.0
    set k 0
    foreach entry [periods $spec $case] {
        set edge [dict get $entry edge]
        set stop [expr {$edge + $period}]
        set firsts [list latch$k direction ready$k ready]
        for {set row 0} {$row < $rows} {incr row} {
            lappend firsts clock${row}_$k clock$row
        }
        foreach bit [dict get $entry changing] {
            lappend firsts data${bit}_$k data$bit
        }
        foreach {name key} $firsts {
            set at [crossing $times [dict get $values $key] $level $edge $stop]
            if {$at ne ""} {
                dict set measured $name $at
            }
        }
        for {set row 0} {$row < $rows} {incr row} {
            dict set measured enable${row}_$k [crossings $times [dict get $values enable$row] $level $start $stop]
        }
        set start $edge
        incr k
    }
    return $measured
}

# A measured value that must be a number
proc ::hakdropsizer::register_timing::value {measured case name} {
    if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
            || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
        error "the register-timing run of case $case gave no measured $name"
    }
    dict get $measured $name
}

# The figures from the measured times (s) and levels (V) of every case, a
# dict of case name and the values that measure and the gates' figures
# give. Per period, the first clock of an enabled row less the last data
# change (the setup margin) and less the ready edge, the last data change
# less the direction's change, and the first clock less each enable's last
# crossing before it (the enable margin), each the worst over every period
# of every case. Counted are the bits that did not take their expected
# value, the rows whose clock rose without their enable or stayed low with
# it, and the data that should have changed and never did. A period none
# of whose data changed gives no margin, because a register clocked too
# early can leave every data of a later period where it was.
proc ::hakdropsizer::register_timing::figures {spec rows measured vdd} {
    set direction_to_data -Inf
    set ready_to_clock Inf
    set margin Inf
    set enable_margin Inf
    set wrong 0
    set clocks_wrong 0
    set unchanged 0
    foreach case [cases $spec] {
        set name [dict get $case name]
        if {![dict exists $measured $name]} {
            error "the register-timing runs gave no case $name"
        }
        set values [dict get $measured $name]
        set k 0
        foreach entry [periods $spec $case] {
            set enabled [dict get $entry enabled]
            set changing [dict get $entry changing]

            # Row clocks
            set first_clock Inf
            for {set row 0} {$row < $rows} {incr row} {
                set clocked [dict exists $values clock${row}_$k]
                if {$clocked} {
                    set at [value $values $name clock${row}_$k]
                    if {[lindex $enabled $row]} {
                        set first_clock [expr {min($first_clock, $at)}]
                    }
                }
                if {$clocked != [lindex $enabled $row]} {
                    incr clocks_wrong
                }
            }

            # Ready, direction and data
            set ready [value $values $name ready$k]
            if {$first_clock < Inf} {
                set ready_to_clock [expr {min($ready_to_clock, $first_clock - $ready)}]
            }
            set last_data -Inf
            foreach bit $changing {
                if {[dict exists $values data${bit}_$k]} {
                    set last_data [expr {max($last_data, [value $values $name data${bit}_$k])}]
                } else {
                    incr unchanged
                }
            }
            if {$last_data > -Inf} {
                set latch [value $values $name latch$k]
                set direction_to_data [expr {max($direction_to_data, $last_data - $latch)}]
                if {$first_clock < Inf} {
                    set margin [expr {min($margin, $first_clock - $last_data)}]
                }
            }

            # Enables. One that has not changed since the decision before
            # counts from that decision; none comes before the first.
            for {set row 0} {$row < $rows} {incr row} {
                if {![dict exists $values enable${row}_$k]} {
                    error "the register-timing run of case $name gave no crossings enable${row}_$k"
                }
                set last [expr {$k > 0 ? $previous_edge : -Inf}]
                foreach at [dict get $values enable${row}_$k] {
                    if {![string is double -strict $at] || [regexp -nocase {nan|inf} $at]} {
                        error "the register-timing run of case $name gave a crossing of enable${row}_$k that is no number: $at"
                    }
                    if {$at < $first_clock} {
                        set last [expr {max($last, $at)}]
                    }
                }
                if {$first_clock < Inf && $last > -Inf} {
                    set enable_margin [expr {min($enable_margin, $first_clock - $last)}]
                }
            }

            # Bits
            foreach bit [::hakdropsizer::regulation::bits $spec] {
                set on [expr {[value $values $name gate${bit}_$k] < $vdd / 2}]
                if {$on != [lindex [dict get $entry after] $bit]} {
                    incr wrong
                }
            }
            set previous_edge [dict get $entry edge]
            incr k
        }
    }
    if {$margin == Inf} {
        error "no period of the register-timing runs clocked an enabled row after its data changed"
    }
    if {$enable_margin == Inf} {
        error "no period of the register-timing runs clocked an enabled row after a decision or an enable change"
    }
    dict create direction_to_data_ns [expr {$direction_to_data * 1e9}] ready_to_clock_ns [expr {$ready_to_clock * 1e9}] \
        setup_margin_ns [expr {$margin * 1e9}] enable_margin_ns [expr {$enable_margin * 1e9}] \
        bits_wrong $wrong row_clocks_wrong $clocks_wrong data_unchanged $unchanged
}

# The corner's cases in one deck, one after another: the deck's .ic holds
# the first case's register state as parameters, and each later case sets
# its own with alterparam and reset. A reset repeats the operating point
# but not the loading of the kit, which took about 40 of the 70 s of a
# start on our extraction.
proc ::hakdropsizer::register_timing::deck {spec kit corner header netlist {solver default}} {
    variable difference
    if {$solver eq "default"} {
        set solver $::hakdropsizer::register_timing::solver
    }
    set build [::hakdropsizer::target::build_dir $spec]
    set rows [dict get [::hakdropsizer::controller::cell $spec $kit] rows]
    set cases [cases $spec]

    # each case's state and decisions as values of the deck's parameters
    set nets {}
    set settings {}
    foreach case $cases {
        set terms [::hakdropsizer::regulation::register_terms $spec $kit [dict get $case on] [dict get $case up] {}]
        if {![llength $nets]} {
            set nets [dict keys $terms]
        } elseif {[dict keys $terms] ne $nets} {
            error "the register-timing case [dict get $case name] sets other nodes than the first case"
        }
        set values {}
        set index 0
        foreach level [dict values $terms] {
            lappend values ic$index $level
            incr index
        }
        # a case shorter than the source repeats its last decision
        set decisions [dict get $case decisions]
        for {set k 0} {$k < [period_count $spec]} {incr k} {
            set up [lindex $decisions [expr {min($k, [llength $decisions] - 1)}]]
            lappend values dv$k [expr {$up ? $difference : -$difference}]
        }
        lappend settings $values
    }
    set conditions {}
    set index 0
    foreach net $nets {
        lappend conditions "+ v($net)={ic$index}"
        incr index
    }

    # the save line, then the cases
    set vectors {}
    foreach case $cases {
        lappend vectors {*}[dict values [waves $spec $rows $case]]
    }
    set lines [list [::hakdropsizer::regulation::save_line $spec [lsort -unique $vectors]]]
    set wanted {}
    set first 1
    foreach case $cases values $settings {
        set label [dict get $case name]
        if {!$first} {
            foreach {parameter value} $values {
                lappend lines "alterparam $parameter=$value"
            }
            lappend lines reset
        }
        lassign [control $spec $rows $case ${label}_ waves-$label.txt] case_lines case_wanted
        lappend lines {*}$case_lines
        lappend wanted {*}$case_wanted
        set first 0
    }
    set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
        [::hakdropsizer::benches::body [file join $build register_timing.spice]] \
        ".option [::hakdropsizer::regulation::options $solver]" .ic {*}$conditions] \n]
    set deck [::hakdropsizer::benches::deck "register timing at $corner, [llength $cases] cases" $header $netlist $body \
        [lindex $settings 0] $lines]
    list $deck $wanted
}

# The bench at a corner: the deck's run, then each case's figures under
# their own names
proc ::hakdropsizer::register_timing::run {spec kit corner header netlist vdd {name register_timing} {solver default}} {
    set rows [dict get [::hakdropsizer::controller::cell $spec $kit] rows]
    lassign [deck $spec $kit $corner $header $netlist $solver] deck wanted
    set outcome [::hakdropsizer::ngspice::run $name $deck $wanted]
    set folder [file join [::hakdropsizer::ngspice::runs_dir] $name]
    set figures [dict get $outcome figures]
    set measured {}
    foreach case [cases $spec] {
        set label [dict get $case name]
        set values {}
        dict for {key value} $figures {
            if {[string match ${label}_* $key]} {
                dict set values [string range $key [string length ${label}_] end] $value
            }
        }
        dict set measured $label [dict merge $values [measure $spec $rows $case [file join $folder waves-$label.txt] $vdd]]
    }
    dict create figures [figures $spec $rows $measured $vdd] cpu_s [dict get $outcome cpu_s]
}

# signoff's command bench at SIGNOFF_CORNER
proc ::hakdropsizer::register_timing::command {args} {
    ::hakdropsizer::regulation::corner_command register_timing {*}$args
}
