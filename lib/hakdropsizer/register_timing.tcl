# The register-timing bench. VOUT is held 10 mV from VREF, so the first
# decision turns the direction, down in one run and up in the other, both
# from a code of two units on and two off in turn, in which 62 of the 64 mux
# outputs change with the direction. The setup margin is the first register
# clock less the last data change at a flip-flop.
namespace eval ::hakdropsizer::register_timing {
    variable difference 0.01
}

# The code of the bench: units on in pairs, from bit 0
proc ::hakdropsizer::register_timing::pattern {spec} {
    lmap bit [::hakdropsizer::regulation::bits $spec] {expr {$bit % 4 < 2}}
}

proc ::hakdropsizer::register_timing::testbench {spec kit symbol} {
    variable difference
    set instances [::hakdropsizer::regulation::bench_instances $symbol {
        VOUT {{vref}}
        VREF {{vref+dv}}
    }]
    set number ::hakdropsizer::regulation::number
    set code [format ".param vdd=%s vref=%s per=%s tedge=%s dv=%s" [dict get $spec vin] [dict get $spec vref] \
        [$number [expr {1.0 / [dict get $spec fclk]}]] [$number $::hakdropsizer::regulation::clock_edge] $difference]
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

# The decisions, one per run: down from up, then up from down. For each,
# the clock edge, the direction it takes, the bits whose data change with
# the direction and the register after it.
proc ::hakdropsizer::register_timing::decisions {spec} {
    set period [expr {1.0 / [dict get $spec fclk]}]
    set on [pattern $spec]
    set list {}
    foreach up {0 1} {
        # the muxes' outputs under the old direction and under the new one
        set before [step $on [expr {1 - $up}]]
        set after [step $on $up]
        set changing {}
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            if {[lindex $before $bit] != [lindex $after $bit]} {
                lappend changing $bit
            }
        }
        lappend list [dict create edge [expr {0.5 * $period}] up $up changing $changing after $after]
    }
    return $list
}

# Control lines of decision k's run
proc ::hakdropsizer::register_timing::control {spec controller vdd k} {
    set number ::hakdropsizer::regulation::number
    set period [expr {1.0 / [dict get $spec fclk]}]
    set half [$number [expr {$vdd / 2}]]
    set rows [dict get $controller rows]
    set decision [lindex [decisions $spec] $k]
    set stop [expr {[dict get $decision edge] + 0.5 * $period}]
    set lines [list "tran [$number [expr {$period / 1000}]] [$number $stop] 0 [$number [expr {$period / 100}]]"]
    set wanted {}
    set edge [$number [dict get $decision edge]]
    set settled [$number [expr {[dict get $decision edge] + 0.45 * $period}]]
    lappend lines "meas tran latch$k when v(x1.xcontroller.direction)=$half cross=1 td=$edge" \
        "meas tran ready$k when v(x1.xcontroller.ready)=$half rise=1 td=$edge"
    lappend wanted latch$k ready$k

    for {set row 0} {$row < $rows} {incr row} {
        lappend lines "meas tran clock${row}_$k when v(x1.xcontroller.clock$row)=$half rise=1 td=$edge"
        lappend wanted clock${row}_$k
    }

    foreach bit [::hakdropsizer::regulation::bits $spec] {
        lappend lines "meas tran gate${bit}_$k find v(x1.gate$bit) at=$settled"
        lappend wanted gate${bit}_$k
    }

    # The data are written out and their crossings found afterwards,
    # because a register clocked too early changes its muxes' inputs and
    # some data then never cross, where a failed measure would void the run.
    set vectors [lmap bit [dict get $decision changing] {string cat "v(x1.xcontroller.d" $bit ")"}]
    lappend lines "print [join $wanted { }]" "wrdata data.txt [join $vectors { }]"
    list $lines $wanted
}

# The data waveforms of a run: the times and a list of values per vector,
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

