# The regulation bench of the whole regulator. A whole-block transient
# costs seconds of CPU per clock period, so a run never climbs from reset:
# it starts at the state that the loop predictor gives for the corner and
# load, with .ic on VOUT, on the 64 register outputs and on the storage
# nodes inside each flip-flop, settles and measures a fixed window. At the
# corners of the stretch rows (tt) the 0.1 mA run then steps the load to
# 1 mA and the 0.5 mA run steps VIN; every run writes the register's code
# at the start of each period.
namespace eval ::hakdropsizer::regulation {
    variable settle_periods 4
    variable window_periods 32
    # The corners at which the steps are appended. The locked stretch rows
    # are judged at tt; a crossing run outside CI gives "all"
    # (bench regulation --stretch all).
    variable stretch_corners {tt}
    # after the load step: the run and its last periods, whose band is the
    # steady state that settling is measured against
    variable step_periods 61
    variable band_periods 10
    # after the VIN step: a settle and a second, shorter window, whose mean
    # is taken over several cycles of the limit cycle all the same
    variable line_settle_periods 8
    variable line_window_periods 16
    variable clock_edge 100e-12
    variable load_edge 100e-9
    variable line_edge 100e-9
    variable line_step 0.1
    variable max_step 10e-9
    # Gear with KLU. abstol is raised from 1e-12 A because the branch
    # currents of the reference and reset sources, which carry only gate
    # charge, failed their convergence test at a clock edge and ended runs
    # with a time step too small. shunt, the benches' choice, adds 1 Tohm
    # from every node to ground (ngspice's rshunt): on our extraction of
    # dldo every run with KLU alone stopped with a time step too small at a
    # rising clock edge, and with the shunts it ran through. sparse takes
    # ngspice's Sparse 1.3 in place of KLU, which ran through as well at
    # 1.8 times the CPU. The trials are in the Run times notes ("The
    # extracted regulator"): on the schematic shunt gave plain's code at
    # every period start at the three points of design review T5. The last
    # three are trials of the CI hour on our extraction (the Run times
    # notes, "Solver trials on the extraction"): shunt with bypass, with
    # reltol 2e-3 in place of 1e-3 and with trtol 14 in place of 7.
    # shunt_bypass, the benches' choice now, kept every code at the three
    # points of design review T5 and in the start-up run, and cost 24 to
    # 34% less CPU; reltol and trtol each changed a code.
    variable solvers {
        plain {method=gear klu abstol=1e-10}
        bypass {method=gear klu abstol=1e-10 bypass=1}
        shunt {method=gear klu abstol=1e-10 rshunt=1e12}
        sparse {method=gear abstol=1e-10}
        shunt_bypass {method=gear klu abstol=1e-10 rshunt=1e12 bypass=1}
        shunt_reltol {method=gear klu abstol=1e-10 rshunt=1e12 reltol=2e-3}
        shunt_trtol {method=gear klu abstol=1e-10 rshunt=1e12 trtol=14}
    }
    variable solver shunt_bypass
    # the register's code is read in words of this many bits
    variable word_bits 16
    variable heavy_load 1e-3
    # The clock is a repeated PWL, rising half a period in and falling in
    # the last edge time of the period. A PULSE source at ss -40 C and 1 mA
    # let the solver step from a rising edge's start 3.9 ns on in one step,
    # so the comparator, the register and every flip-flop moved at once and
    # the code fell to nothing; the PWL's breakpoints held at every edge.
    variable clock_source {pwl(0 0 {per/2} 0 {per/2+tedge} {vdd} {per-tedge} {vdd} {per} 0) r=0}
}

proc ::hakdropsizer::regulation::number {value} {
    format %.6g $value
}

# The bench's instances and code for the testbench writer. The noise rides
# on the reference source itself: with a second source in series for it, a
# run took several times the CPU. The loads carry nothing at 0 V: below the
# roll-off voltage they fall linearly to zero.
proc ::hakdropsizer::regulation::testbench {spec kit symbol} {
    set instances [bench_instances $symbol {
        VIN {pwl(0 {vdd} {tline} {vdd} {tline+tline_edge} {vdd+dvin})}
        VREF {dc {vref} trrandom(2 {per} {per/4} {nsigma} 0)}
        VLEVEL {pwl(0 {iload} {tstep} {iload} {tstep+tstep_edge} {istep})}
    }]
    set rolloff [dict get $spec loop load_rolloff]
    set code [join [list \
        [format ".param vdd=%s vref=%s per=%s tedge=%s iload=0 istep=0 tstep=1 tstep_edge=%s dvin=0 tline=1 tline_edge=%s nsigma=0" \
            [dict get $spec vin] [dict get $spec vref] [number [expr {1.0 / [dict get $spec fclk]}]] \
            [number $::hakdropsizer::regulation::clock_edge] [number $::hakdropsizer::regulation::load_edge] \
            [number $::hakdropsizer::regulation::line_edge]] \
        "* load: v(level) amperes above the roll-off, falling to nothing at 0 V" \
        "BLOAD vout 0 I = v(level) * min(1, max(v(vout), 0) / $rolloff)"] \n]
    dict create instances $instances code $code
}

# The predicted start state {code vout} of a corner and load, from the
# prediction saved with the sizing
proc ::hakdropsizer::regulation::start_state {spec corner load} {
    set state [dict get [saved_row $spec $corner $load] nominal start]
    lassign $state code volts
    if {[llength $state] != 2 || ![string is integer -strict $code] || ![string is double -strict $volts]
            || $code < 0 || $code > [dict get $spec switch units]} {
        set path [file join [::hakdropsizer::target::build_dir $spec] prediction.tcl]
        error "the prediction $path gives the start state '$state' at $corner and [number $load] A, which is no code and voltage"
    }
    return $state
}

