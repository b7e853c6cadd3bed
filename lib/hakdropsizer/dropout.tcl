# The dropout bench. Every unit switch is on and VREF stands above VIN, so
# the code stays at the top, and a DC sweep of the load finds where VOUT
# falls to its limit. The register's state is set by .nodeset. Gmin
# stepping fails on the latches and cost a minute before source stepping
# found the point, so it is skipped.
namespace eval ::hakdropsizer::dropout {
    variable vref_above 0.1
    # the sweep about the sizing table's figure, in fractions of it
    variable sweep_low 0.5
    variable sweep_high 1.5
    variable sweep_steps 100
    variable options {klu gminsteps=0}
}

proc ::hakdropsizer::dropout::testbench {spec kit symbol} {
    variable vref_above
    set instances [list \
        [dict create symbol vsource.sym name VIN pins {p vin m 0} value {{vdd}}] \
        [dict create symbol vsource.sym name VCCD pins {p vccd m 0} value {{vdd}}] \
        [dict create symbol vsource.sym name VSS pins {p vss m 0} value 0] \
        [dict create symbol vsource.sym name VREF pins {p vref m 0} value {{vdd+vref_above}}] \
        [dict create symbol vsource.sym name VCLK pins {p clk m 0} value {pulse(0 {vdd} {per/2} {tedge} {tedge} {per/2-tedge} {per})}] \
        [dict create symbol vsource.sym name VRST pins {p rst_n m 0} value {{vdd}}] \
        [dict create symbol vsource.sym name VLEVEL pins {p level m 0} value {{iload}}] \
        [dict create symbol $symbol name x1 pins {vin vin vccd vccd vss vss vref vref vout vout clk clk rst_n rst_n}]]
    set rolloff [dict get $spec loop load_rolloff]
    set code [join [list \
        [format ".param vdd=%s per=%s tedge=%s iload=0 vref_above=%s" [dict get $spec vin] \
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

# Control lines: the sweep, the load at the limit and the highest level of
# each gate over the sweep
proc ::hakdropsizer::dropout::control {spec predicted} {
    variable sweep_low
    variable sweep_high
    variable sweep_steps
    set number ::hakdropsizer::regulation::number
    set low [expr {$sweep_low * $predicted}]
    set step [expr {($sweep_high - $sweep_low) * $predicted / $sweep_steps}]
    set high [expr {$low + $sweep_steps * $step}]
    set lines [list "dc VLEVEL [$number $low] [$number $high] [$number $step]" \
        "meas dc load_at_limit when v(vout)=[dict get $spec switch vout_min] fall=1"]
    set wanted load_at_limit
    for {set bit 0} {$bit < [dict get $spec switch units]} {incr bit} {
        lappend lines "meas dc gate${bit}_high max v(x1.gate$bit)"
        lappend wanted gate${bit}_high
    }
    lappend lines "print [join $wanted { }]"
    list $lines $wanted
}

# Figures from the measured values (A and V) and the sizing table's load.
# Every gate must have stayed below half the supply, or the code left the top.
proc ::hakdropsizer::dropout::figures {spec measured predicted vdd} {
    foreach name [concat load_at_limit [lmap bit [::hakdropsizer::regulation::bits $spec] {string cat gate$bit _high}]] {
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
        error "the code left the top in the dropout sweep: gate $worst reached [format %.3g $highest] V"
    }
    set load [dict get $measured load_at_limit]
    if {$load <= 0} {
        error "the dropout run found VOUT at its limit at a load of $load A"
    }
    dict create iload_max_ma [expr {$load * 1e3}] predicted_max_load_ma [expr {$predicted * 1e3}] \
        prediction_error_pct [expr {abs($predicted - $load) / $load * 100}] highest_gate_v $highest
}

proc ::hakdropsizer::dropout::run {spec kit corner header netlist vdd {name dropout}} {
    variable options
    set build [::hakdropsizer::target::build_dir $spec]
    set predicted [predicted $spec $corner]
    lassign [control $spec $predicted] lines wanted
    set on [lrepeat [dict get $spec switch units] 1]
    set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
        [::hakdropsizer::benches::body [file join $build dropout.spice]] ".option $options" \
        [::hakdropsizer::regulation::register_conditions $spec $kit $on 1 [dict get $spec vref] x1 .nodeset]] \n]
    set deck [::hakdropsizer::benches::deck "dropout at $corner" $header $netlist $body {} $lines]
    set outcome [::hakdropsizer::ngspice::run $name $deck $wanted]
    dict create figures [figures $spec [dict get $outcome figures] $predicted $vdd] cpu_s [dict get $outcome cpu_s]
}

# signoff's command bench at SIGNOFF_CORNER
proc ::hakdropsizer::dropout::command {args} {
    ::hakdropsizer::regulation::signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set result [run $spec $kit $::env(SIGNOFF_CORNER) [file normalize $::env(SIGNOFF_HEADER)] \
        [file normalize $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_VDD)]
    puts "CPU [format %.1f [dict get $result cpu_s]] s"
    ::hakdropsizer::regulation::print [dict get $result figures]
}