# The first time after a start at which a waveform crosses a level, linear
# between points, or "" where it never does
proc ::hakdropsizer::register_timing::crossing {times values level start} {
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start
                && ($previous_value - $level) * ($value - $level) <= 0 && $value != $previous_value} {
            set at [expr {$previous_time + ($level - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            if {$at > $start} {
                return $at
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return ""
}

# The figures from the measured times (s) and levels (V): per decision the
# time from the latch's change to the last data change, from the ready edge
# to the first register clock and between the two, each worst over both
# decisions, the bits that did not take the value of their data and the
# data that should have changed and never did. A data time that is absent
# stands for no crossing.
proc ::hakdropsizer::register_timing::figures {spec rows measured vdd} {
    set direction_to_data -Inf
    set ready_to_clock Inf
    set margin Inf
    set wrong 0
    set unchanged 0
    set k 0
    foreach decision [decisions $spec] {
        set names [list latch$k ready$k]
        for {set row 0} {$row < $rows} {incr row} {
            lappend names clock${row}_$k
        }
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            lappend names gate${bit}_$k
        }
        foreach bit [dict get $decision changing] {
            if {[dict exists $measured data${bit}_$k]} {
                lappend names data${bit}_$k
            } else {
                incr unchanged
            }
        }
        foreach name $names {
            if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
                    || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
                error "the register-timing run gave no measured $name"
            }
        }
        set last_data -Inf
        foreach bit [dict get $decision changing] {
            if {[dict exists $measured data${bit}_$k]} {
                set last_data [expr {max($last_data, [dict get $measured data${bit}_$k])}]
            }
        }
        if {$last_data == -Inf} {
            error "decision $k changes no flip-flop's data"
        }
        set first_clock Inf
        for {set row 0} {$row < $rows} {incr row} {
            set first_clock [expr {min($first_clock, [dict get $measured clock${row}_$k])}]
        }
        set direction_to_data [expr {max($direction_to_data, $last_data - [dict get $measured latch$k])}]
        set ready_to_clock [expr {min($ready_to_clock, $first_clock - [dict get $measured ready$k])}]
        set margin [expr {min($margin, $first_clock - $last_data)}]
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            set on [expr {[dict get $measured gate${bit}_$k] < $vdd / 2}]
            if {$on != [lindex [dict get $decision after] $bit]} {
                incr wrong
            }
        }
        incr k
    }
    dict create direction_to_data_ns [expr {$direction_to_data * 1e9}] ready_to_clock_ns [expr {$ready_to_clock * 1e9}] \
        setup_margin_ns [expr {$margin * 1e9}] bits_wrong $wrong data_unchanged $unchanged
}

proc ::hakdropsizer::register_timing::run {spec kit corner header netlist vdd {name register_timing}} {
    set build [::hakdropsizer::target::build_dir $spec]
    set controller [::hakdropsizer::controller::cell $spec $kit]
    variable difference
    set jobs {}
    set k 0
    foreach decision [decisions $spec] {
        set up [dict get $decision up]
        lassign [control $spec $controller $vdd $k] lines wanted
        set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
            [::hakdropsizer::benches::body [file join $build register_timing.spice]] ".option [::hakdropsizer::regulation::options]" \
            [::hakdropsizer::regulation::register_conditions $spec $kit [pattern $spec] [expr {1 - $up}] {}]] \n]
        set direction [expr {$up ? "up" : "down"}]
        set parameters [list dv [expr {$up ? $difference : -$difference}]]
        set deck [::hakdropsizer::benches::deck "register timing at $corner, turning $direction" $header $netlist $body $parameters $lines]
        lappend jobs [list $name-$direction $deck $wanted]
        incr k
    }
    set measured {}
    set cpu 0.0
    set k 0
    foreach outcome [::hakdropsizer::ngspice::pool $jobs] decision [decisions $spec] job $jobs {
        set measured [dict merge $measured [dict get $outcome figures]]
        set cpu [expr {$cpu + [dict get $outcome cpu_s]}]
        set changing [dict get $decision changing]
        set path [file join [::hakdropsizer::ngspice::runs_dir] [lindex $job 0] data.txt]
        lassign [read_data $path [llength $changing]] times columns
        ::hakdropsizer::regulation::clock_edges_resolved $times [expr {1.0 / [dict get $spec fclk]}]
        foreach bit $changing values $columns {
            set at [crossing $times $values [expr {$vdd / 2.0}] [dict get $decision edge]]
            if {$at ne ""} {
                dict set measured data${bit}_$k $at
            }
        }
        incr k
    }
    dict create figures [figures $spec [dict get $controller rows] $measured $vdd] cpu_s $cpu
}

# signoff's command bench at SIGNOFF_CORNER
proc ::hakdropsizer::register_timing::command {args} {
    ::hakdropsizer::regulation::corner_command register_timing {*}$args
}