# The row of a corner and load in the prediction saved with the sizing (a
# crossing corner's that of the tool's corner beside it)
proc ::hakdropsizer::regulation::saved_row {spec corner load} {
    set corner [::hakdropsizer::target::tool_corner $corner]
    set path [file join [::hakdropsizer::target::build_dir $spec] prediction.tcl]
    set tables [::hakdropsizer::target::read_dict $path prediction]
    if {[catch {dict size $tables}] || ![dict exists $tables $corner rows]} {
        error "the prediction $path holds no table for corner $corner: run hakdropsizer predict"
    }
    foreach row [dict get $tables $corner rows] {
        if {![dict exists $row load] || ![dict exists $row nominal start]} {
            error "the prediction $path has a garbled row at corner $corner"
        }
        if {abs([dict get $row load] - $load) <= 1e-6 * $load} {
            return $row
        }
    }
    error "the prediction $path holds no row for [number $load] A at corner $corner"
}

# The state {code vout} of one of the predictor's entries at a corner
# (reset, light or heavy: every switch off at 0 V, or the end of its run at
# the light or the heavy load), with the unit table's map as in its table
proc ::hakdropsizer::regulation::entry_state {spec corner entry} {
    set loop [::hakdropsizer::predictor::loop_parameters $spec]
    set map [corner_map $spec $corner]
    set states [::hakdropsizer::predictor::entry_states $loop $map [dict get $spec loop light_load] [dict get $spec iload_max]]
    if {![dict exists $states $entry]} {
        error "no entry '$entry' of the predictor (there are worst, [join [dict keys $states] {, }])"
    }
    lassign [dict get $states $entry] code volts
    list $code [format %.6g $volts]
}

# .ic of a start state: VOUT, every register output, the storage nodes of
# every flip-flop and the direction latch. Bits below the code are on, but
# for the bits of bubble, which start off.
proc ::hakdropsizer::regulation::initial_conditions {spec kit state {instance x1} {bubble {}}} {
    lassign $state code volts
    set on {}
    for {set bit 0} {$bit < [dict get $spec switch units]} {incr bit} {
        lappend on [expr {$bit < $code && $bit ni $bubble}]
    }
    foreach bit $bubble {
        if {![string is integer -strict $bit] || $bit < 0 || $bit >= $code} {
            error "a bubble at '$bit' does not lie below the start code $code"
        }
    }
    register_conditions $spec $kit $on [expr {$volts < [dict get $spec vref]}] $volts $instance
}

# .ic (or .nodeset) of a register state: a list of one flag per bit, 1 where
# the switch is on, the direction (1 for up) and VOUT, left out when empty
proc ::hakdropsizer::regulation::register_conditions {spec kit on up volts {instance x1} {keyword .ic}} {
    set lines {}
    foreach {net level} [register_terms $spec $kit $on $up $volts $instance] {
        lappend lines "+ v($net)=$level"
    }
    return "$keyword\n[join $lines \n]"
}

# The nets and levels of a register state, as register_conditions sets them
proc ::hakdropsizer::regulation::register_terms {spec kit on up volts {instance x1}} {
    set cells [dict get $kit stdcells]
    set vdd [dict get $kit vdd]
    set flop [dict get $cells flop]
    set stored_off [dict get $cells stored_off]
    set levels_off [::hakdropsizer::stdcells::state_nodes $kit [dict get $flop cell] [dict get $flop stored] $stored_off]
    set levels_on [::hakdropsizer::stdcells::state_nodes $kit [dict get $flop cell] [dict get $flop stored] [expr {1 - $stored_off}]]
    set separate [expr {[dict get $flop stored] ne [dict get $flop gate]}]
    if {[llength $on] != [dict get $spec switch units]} {
        error "a register state of [llength $on] bits, not [dict get $spec switch units]"
    }
    set terms {}
    if {$volts ne ""} {
        lappend terms vout [number $volts]
    }
    set bit 0
    foreach flag $on {
        set levels [expr {$flag ? $levels_on : $levels_off}]
        dict for {node level} $levels {
            if {$node eq [dict get $flop stored]} {
                set net [expr {$separate ? "$instance.xcontroller.bit$bit" : "$instance.gate$bit"}]
            } elseif {$node eq [dict get $flop gate]} {
                set net $instance.gate$bit
            } else {
                set net $instance.xcontroller.xflop$bit.$node
            }
            lappend terms $net [expr {$level * $vdd}]
        }
        incr bit
    }
    lappend terms $instance.xcontroller.direction [expr {$up * $vdd}] \
        $instance.xcontroller.direction_b [expr {(1 - $up) * $vdd}]
}

# Times of a run at a load: the window, and where stretch is true the step
# and its figures' spans; settle gives other settling periods than the
# bench's own
proc ::hakdropsizer::regulation::schedule {spec load {stretch 1} {settle {}}} {
    variable settle_periods
    variable window_periods
    variable step_periods
    variable band_periods
    variable line_settle_periods
    variable line_window_periods
    set period [expr {1.0 / [dict get $spec fclk]}]
    if {$settle eq ""} {
        set settle $settle_periods
    }
    set start [expr {$settle * $period}]
    set end [expr {$start + $window_periods * $period}]
    set schedule [dict create period $period start $start end $end stop $end kind plain]
    if {!$stretch} {
        return $schedule
    }
    if {abs($load - [dict get $spec loop light_load]) <= 1e-6 * $load} {
        set step [expr {$end + $period / 4}]
        set stop [expr {$end + $step_periods * $period}]
        dict set schedule kind load_step
        dict set schedule step $step
        dict set schedule band_start [expr {$stop - $band_periods * $period}]
        dict set schedule stop $stop
    } elseif {abs($load - [dict get $spec loop ripple_load]) <= 1e-6 * $load} {
        set step [expr {$end + $period / 4}]
        set second [expr {$end + $line_settle_periods * $period}]
        dict set schedule kind line_step
        dict set schedule step $step
        dict set schedule second_start $second
        dict set schedule second_end [expr {$second + $line_window_periods * $period}]
        dict set schedule stop [dict get $schedule second_end]
    }
    return $schedule
}

