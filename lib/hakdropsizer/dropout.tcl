# The dropout bench. Every unit switch is on and VREF stands above VIN, so
# the clocked loop holds the code at the top while the load ramps up. The
# figure is the VIN current at the moment VOUT falls through its limit,
# which is the DC load at that VOUT: the switches follow the ramp, and the
# capacitor's share of the load, which a faster ramp raises, is not in it.
namespace eval ::hakdropsizer::dropout {
    variable vref_above 0.1
    # the ramp about the sizing table's figure, in fractions of it, after
    # a settle at its low end
    variable ramp_low 0.5
    variable ramp_high 1.5
    variable settle_periods 2
    variable ramp_periods 10
}

proc ::hakdropsizer::dropout::testbench {spec kit symbol} {
    variable vref_above
    set instances [::hakdropsizer::regulation::bench_instances $symbol {
        VREF {{vdd+vref_above}}
        VLEVEL {pwl(0 {iload_low} {tsettle} {iload_low} {tsettle+tramp} {iload_high})}
    }]
    set rolloff [dict get $spec loop load_rolloff]
    set code [join [list \
        [format ".param vdd=%s per=%s tedge=%s iload_low=0 iload_high=0 tsettle=0 tramp=1 vref_above=%s" [dict get $spec vin] \
            [::hakdropsizer::regulation::number [expr {1.0 / [dict get $spec fclk]}]] \
            [::hakdropsizer::regulation::number $::hakdropsizer::regulation::clock_edge] $vref_above] \
        "* load: v(level) amperes above the roll-off, falling to nothing at 0 V" \
        "BLOAD vout 0 I = v(level) * min(1, max(v(vout), 0) / $rolloff)"] \n]
    dict create instances $instances code $code
}

# The sizing table's maximum load at a corner, in A: every unit at its
# current at the VOUT limit
proc ::hakdropsizer::dropout::predicted {spec corner} {
    ::hakdropsizer::predictor::maximum_load [::hakdropsizer::predictor::loop_parameters $spec] \
        [::hakdropsizer::regulation::corner_map $spec $corner] [dict get $spec switch vout_min]
}

# The ramp's parameters about the table's load, and its stop time, in A and s
proc ::hakdropsizer::dropout::schedule {spec predicted} {
    variable ramp_low
    variable ramp_high
    variable settle_periods
    variable ramp_periods
    set period [expr {1.0 / [dict get $spec fclk]}]
    dict create iload_low [expr {$ramp_low * $predicted}] iload_high [expr {$ramp_high * $predicted}] \
        tsettle [expr {$settle_periods * $period}] tramp [expr {$ramp_periods * $period}] \
        stop [expr {($settle_periods + $ramp_periods) * $period}]
}

# Control lines: the VIN current and the load when VOUT falls through its
# limit, and the highest level of each gate over the run
proc ::hakdropsizer::dropout::control {spec schedule} {
    set number ::hakdropsizer::regulation::number
    set period [expr {1.0 / [dict get $spec fclk]}]
    set limit [dict get $spec switch vout_min]
    set lines [list [::hakdropsizer::regulation::save_line $spec {i(VIN) v(level)}] \
        "tran [$number [expr {$period / 100}]] [$number [dict get $schedule stop]] 0 [$number $::hakdropsizer::regulation::max_step]" \
        "meas tran vin_current_at_limit find i(VIN) when v(vout)=$limit fall=1" \
        "meas tran load_at_limit find v(level) when v(vout)=$limit fall=1"]
    set wanted {vin_current_at_limit load_at_limit}
    for {set bit 0} {$bit < [dict get $spec switch units]} {incr bit} {
        lappend lines "meas tran gate${bit}_high max v(x1.gate$bit)"
        lappend wanted gate${bit}_high
    }
    lappend lines "print [join $wanted { }]" "wrdata waveform.txt v(vout) v(level)"
    list $lines $wanted
}

# Figures from the measured values (A and V) and the sizing table's load.
# Every gate must have stayed below half the supply, or the code left the
# top. VIN's current is negative into the source.
proc ::hakdropsizer::dropout::figures {spec measured predicted vdd} {
    foreach name [concat vin_current_at_limit load_at_limit [lmap bit [::hakdropsizer::regulation::bits $spec] {string cat gate$bit _high}]] {
        if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
                || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
            error "the dropout run gave no measured $name"
        }
    }
    set highest -Inf
    set worst {}
    foreach bit [::hakdropsizer::regulation::bits $spec] {
        set level [dict get $measured gate${bit}_high]
        if {$level > $highest} {
            set highest $level
            set worst $bit
        }
    }
    if {$highest >= $vdd / 2} {
        error "the code left the top in the dropout run: gate $worst reached [format %.3g $highest] V"
    }
    set load [expr {-[dict get $measured vin_current_at_limit]}]
    if {$load <= 0} {
        error "the dropout run found VOUT at its limit at a VIN current of [dict get $measured vin_current_at_limit] A"
    }
    dict create iload_max_ma [expr {$load * 1e3}] predicted_max_load_ma [expr {$predicted * 1e3}] \
        prediction_error_pct [expr {abs($predicted - $load) / $load * 100}] highest_gate_v $highest \
        ramp_load_ma [expr {[dict get $measured load_at_limit] * 1e3}]
}

proc ::hakdropsizer::dropout::run {spec kit corner header netlist vdd {name dropout} {solver default}} {
    set build [::hakdropsizer::target::build_dir $spec]
    set predicted [predicted $spec $corner]
    set schedule [schedule $spec $predicted]
    lassign [control $spec $schedule] lines wanted
    set on [lrepeat [dict get $spec switch units] 1]
    set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
        [::hakdropsizer::benches::body [file join $build dropout.spice]] ".option [::hakdropsizer::regulation::options $solver]" \
        [::hakdropsizer::regulation::register_conditions $spec $kit $on 1 [dict get $spec vref]]] \n]
    set number ::hakdropsizer::regulation::number
    set parameters {}
    foreach parameter {iload_low iload_high tsettle tramp} {
        lappend parameters $parameter [$number [dict get $schedule $parameter]]
    }
    set deck [::hakdropsizer::benches::deck "dropout at $corner" $header $netlist $body $parameters $lines]
    set outcome [::hakdropsizer::ngspice::run $name $deck $wanted]
    set waveform [::hakdropsizer::regulation::read_waveform [file join [::hakdropsizer::ngspice::runs_dir] $name waveform.txt]]
    ::hakdropsizer::regulation::clock_edges_resolved [lindex $waveform 0] [expr {1.0 / [dict get $spec fclk]}]
    dict create figures [figures $spec [dict get $outcome figures] $predicted $vdd] cpu_s [dict get $outcome cpu_s]
}

# signoff's command bench at SIGNOFF_CORNER
proc ::hakdropsizer::dropout::command {args} {
    ::hakdropsizer::regulation::corner_command dropout {*}$args
}
