# The start-up bench. The supplies are up, the capacitor is empty and the
# register wakes in a mixed code with rst_n low, as after power-up. Every
# gate must be high within one clock period. After rst_n rises the code
# climbs one step per period until VOUT first passes VREF, and the mean of
# VOUT is taken over a window a few periods after the top of the climb.
namespace eval ::hakdropsizer::startup {
    variable reset_periods 2
    variable settle_periods 4
    variable window_periods 32
    # the run's length: the predicted climb times the margin, plus the extra
    variable climb_margin 1.25
    variable climb_extra 4
    # a gate counts as off above this fraction of vccd
    variable high_fraction 0.9
}

# The mixed code: every other switch on, from bit 0
proc ::hakdropsizer::startup::mixed_code {spec} {
    lmap bit [::hakdropsizer::regulation::bits $spec] {expr {$bit % 2 == 0}}
}

proc ::hakdropsizer::startup::testbench {spec kit symbol} {
    set instances [::hakdropsizer::regulation::bench_instances $symbol {
        VREF {dc {vref} trrandom(2 {per} {per/4} {nsigma} 0)}
        VRST {pwl(0 0 {trelease} 0 {trelease+tedge} {vdd})}
        VLEVEL {{iload}}
    }]
    set number ::hakdropsizer::regulation::number
    set rolloff [dict get $spec loop load_rolloff]
    set code [join [list \
        [format ".param vdd=%s vref=%s per=%s tedge=%s iload=0 trelease=1 nsigma=0" \
            [dict get $spec vin] [dict get $spec vref] [$number [expr {1.0 / [dict get $spec fclk]}]] \
            [$number $::hakdropsizer::regulation::clock_edge]] \
        "* load: v(level) amperes above the roll-off, falling to nothing at 0 V" \
        "BLOAD vout 0 I = v(level) * min(1, max(v(vout), 0) / $rolloff)"] \n]
    dict create instances $instances code $code
}

# Periods of the predicted climb from reset at a corner and load: up to the
# first period whose code is below the one before
proc ::hakdropsizer::startup::predicted_climb {spec corner load} {
    set loop [::hakdropsizer::predictor::loop_parameters $spec]
    set map [::hakdropsizer::regulation::corner_map $spec $corner]
    set run [::hakdropsizer::predictor::periods $loop $map {0 0.0} $load 0 [llength [dict get $loop noise]]]
    set previous 0
    set index 0
    foreach state [dict get $run states] {
        set code [lindex $state 0]
        if {$code < $previous} {
            return $index
        }
        set previous $code
        incr index
    }
    error "the predictor's code still climbs after $index periods at $corner and [::hakdropsizer::regulation::number $load] A"
}

# Times of the run, in s
proc ::hakdropsizer::startup::schedule {spec climb} {
    variable reset_periods
    variable settle_periods
    variable window_periods
    variable climb_margin
    variable climb_extra
    set period [expr {1.0 / [dict get $spec fclk]}]
    set allowed [expr {int(ceil($climb * $climb_margin)) + $climb_extra}]
    dict create period $period release [expr {$reset_periods * $period}] \
        stop [expr {($reset_periods + $allowed + $settle_periods + $window_periods) * $period}]
}

# Control lines and the figures that they print. Given the kit, the run
# also writes the register's code (codes.txt), which a solver trial compares
# period by period.
proc ::hakdropsizer::startup::control {spec schedule vdd {kit {}}} {
    set number ::hakdropsizer::regulation::number
    dict with schedule {}
    set lines [list [::hakdropsizer::regulation::save_line $spec {}] \
        "tran [$number [expr {$period / 100}]] [$number $stop] 0 [$number $::hakdropsizer::regulation::max_step]"]
    set wanted {}
    foreach bit [::hakdropsizer::regulation::bits $spec] {
        lappend lines "meas tran gate${bit}_low min v(x1.gate$bit) from=[$number $period] to=[$number $release]"
        lappend wanted gate${bit}_low
    }
    lappend lines "meas tran vout_lowest min v(vout) from=0 to=[$number $stop]"
    lappend wanted vout_lowest

    # the code: the sum of the gates' distances from the off level
    foreach bit [::hakdropsizer::regulation::bits $spec] {
        set term "($vdd - v(x1.gate$bit)) / $vdd"
        lappend lines [expr {$bit == 0 ? "let code = $term" : "let code = code + $term"}]
    }
    lappend lines "print [join $wanted { }]" "wrdata waveform.txt v(vout) code"
    if {$kit ne ""} {
        lappend lines {*}[::hakdropsizer::regulation::code_lines $spec $kit]
    }
    list $lines $wanted
}