# Parameters and control lines of a run at a load
proc ::hakdropsizer::regulation::control {spec kit sigma load {stretch 1} {settle {}}} {
    variable max_step
    variable heavy_load
    variable line_step
    set schedule [schedule $spec $load $stretch $settle]
    dict with schedule {}
    set parameters [list iload [number $load] istep [number $load] nsigma [number $sigma]]
    if {$kind eq "load_step"} {
        lset parameters 3 [number $heavy_load]
        lappend parameters tstep [number $step]
    } elseif {$kind eq "line_step"} {
        lappend parameters tline [number $step] dvin [number $line_step]
    }
    set window "from=[number $start] to=[number $end]"
    set lines [list [save_line $spec {i(vccd) v(vref)}] "tran [number [expr {$period / 100}]] [number $stop] 0 [number $max_step]" \
        "meas tran vout_mean avg v(vout) $window" \
        "meas tran vout_high max v(vout) $window" \
        "meas tran vout_low min v(vout) $window" \
        "meas tran vccd_current avg i(vccd) $window"]
    set wanted {vout_mean vout_high vout_low vccd_current}
    if {$kind eq "load_step"} {
        lappend lines "meas tran step_low min v(vout) from=[number $step] to=[number $stop]"
        lappend wanted step_low
    } elseif {$kind eq "line_step"} {
        lappend lines "meas tran second_mean avg v(vout) from=[number $second_start] to=[number $second_end]"
        lappend wanted second_mean
    }
    lappend lines "print [join $wanted { }]" "wrdata waveform.txt v(vout) i(vccd)" "wrdata reference.txt v(vref)" {*}[code_lines $spec $kit]
    list $parameters $lines $wanted $schedule
}

# The control line that keeps only the vectors that a whole-block bench
# reads: VOUT, the given ones and the 64 gates. A run that kept every node
# grew from 1.9 GiB to 2.15 GiB over its periods, and eight of them beside
# the test files ran the machine out of memory.
proc ::hakdropsizer::regulation::save_line {spec extra {instance x1}} {
    set vectors [list v(vout) {*}$extra]
    foreach bit [bits $spec] {
        lappend vectors v($instance.gate$bit)
    }
    return "save [join $vectors { }]"
}

# Control lines that write the register's code: one vector per word of
# word_bits bits, bit i of a word set where that unit's gate is below half
# the controller supply, which turns its switch on; codes.txt holds the time
# and the words
proc ::hakdropsizer::regulation::code_lines {spec kit {instance x1}} {
    variable word_bits
    set half [number [expr {[dict get $kit vdd] / 2.0}]]
    set units [dict get $spec switch units]
    set lines {}
    set names {}
    for {set first 0} {$first < $units} {incr first $word_bits} {
        set terms {}
        for {set bit $first} {$bit < min($units, $first + $word_bits)} {incr bit} {
            lappend terms "[expr {1 << ($bit - $first)}] * (v($instance.gate$bit) lt $half)"
        }
        set name code_word[llength $names]
        lappend names $name
        lappend lines "let $name = [join $terms { + }]"
    }
    lappend lines "set wr_singlescale" "wrdata codes.txt [join $names { }]"
}

# The code at the start of each period of a run, from its codes.txt: a list
# of words per period, period 0 being the start state, each word taken at
# the last point at or before the period's start
proc ::hakdropsizer::regulation::read_codes {path period words} {
    if {![file readable $path]} {
        error "the code file $path is missing"
    }
    set codes {}
    set count 0
    set last {}
    set time {}
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        incr count
        if {[llength $fields] != $words + 1 || [lsearch -not -inline [lmap field $fields {string is double -strict $field}] 1] ne ""} {
            error "line $count of the code file $path is garbled: [string trim $line]"
        }
        set values {}
        foreach field [lrange $fields 1 end] {
            if {$field < 0 || $field != round($field)} {
                error "line $count of the code file $path holds a word that is no whole number: [string trim $line]"
            }
            lappend values [expr {round($field)}]
        }
        set previous $time
        set time [lindex $fields 0]
        if {$previous ne "" && $time < $previous} {
            error "line $count of the code file $path goes back in time: [string trim $line]"
        }
        while {$time > [llength $codes] * $period + 1e-12} {
            if {$last eq ""} {
                error "the code file $path starts after the run's start"
            }
            lappend codes $last
        }
        set last $values
    }
    if {$last eq ""} {
        error "the code file $path holds no point"
    }
    while {[llength $codes] * $period <= $time + 1e-12} {
        lappend codes $last
    }
    return $codes
}

# The number of units on in a code of words
proc ::hakdropsizer::regulation::code_count {words} {
    set count 0
    foreach word $words {
        for {} {$word > 0} {set word [expr {$word >> 1}]} {
            incr count [expr {$word & 1}]
        }
    }
    return $count
}

# Two runs' codes period by period: the number of periods compared and the
# first period whose code differs, or "" where none does over the shorter run
proc ::hakdropsizer::regulation::compare_codes {first second} {
    set periods [expr {min([llength $first], [llength $second])}]
    for {set k 0} {$k < $periods} {incr k} {
        if {[lindex $first $k] ne [lindex $second $k]} {
            return [list $periods $k]
        }
    }
    list $periods {}
}

# Columns {time v(vout) i(vccd)} of the run's waveform, as written by wrdata
proc ::hakdropsizer::regulation::read_waveform {path} {
    if {![file readable $path]} {
        error "the waveform $path is missing"
    }
    set text [::hakdropsizer::views::read_text $path]
    set times {}
    set volts {}
    set currents {}
    set count 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        incr count
        if {[llength $words] != 4 || ![string is double -strict [lindex $words 0]]
                || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 3]]} {
            error "line $count of the waveform $path is garbled: [string trim $line]"
        }
        lappend times [lindex $words 0]
        lappend volts [lindex $words 1]
        lappend currents [lindex $words 3]
    }
    if {[llength $times] < 2} {
        error "the waveform $path holds fewer than two points"
    }
    list $times $volts $currents
}

# Mean (trapezoidal), least and greatest value of a waveform over a span,
# the span's ends interpolated
proc ::hakdropsizer::regulation::span_figures {times values from to} {
    if {$to <= $from || $from < [lindex $times 0] || $to > [lindex $times end] * (1 + 1e-9)} {
        error "the span [number $from] to [number $to] s lies outside the waveform"
    }
    set area 0.0
    set low Inf
    set high -Inf
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $previous_time} {
            set a [expr {max($from, $previous_time)}]
            set b [expr {min($to, $time)}]
            if {$b > $a} {
                set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
                set va [expr {$previous_value + $slope * ($a - $previous_time)}]
                set vb [expr {$previous_value + $slope * ($b - $previous_time)}]
                set area [expr {$area + 0.5 * ($va + $vb) * ($b - $a)}]
                set low [expr {min($low, $va, $vb)}]
                set high [expr {max($high, $va, $vb)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    if {$low == Inf} {
        error "the span [number $from] to [number $to] s holds no point of the waveform"
    }
    dict create mean [expr {$area / ($to - $from)}] low $low high $high
}

# Settling after the load step: the band is VOUT's range over the run's last
# periods, and the time is that of the last point outside it. Returns the
# time in s and whether VOUT was still outside the band in the period before
# it begins, in which case the time is only a lower bound.
proc ::hakdropsizer::regulation::settling {times values step band_start stop period} {
    set band [span_figures $times $values $band_start $stop]
    set low [dict get $band low]
    set high [dict get $band high]
    set last $step
    foreach time $times value $values {
        if {$time < $step || $time > $band_start} {
            continue
        }
        if {$value < $low - 1e-9 || $value > $high + 1e-9} {
            set last $time
        }
    }
    list [expr {$last - $step}] [expr {$last > $band_start - $period}]
}

# The reported figures of a run from its measured ones (V and A) and the
# comparator's offset sigma (V)
proc ::hakdropsizer::regulation::figures {spec load measured schedule waveform offset_sigma} {
    set vref [dict get $spec vref]
    set kind [dict get $schedule kind]
    set needed {vout_mean vout_high vout_low vccd_current}
    if {$kind eq "load_step"} {
        lappend needed step_low
    } elseif {$kind eq "line_step"} {
        lappend needed second_mean
    }
    foreach name $needed {
        if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
                || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
            error "the run gave no measured $name"
        }
    }
    set figures [dict create \
        vout_error_mv [expr {([dict get $measured vout_mean] - $vref) * 1e3}] \
        iq_ua [expr {-[dict get $measured vccd_current] * 1e6}]]
    # the mean error's magnitude and three budgeted offset sigmas
    dict set figures error_budget_mv [expr {abs([dict get $figures vout_error_mv]) + 3 * $offset_sigma * 1e3}]
    if {abs($load - [dict get $spec loop ripple_load]) <= 1e-6 * $load} {
        dict set figures ripple_mv [expr {([dict get $measured vout_high] - [dict get $measured vout_low]) * 1e3}]
    }
    if {abs($load - [dict get $spec iload_max]) <= 1e-6 * $load} {
        dict set figures vout_min_v [dict get $measured vout_low]
        dict set figures offset_trough_mv [expr {($vref - [dict get $measured vout_low] + 3 * $offset_sigma) * 1e3}]
    }
    if {$kind eq "load_step"} {
        dict set figures undershoot_mv [expr {($vref - [dict get $measured step_low]) * 1e3}]
        lassign $waveform times volts
        lassign [settling $times $volts [dict get $schedule step] [dict get $schedule band_start] [dict get $schedule stop] [dict get $schedule period]] time bound
        dict set figures settling_us [expr {$time * 1e6}]
        dict set figures settling_bound $bound
    } elseif {$kind eq "line_step"} {
        # the magnitude: a fall of the mean is as much a miss as a rise
        dict set figures line_regulation_mv_per_v \
            [expr {abs([dict get $measured second_mean] - [dict get $measured vout_mean]) * 1e3 / $::hakdropsizer::regulation::line_step}]
    }
    return $figures
}

# The kit cells' netlist, unless the block's netlist carries the cells
# already, as signoff's does
proc ::hakdropsizer::regulation::cell_includes {spec kit netlist} {
    set text [::hakdropsizer::views::read_text $netlist]
    set flop [dict get $kit stdcells prefix][dict get $kit stdcells flop cell]
    if {[regexp -nocase -line "^\\.subckt\\s+$flop\\s" $text]} {
        return {}
    }
    set cells [file join [::hakdropsizer::target::build_dir $spec] stdcells.spice]
    if {![file readable $cells]} {
        error "the kit cells' netlist $cells is missing: run hakdropsizer views"
    }
    list ".include \"[file normalize $cells]\""
}

# The comparator noise that the bench applies, from the comparator sizing's
# estimate, in V
proc ::hakdropsizer::regulation::noise_sigma {spec} {
    set path [file join [::hakdropsizer::target::build_dir $spec] sizing.tcl]
    set sizing [::hakdropsizer::target::read_dict $path sizing]
    if {![dict exists $sizing comparator_estimate noise_mv] || ![string is double -strict [dict get $sizing comparator_estimate noise_mv]]} {
        error "the sizing $path holds no comparator noise estimate: run hakdropsizer size"
    }
    expr {[dict get $sizing comparator_estimate noise_mv] * 1e-3}
}

# The option line of a solver of the list, "default" naming the benches' own
proc ::hakdropsizer::regulation::options {{name default}} {
    variable solvers
    variable solver
    if {$name eq "default"} {
        set name $solver
    }
    if {![dict exists $solvers $name]} {
        error "no solver '$name' (there are default, [join [dict keys $solvers] {, }])"
    }
    dict get $solvers $name
}

# Whether a run at a corner appends its step: stretch is a list of corners
# or "all"
proc ::hakdropsizer::regulation::stretched {corner stretch} {
    expr {$stretch eq "all" || $corner in $stretch}
}

# One run at a corner and load on a netlist, with a header of models,
# temperature, seed and vdd. Returns the figures, the measured values, the
# schedule, the start state, the code at the start of each period and the
# run's CPU seconds. settings may give stretch (corners, or "all"), solver
# (a name of the solver list), bubble (bits below the start code that
# start off) and entry (worst, or an entry of the predictor to start from
# with the predictor's entry and settling periods before the window).
proc ::hakdropsizer::regulation::run {spec kit corner load header netlist {name regulation} {settings {}}} {
    variable stretch_corners
    variable word_bits
    set settings [dict merge [dict create stretch $stretch_corners solver default bubble {} entry worst] $settings]
    set build [::hakdropsizer::target::build_dir $spec]
    set body [::hakdropsizer::benches::body [file join $build regulation.spice]]
    if {[dict get $settings entry] eq "worst"} {
        set state [start_state $spec $corner $load]
        set settle {}
    } else {
        # the predictor's run: its entry periods and its settle before the window
        set state [entry_state $spec $corner [dict get $settings entry]]
        set settle [expr {[dict get $spec loop entry_periods] + [dict get $spec loop settle_periods]}]
    }
    lassign [control $spec $kit [noise_sigma $spec] $load [stretched $corner [dict get $settings stretch]] $settle] parameters lines wanted schedule
    set body [join [list {*}[cell_includes $spec $kit $netlist] $body ".option [options [dict get $settings solver]]" \
        [initial_conditions $spec $kit $state x1 [dict get $settings bubble]]] \n]
    set deck [::hakdropsizer::benches::deck "regulation at $corner, [number $load] A" $header $netlist $body $parameters $lines]
    set outcome [::hakdropsizer::ngspice::run $name $deck $wanted]
    set folder [file join [::hakdropsizer::ngspice::runs_dir] $name]
    set period [expr {1.0 / [dict get $spec fclk]}]
    set waveform [read_waveform [file join $folder waveform.txt]]
    clock_edges_resolved [lindex $waveform 0] $period
    set codes [read_codes [file join $folder codes.txt] $period [expr {([dict get $spec switch units] + $word_bits - 1) / $word_bits}]]
    set measured [dict get $outcome figures]
    set figures [figures $spec $load $measured $schedule $waveform [expr {[::hakdropsizer::comparator::offset_target $spec] * 1e-3}]]
    dict create figures $figures measured $measured schedule $schedule state $state codes $codes \
        cpu_s [dict get $outcome cpu_s] folder $folder
}

# signoff's command bench at SIGNOFF_CORNER and SIGNOFF_ILOAD, with
# --stretch CORNERS (a comma list, or all), --solver NAME, --bubble BITS
# (a comma list, or none) and --entry NAME (worst, the saved prediction's
# start; or one of the predictor's entries, reset, light or heavy, from
# whose state the run settles over the predictor's entry and settling
# periods before its window) before the target
proc ::hakdropsizer::regulation::command {args} {
    set settings {}
    while {[string match --* [lindex $args 0]]} {
        set args [lassign $args option value]
        if {$value eq ""} {
            error "the option $option of the regulation bench needs a value"
        }
        switch -- $option {
            --stretch {
                dict set settings stretch [expr {$value eq "all" ? "all" : [split $value ,]}]
            }
            --solver {
                options $value
                dict set settings solver $value
            }
            --bubble {
                dict set settings bubble [expr {$value eq "none" ? {} : [split $value ,]}]
            }
            --entry {
                if {$value ni {worst reset light heavy}} {
                    error "no entry '$value' of the regulation bench (there are worst, reset, light, heavy)"
                }
                dict set settings entry $value
            }
            default {
                error "no option '$option' of the regulation bench (there are --stretch, --solver, --bubble and --entry)"
            }
        }
    }
    signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_ILOAD}
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set result [run $spec $kit $::env(SIGNOFF_CORNER) $::env(SIGNOFF_ILOAD) \
        [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] regulation $settings]
    lassign [dict get $result state] code volts
    puts "start state: code $code, VOUT [number $volts] V (predicted, entry [expr {[dict exists $settings entry] ? [dict get $settings entry] : "worst"}]); CPU [format %.1f [dict get $result cpu_s]] s"
    puts "code at the start of each period: [lmap word [dict get $result codes] {code_count $word}]"
    # the bench's post step: the loop predictor on the run's own inputs
    set started [clock milliseconds]
    set inputs [::hakdropsizer::runprediction::inputs $spec $kit $::env(SIGNOFF_CORNER) $::env(SIGNOFF_ILOAD) \
        [file normalize $::env(SIGNOFF_HEADER)] [file normalize $::env(SIGNOFF_NETLIST)] $result]
    set prediction [::hakdropsizer::runprediction::compare $spec $::env(SIGNOFF_ILOAD) $result $inputs]
    set seconds [expr {[dict get $inputs cpu_s] + ([clock milliseconds] - $started) / 1000.0}]
    puts "predicted code at the start of each period: [dict get $prediction codes]"
    puts [format "prediction: map from the netlist at code %d, trip point on %s, update delay %.2f to %.2f ns over %d changes; %.1f s of CPU against the run's %.1f s (%.3f)" \
        [dict get $inputs map_code] [dict get $inputs trip_origin] [expr {[dict get $inputs delay least] * 1e9}] \
        [expr {[dict get $inputs delay greatest] * 1e9}] [dict get $inputs delay changes] $seconds [dict get $result cpu_s] \
        [expr {$seconds / max(1e-9, [dict get $result cpu_s])}]]
    set figures [dict merge [dict get $result figures] [dict get $prediction figures] [dict create prediction_cpu_s $seconds]]
    # the table saved with the sizing, at the unit table's map (design review S5)
    set row [saved_row $spec $::env(SIGNOFF_CORNER) $::env(SIGNOFF_ILOAD)]
    if {![dict exists $row nominal ripple_mv] || ![string is double -strict [dict get $row nominal ripple_mv]]} {
        error "the saved prediction's row at $::env(SIGNOFF_CORNER) and $::env(SIGNOFF_ILOAD) A holds no ripple"
    }
    dict set figures table_ripple_mv [dict get $row nominal ripple_mv]
    dict set figures table_error_pct [::hakdropsizer::runprediction::error_pct [dict get $row nominal ripple_mv] [dict get $prediction bench_ripple_mv]]
    if {[dict exists $figures settling_bound]} {
        if {[dict get $figures settling_bound]} {
            puts "VOUT was still outside the final band one period before it: settling_us is a lower bound"
        }
        dict unset figures settling_bound
    }
    print $figures
}

# The hand figure of iq: the nets that vccd charges once in every clock
# period, each at its capacitance from a small-signal run of the cells
# alone, I = C V f. Counted: both integration nodes, one latch node, one
# output with the inputs it drives and the tail of the comparator; the ready
# path with the nets inside its cells and the clock inputs of every row's
# clock gate with the nodes that follow them; for each clocked row (clocked,
# the mean number of rows enabled in a period) the rest of its gate, its
# clock net and the clock nodes inside its flip-flops, and its direction
# path from the hold latch to the 16 mux selects as if the decision changed
# in every period, which a limit cycle of two periods does; the hold
# latches' data inputs. Left out: the enable logic, which changes only when
# the code's edge moves between rows, and the one slice that changes in a
# period.
proc ::hakdropsizer::regulation::iq_estimate {spec kit header comparator clocked {name iq_estimate}} {
    set cells [dict get $kit stdcells]
    set controller [::hakdropsizer::controller::cell $spec $kit]
    set vdd [dict get $kit vdd]
    set build [::hakdropsizer::target::build_dir $spec]
    set units [dict get $spec switch units]
    set rows [dict get $controller rows]
    set stages [dict get $controller stages]
    set power [dict get $cells power]

    # one copy of each cell, every input on its own source at the level of
    # the precharge phase (clock low, both comparator outputs low)
    set lines [list "* switched capacitance of the comparator and the controller's cells" \
        ".include \"[file normalize [file join $build stdcells.spice]]\"" ".include \"$comparator\"" ".include \"$header\"" \
        "VCCD vccd 0 {vdd}" "VSS vss 0 0" "VCLK clk 0 0" "VREF vref 0 [dict get $spec vref]" \
        "xcomparator clk vref vref outp outn vccd vss dldo_comparator"]
    set probes {}
    set sources {}
    foreach role {or nor delay clock_gate hold buffer mux flop} {
        set cell [dict get $cells $role cell]
        set subckt [::hakdropsizer::stdcells::subckt $kit $cell]
        set nets {}
        foreach pin [dict get $subckt pins] {
            if {[dict exists $power $pin]} {
                lappend nets [dict get $power $pin]
            } elseif {$pin in [input_pins $kit $role]} {
                # the preset held off; the gate and the hold enabled, so
                # that their clocked and transparent paths are loaded
                set level [expr {($role eq "flop" && $pin eq [dict get $cells flop preset])
                    || ($role eq "clock_gate" && $pin eq [dict get $cells clock_gate enable])
                    || ($role eq "hold" && $pin eq [dict get $cells hold enable]) ? "{vdd}" : 0}]
                lappend nets $role.$pin
                lappend lines "V$role.$pin $role.$pin 0 dc $level ac 0"
                dict set sources $role.$pin V$role.$pin
            } else {
                lappend nets $role.$pin
                dict set probes $role.$pin $role.$pin
            }
        }
        lappend lines "x$role [join $nets] [dict get $cells prefix]$cell"
        foreach net [::hakdropsizer::stdcells::internal_nets $kit $cell] {
            dict set probes $role.$net x$role.$net
        }
    }
    foreach net {intp intn latp tail} {
        dict set probes comparator.$net xcomparator.$net
    }
    dict set probes comparator.outp outp

    # one unit AC current into each probed net, one unit AC voltage on
    # each input source, one at a time
    set frequency 1e9
    set index 0
    set keys {}
    set control {}
    foreach {key net} $probes {
        lappend lines "I$index 0 $net dc 0 ac 0"
        lappend control "alter @i$index\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
            "let c$index = imag(1 / v($net)) / (2 * pi * $frequency)" "print c$index" "alter @i$index\[acmag\] = 0" "destroy all"
        dict set keys c$index $key
        incr index
    }
    foreach {key source} $sources {
        set device [string tolower $source]
        lappend control "alter @$device\[acmag\] = 1" "ac lin 1 $frequency $frequency" \
            "let c$index = -imag(i($source)) / (2 * pi * $frequency)" "print c$index" "alter @$device\[acmag\] = 0" "destroy all"
        dict set keys c$index $key
        incr index
    }
    lappend lines .control {*}$control .endc .end
    set outcome [::hakdropsizer::ngspice::run $name [join $lines \n] [dict keys $keys]]
    set capacitance {}
    dict for {figure key} $keys {
        set farad [dict get $outcome figures $figure]
        if {$farad <= 0} {
            error "the net $key shows a capacitance of $farad F, which is not above 0"
        }
        dict set capacitance $key $farad
    }

    # the nets of the block, each a sum of the cells' pins and nets
    set c $capacitance
    set or [dict get $cells or]
    set nor [dict get $cells nor]
    set delay [dict get $cells delay]
    set gate [dict get $cells clock_gate]
    set hold [dict get $cells hold]
    set flop [dict get $cells flop]
    set slices [expr {$units / $rows}]
    set gate_front [dict get $c clock_gate.[dict get $gate clock]]
    foreach net [::hakdropsizer::stdcells::follower_nodes $kit [dict get $gate cell] [dict get $gate clock]] {
        set gate_front [expr {$gate_front + [dict get $c clock_gate.$net]}]
    }
    set terms [dict create]
    dict set terms comparator [expr {[dict get $c comparator.intp] + [dict get $c comparator.intn] + [dict get $c comparator.latp] \
        + [dict get $c comparator.tail] + [dict get $c comparator.outp] + [dict get $c or.[dict get $or a]] + [dict get $c nor.[dict get $nor a]]}]
    dict set terms ready [expr {[inside $kit $c or] + [dict get $c or.[dict get $or out]] + [dict get $c delay.[dict get $delay in]]}]
    dict set terms delay_chain [expr {$stages * ([inside $kit $c delay] + [dict get $c delay.[dict get $delay out]]) \
        + ($stages - 1) * [dict get $c delay.[dict get $delay in]] + $rows * $gate_front}]
    dict set terms row_clocks [expr {$clocked * ([inside $kit $c clock_gate] + [dict get $c clock_gate.[dict get $gate clock]] - $gate_front \
        + [dict get $c clock_gate.[dict get $gate out]] + $slices * [dict get $c flop.[dict get $flop clock]])}]
    set inside 0.0
    foreach net [::hakdropsizer::stdcells::follower_nodes $kit [dict get $flop cell] [dict get $flop clock]] {
        set inside [expr {$inside + [dict get $c flop.$net]}]
    }
    dict set terms flop_clocks [expr {$clocked * $slices * $inside}]
    set buffer [dict get $cells buffer]
    set mux [dict get $cells mux]
    set select [dict get $c mux.[dict get $mux select]]
    foreach net [::hakdropsizer::stdcells::follower_nodes $kit [dict get $mux cell] [dict get $mux select]] {
        set select [expr {$select + [dict get $c mux.$net]}]
    }
    dict set terms direction [expr {2 * ([dict get $c nor.[dict get $nor out]] + [dict get $c nor.[dict get $nor b]]) \
        + $rows * [dict get $c hold.[dict get $hold data]] \
        + $clocked * ([inside $kit $c hold] + [dict get $c hold.[dict get $hold out]] + [dict get $c buffer.[dict get $buffer in]] \
            + [inside $kit $c buffer] + [dict get $c buffer.[dict get $buffer out]] + $slices * $select)}]
    set total 0.0
    dict for {term farad} $terms {
        set total [expr {$total + $farad}]
    }
    dict create terms $terms farad $total ampere [expr {$total * $vdd * [dict get $spec fclk]}] clocked $clocked
}

# The mean number of rows enabled over the periods of a run, from its codes
# (words per period) and the rule of the row enables
proc ::hakdropsizer::regulation::clocked_rows {spec codes} {
    variable word_bits
    if {![llength $codes]} {
        error "no codes to count the clocked rows of"
    }
    set units [dict get $spec switch units]
    set total 0
    foreach words $codes {
        set on {}
        for {set bit 0} {$bit < $units} {incr bit} {
            lappend on [expr {([lindex $words [expr {$bit / $word_bits}]] >> ($bit % $word_bits)) & 1}]
        }
        incr total [::tcl::mathop::+ {*}[::hakdropsizer::controller::enabled_rows $on $::hakdropsizer::controller::row_slices]]
    }
    expr {double($total) / [llength $codes]}
}

# The capacitance of the nets inside a cell of a role, summed
proc ::hakdropsizer::regulation::inside {kit capacitance role} {
    set total 0.0
    foreach net [::hakdropsizer::stdcells::internal_nets $kit [dict get $kit stdcells $role cell]] {
        set total [expr {$total + [dict get $capacitance $role.$net]}]
    }
    return $total
}

# Input pins of a cell role in the kit table
proc ::hakdropsizer::regulation::input_pins {kit role} {
    set cell [dict get $kit stdcells $role]
    switch -- $role {
        or - nor {list [dict get $cell a] [dict get $cell b]}
        delay - buffer {list [dict get $cell in]}
        clock_gate {list [dict get $cell clock] [dict get $cell enable]}
        hold {list [dict get $cell data] [dict get $cell enable]}
        flop {list [dict get $cell clock] [dict get $cell data] [dict get $cell preset]}
        mux {list [dict get $cell when_low] [dict get $cell when_high] [dict get $cell select]}
        default {error "no input pins known for role $role"}
    }
}

# The sources and the regulator of a whole-block bench: a dict of source
# name and value that replaces or adds to the supplies, the clock and the
# reset held high
proc ::hakdropsizer::regulation::bench_instances {symbol values} {
    variable clock_source
    set nets {VIN vin VCCD vccd VSS vss VOUT vout VREF vref VCLK clk VRST rst_n VLEVEL level}
    set values [dict merge [dict create VIN {{vdd}} VCCD {{vdd}} VSS 0 VCLK $clock_source VRST {{vdd}}] $values]
    set instances {}
    dict for {name net} $nets {
        if {[dict exists $values $name]} {
            lappend instances [dict create symbol vsource.sym name $name pins [list p $net m 0] value [dict get $values $name]]
        }
    }
    lappend instances [dict create symbol $symbol name x1 pins {vin vin vccd vccd vss vss vref vref vout vout clk clk rst_n rst_n}]
}

# Every rising clock edge of a run must have a time point within two edge
# times after its start. One that the solver stepped over voids the run.
proc ::hakdropsizer::regulation::clock_edges_resolved {times period} {
    variable clock_edge
    set index 0
    set count [llength $times]
    for {set k 0} {($k + 0.5) * $period < [lindex $times end]} {incr k} {
        set edge [expr {($k + 0.5) * $period}]
        while {$index < $count && [lindex $times $index] <= $edge * (1 + 1e-12)} {
            incr index
        }
        if {$index == $count} {
            break
        }
        set next [lindex $times $index]
        if {$next > ($edge + 2 * $clock_edge) * (1 + 1e-12)} {
            error "the solver stepped over the clock edge at [number $edge] s, from its start to [number $next] s; the run is void"
        }
    }
}

# Helpers of the whole-block benches
proc ::hakdropsizer::regulation::bits {spec} {
    set bits {}
    for {set bit 0} {$bit < [dict get $spec switch units]} {incr bit} {
        lappend bits $bit
    }
    return $bits
}

# signoff's variables that a command needs, each set, and the load a
# current where it is one of them
proc ::hakdropsizer::regulation::signoff_environment {names} {
    foreach variable $names {
        if {![info exists ::env($variable)] || $::env($variable) eq ""} {
            error "$variable is not set: this command runs under signoff"
        }
    }
    if {"SIGNOFF_ILOAD" in $names && (![string is double -strict $::env(SIGNOFF_ILOAD)] || $::env(SIGNOFF_ILOAD) <= 0)} {
        error "SIGNOFF_ILOAD is '$::env(SIGNOFF_ILOAD)', not a load current"
    }
    set ::env(HAKDROPSIZER_RUNS) [file join $::env(SIGNOFF_DIR) runs]
    set ::env(HAKDROPSIZER_JOBS) 1
}

# The leading --solver NAME of a whole-block command bench other than the
# regulation bench: the solver (default where none is given) and the
# arguments after it
proc ::hakdropsizer::regulation::solver_option {name arguments} {
    set solver default
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments option value]
        if {$option ne "--solver"} {
            error "no option '$option' of the $name bench (there is --solver)"
        }
        if {$value eq ""} {
            error "the option --solver of the $name bench needs a value"
        }
        options $value
        set solver $value
    }
    list $solver $arguments
}