# A waveform's value at a time, linear between points
proc ::hakdropsizer::startup::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end] * (1 + 1e-9)} {
        error "the time [::hakdropsizer::regulation::number $time] s lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# The period at whose end the climb stopped: the first sample after the
# release whose code is not above the one before, counted from the release.
# Codes are read at the start of each period, about half a period after the
# register's update.
proc ::hakdropsizer::startup::climb_end {times codes schedule} {
    dict with schedule {}
    set first [expr {int(round($release / $period))}]
    set last [expr {int(floor($stop / $period + 1e-9))}]
    set previous [expr {round([value_at $times $codes [expr {$first * $period}]])}]
    for {set k [expr {$first + 1}]} {$k <= $last} {incr k} {
        set code [expr {round([value_at $times $codes [expr {$k * $period}]])}]
        if {$code <= $previous} {
            return [list [expr {$k - 1 - $first}] $previous]
        }
        set previous $code
    }
    error "the code still climbs at the end of the run, [::hakdropsizer::regulation::number $stop] s"
}

# The gates held off while rst_n is low, from their lowest levels (V)
proc ::hakdropsizer::startup::gates_off {spec measured vdd} {
    variable high_fraction
    set off 0
    foreach bit [::hakdropsizer::regulation::bits $spec] {
        set name gate${bit}_low
        if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
                || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
            error "the start-up run gave no measured $name"
        }
        if {[dict get $measured $name] >= $high_fraction * $vdd} {
            incr off
        }
    }
    return $off
}

# The figures of a run from its measured values (V), its waveform
# {times vout code} and the supply
proc ::hakdropsizer::startup::figures {spec measured waveform schedule vdd} {
    variable settle_periods
    variable window_periods
    set off [gates_off $spec $measured $vdd]
    foreach name {vout_lowest} {
        if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
                || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
            error "the start-up run gave no measured $name"
        }
    }
    lassign $waveform times volts codes
    lassign [climb_end $times $codes $schedule] climb top
    set period [dict get $schedule period]
    set start [expr {[dict get $schedule release] + ($climb + $settle_periods) * $period}]
    set end [expr {$start + $window_periods * $period}]
    if {$end > [dict get $schedule stop] * (1 + 1e-9)} {
        error "the code settled after $climb periods, too late for the window in a run of [::hakdropsizer::regulation::number [dict get $schedule stop]] s"
    }
    set window [::hakdropsizer::regulation::span_figures $times $volts $start $end]
    dict create gates_off $off vout_min_v [dict get $measured vout_lowest] \
        vout_error_mv [expr {([dict get $window mean] - [dict get $spec vref]) * 1e3}] \
        climb_periods $climb top_code $top
}

# The run: first the reset alone, then, if every gate was held off, the
# whole run from power-up through the climb and the window. A register
# that did not reset gives only gates_off, and the climb is not run,
# because its figures would not describe a start from reset.
proc ::hakdropsizer::startup::run {spec kit corner load header netlist vdd {name startup} {solver default}} {
    set build [::hakdropsizer::target::build_dir $spec]
    set climb [predicted_climb $spec $corner $load]
    set schedule [schedule $spec $climb]
    set number ::hakdropsizer::regulation::number
    set parameters [list iload [$number $load] trelease [$number [dict get $schedule release]] \
        nsigma [$number [::hakdropsizer::regulation::noise_sigma $spec]]]
    set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
        [::hakdropsizer::benches::body [file join $build startup.spice]] ".option [::hakdropsizer::regulation::options $solver]" \
        [::hakdropsizer::regulation::register_conditions $spec $kit [mixed_code $spec] 1 0]] \n]
    set cpu 0.0
    foreach {part part_schedule} [list reset [dict replace $schedule stop [dict get $schedule release]] whole $schedule] {
        lassign [control $spec $part_schedule $vdd [expr {$part eq "whole" ? $kit : ""}]] lines wanted
        set deck [::hakdropsizer::benches::deck "start-up at $corner, [$number $load] A, $part" $header $netlist $body $parameters $lines]
        set outcome [::hakdropsizer::ngspice::run $name-$part $deck $wanted]
        set cpu [expr {$cpu + [dict get $outcome cpu_s]}]
        set folder [file join [::hakdropsizer::ngspice::runs_dir] $name-$part]
        set waveform [::hakdropsizer::regulation::read_waveform [file join $folder waveform.txt]]
        ::hakdropsizer::regulation::clock_edges_resolved [lindex $waveform 0] [dict get $schedule period]
        if {$part eq "reset"} {
            set off [gates_off $spec [dict get $outcome figures] $vdd]
            if {$off < [dict get $spec switch units]} {
                return [dict create figures [dict create gates_off $off] predicted_climb $climb cpu_s $cpu folder $folder reset_only 1]
            }
        }
    }
    set figures [figures $spec [dict get $outcome figures] $waveform $schedule $vdd]
    dict create figures $figures predicted_climb $climb cpu_s $cpu folder $folder reset_only 0
}

# signoff's command bench at SIGNOFF_CORNER and SIGNOFF_ILOAD
proc ::hakdropsizer::startup::command {args} {
    lassign [::hakdropsizer::regulation::solver_option startup $args] solver args
    ::hakdropsizer::regulation::signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_ILOAD SIGNOFF_VDD}
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set result [run $spec $kit $::env(SIGNOFF_CORNER) $::env(SIGNOFF_ILOAD) [file normalize $::env(SIGNOFF_HEADER)] \
        [file normalize $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_VDD) startup $solver]
    puts "predicted climb [dict get $result predicted_climb] periods; CPU [format %.1f [dict get $result cpu_s]] s"
    if {[dict get $result reset_only]} {
        puts "the register did not reset: [dict get $result figures gates_off] of [dict get $spec switch units] gates held off; the climb was not run, so the other figures are missing"
    }
    ::hakdropsizer::regulation::print [dict get $result figures]
}