# A command bench that runs once per corner: NAME::run and its figures
proc ::hakdropsizer::regulation::corner_command {name args} {
    lassign [solver_option $name $args] solver args
    signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set result [::hakdropsizer::${name}::run $spec $kit $::env(SIGNOFF_CORNER) [file normalize $::env(SIGNOFF_HEADER)] \
        [file normalize $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_VDD) $name $solver]
    puts "CPU [format %.1f [dict get $result cpu_s]] s"
    print [dict get $result figures]
}

proc ::hakdropsizer::regulation::print {figures} {
    dict for {key value} $figures {
        puts "$key = [format %.6g $value]"
    }
}

# The predictor's map of the sized unit at a corner of the tool's list (a
# crossing corner's that of the tool's corner beside it)
proc ::hakdropsizer::regulation::corner_map {spec corner} {
    set corner [::hakdropsizer::target::tool_corner $corner]
    set triple [lsearch -inline -index 0 $::hakdropsizer::target::corners $corner]
    if {$triple eq ""} {
        error "no corner '$corner' in the tool's corner list"
    }
    ::hakdropsizer::predictor::corner_map [::hakdropsizer::views::sizing $spec switch] $triple
}

# The one codes.txt of a regulation run under a folder (a run folder, or
# the output folder of one signoff sim of one corner and load), the one
# that lies beside its run's waveform.txt
proc ::hakdropsizer::regulation::code_file {folder} {
    if {![file isdirectory $folder]} {
        error "the folder $folder is missing"
    }
    set found {}
    set pending [list $folder]
    while {[llength $pending]} {
        set pending [lassign $pending current]
        foreach path [lsort [glob -nocomplain -directory $current *]] {
            if {[file isdirectory $path] && [file type $path] ne "link"} {
                lappend pending $path
            } elseif {[file tail $path] eq "codes.txt" && [file exists [file join $current waveform.txt]]} {
                # a regulation run's, beside its waveform; the post step's
                # map run writes a code file of its own beside map.txt
                lappend found $path
            }
        }
    }
    if {[llength $found] != 1} {
        error "the folder $folder holds [llength $found] code files (codes.txt), not one"
    }
    lindex $found 0
}

# The trial of a solver setting: two runs' codes compared period by period.
# Returns the text and whether every period's code is the same.
proc ::hakdropsizer::regulation::code_report {spec first second} {
    variable word_bits
    set period [expr {1.0 / [dict get $spec fclk]}]
    set words [expr {([dict get $spec switch units] + $word_bits - 1) / $word_bits}]
    set paths [list [code_file $first] [code_file $second]]
    set codes [lmap path $paths {read_codes $path $period $words}]
    lassign [compare_codes {*}$codes] periods differs
    set lines {}
    foreach path $paths series $codes {
        lappend lines "$path: [llength $series] period starts, codes [lmap word $series {code_count $word}]"
    }
    if {[llength [lindex $codes 0]] != [llength [lindex $codes 1]]} {
        lappend lines "the two runs hold [llength [lindex $codes 0]] and [llength [lindex $codes 1]] period starts: they are not the same run"
        return [list [join $lines \n] 0]
    }
    if {$differs eq ""} {
        lappend lines "the same code, every bit, at each of the $periods period starts"
        return [list [join $lines \n] 1]
    }
    lappend lines "the codes part at the start of period $differs: [lindex $codes 0 $differs] against [lindex $codes 1 $differs] (words of $word_bits bits, unit 0 lowest)"
    list [join $lines \n] 0
}
