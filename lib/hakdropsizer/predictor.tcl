# Loop predictor: the thesis's loop model in discrete time. Each clock
# period the comparator takes the sign of VOUT plus one Gaussian noise sample
# minus VREF, the code moves by one step after the update delay, and the
# capacitor integrates the current of the code's units, a map of code and
# VOUT from the unit's I-V table, less the load. A run enters a load from a
# given state, settles and measures a fixed window.
namespace eval ::hakdropsizer::predictor {
    # Runge-Kutta steps before and after the code update in each period
    variable steps_before 1
    variable steps_after 3
}

# Loop parameters of a target, in SI units
proc ::hakdropsizer::predictor::loop_parameters {spec} {
    set loop [dict get $spec loop]
    set periods [expr {[dict get $loop entry_periods] + [dict get $loop settle_periods] + [dict get $loop window_periods]}]
    set sigma [expr {[dict get $spec comparator noise_target_mv] * 1e-3}]
    dict create vref [dict get $spec vref] period [expr {1.0 / [dict get $spec fclk]}] cout [dict get $spec cout] \
        delay [expr {[dict get $loop update_delay_ns] * 1e-9}] units [dict get $spec switch units] \
        entry [dict get $loop entry_periods] settle [dict get $loop settle_periods] window [dict get $loop window_periods] \
        rolloff [dict get $loop load_rolloff] scale 1.0 sigma $sigma seed [dict get $loop noise_seed] \
        noise [noise [dict get $loop noise_seed] $periods $sigma]
}

# Gaussian samples from a fixed seed: the minimal standard generator
# (16807 modulo 2^31 - 1) and the Box-Muller transform, so that the
# sequence does not depend on Tcl's own rand state
proc ::hakdropsizer::predictor::noise {seed count sigma} {
    if {![string is entier -strict $seed] || $seed < 1} {
        error "noise seed '$seed' is not a whole number above 0"
    }
    set state [expr {$seed % 2147483647}]
    if {$state == 0} {
        set state 1
    }
    set samples {}
    while {[llength $samples] < $count} {
        set state [expr {($state * 16807) % 2147483647}]
        set u1 [expr {$state / 2147483647.0}]
        set state [expr {($state * 16807) % 2147483647}]
        set u2 [expr {$state / 2147483647.0}]
        set radius [expr {sqrt(-2.0 * log($u1))}]
        lappend samples [expr {$sigma * $radius * cos(2 * acos(-1) * $u2)}] [expr {$sigma * $radius * sin(2 * acos(-1) * $u2)}]
    }
    lrange $samples 0 [expr {$count - 1}]
}

# The map of one corner {v i}: the unit table at the corner's process and
# temperature. The sweep must be evenly spaced.
proc ::hakdropsizer::predictor::corner_map {unit corner} {
    lassign $corner name section temperature
    set point [list $section $temperature]
    if {![dict exists $unit tables $point]} {
        error "the unit's I-V tables hold no sweep at $section $temperature C for corner $name"
    }
    set table [dict get $unit tables $point]
    set v [dict get $table v]
    set i [dict get $table i]
    if {[llength $v] < 2 || [llength $v] != [llength $i]} {
        error "the unit's I-V table at $section $temperature C is garbled"
    }
    set step [expr {([lindex $v end] - [lindex $v 0]) / ([llength $v] - 1)}]
    set k 0
    foreach volts $v {
        if {abs($volts - [lindex $v 0] - $k * $step) > 1e-6 * max(1.0, abs($step))} {
            error "the unit's I-V table at $section $temperature C is not evenly spaced"
        }
        incr k
    }
    dict create v0 [lindex $v 0] step $step i $i corner $name
}

# Unit current of a map at VOUT, linear between points and held at the ends
proc ::hakdropsizer::predictor::unit_current {map volts} {
    set i [dict get $map i]
    set position [expr {($volts - [dict get $map v0]) / [dict get $map step]}]
    set last [expr {[llength $i] - 1}]
    if {$position <= 0} {
        return [lindex $i 0]
    }
    if {$position >= $last} {
        return [lindex $i end]
    }
    set k [expr {int($position)}]
    set fraction [expr {$position - $k}]
    expr {[lindex $i $k] + ([lindex $i $k+1] - [lindex $i $k]) * $fraction}
}

# dV/dt of VOUT with a code and a load; the load carries nothing at 0 V
proc ::hakdropsizer::predictor::slope {loop map code load volts} {
    set rolloff [dict get $loop rolloff]
    set sink [expr {$volts >= $rolloff ? $load : ($volts <= 0 ? 0.0 : $load * $volts / $rolloff)}]
    expr {($code * [dict get $loop scale] * [unit_current $map $volts] - $sink) / [dict get $loop cout]}
}

# VOUT after a time with the code held, in Runge-Kutta steps; returns the
# voltage and the integral of VOUT over the time
proc ::hakdropsizer::predictor::advance {loop map code load volts time steps} {
    set h [expr {$time / $steps}]
    set area 0.0
    for {set k 0} {$k < $steps} {incr k} {
        set k1 [slope $loop $map $code $load $volts]
        set k2 [slope $loop $map $code $load [expr {$volts + 0.5 * $h * $k1}]]
        set k3 [slope $loop $map $code $load [expr {$volts + 0.5 * $h * $k2}]]
        set k4 [slope $loop $map $code $load [expr {$volts + $h * $k3}]]
        set next [expr {$volts + $h * ($k1 + 2 * $k2 + 2 * $k3 + $k4) / 6.0}]
        set area [expr {$area + 0.5 * $h * ($volts + $next)}]
        set volts $next
    }
    list $volts $area
}

# Periods of the loop from a state {code v} under one load. Noise sample j
# of the loop belongs to period first + j. Returns the state after each
# period, and over the periods from window on the extremes and the mean of
# VOUT: {states {{code v} ...} high low mean}
proc ::hakdropsizer::predictor::periods {loop map state load first count {window -1}} {
    variable steps_before
    variable steps_after
    lassign $state code volts
    set vref [dict get $loop vref]
    set units [dict get $loop units]
    set delay [dict get $loop delay]
    set rest [expr {[dict get $loop period] - $delay}]
    set noise [dict get $loop noise]
    if {$first + $count > [llength $noise]} {
        error "the loop has [llength $noise] noise samples, not the [expr {$first + $count}] that the run needs"
    }
    set states {}
    set high -1e9
    set low 1e9
    set area 0.0
    set time 0.0
    for {set j 0} {$j < $count} {incr j} {
        set measured [expr {$window >= 0 && $j >= $window}]
        if {$measured} {
            set high [expr {max($high, $volts)}]
            set low [expr {min($low, $volts)}]
        }
        set down [expr {$volts + [lindex $noise $first+$j] > $vref}]
        lassign [advance $loop $map $code $load $volts $delay $steps_before] volts part
        if {$measured} {
            set area [expr {$area + $part}]
            set high [expr {max($high, $volts)}]
            set low [expr {min($low, $volts)}]
        }
        set code [expr {$down ? max(0, $code - 1) : min($units, $code + 1)}]
        lassign [advance $loop $map $code $load $volts $rest $steps_after] volts part
        if {$measured} {
            set area [expr {$area + $part}]
            set time [expr {$time + [dict get $loop period]}]
        }
        lappend states [list $code $volts]
    }
    if {$window >= 0} {
        set high [expr {max($high, $volts)}]
        set low [expr {min($low, $volts)}]
    }
    dict create states $states high $high low $low mean [expr {$time > 0 ? $area / $time : 0.0}]
}

# A load entered from a state: the entry, the settle and the window.
# Returns the window's figures and the state at the start of the settle,
# where a bench that starts from it settles and measures the same window.
proc ::hakdropsizer::predictor::enter {loop map state load} {
    set entry [dict get $loop entry]
    set settle [dict get $loop settle]
    set window [dict get $loop window]
    set run [periods $loop $map $state $load 0 [expr {$entry + $settle + $window}] [expr {$entry + $settle}]]
    set states [dict get $run states]
    set start [expr {$entry == 0 ? $state : [lindex $states $entry-1]}]
    dict create ripple_mv [expr {([dict get $run high] - [dict get $run low]) * 1e3}] \
        error_mv [expr {([dict get $run mean] - [dict get $loop vref]) * 1e3}] \
        vout_min [dict get $run low] start $start end [lindex $states end] noise_first $entry
}

# States to enter from: reset (every switch off, VOUT at 0 V), and the end
# of a run at the light and at the heavy load, each entered from reset
proc ::hakdropsizer::predictor::entry_states {loop map light heavy} {
    set reset {0 0.0}
    dict create reset $reset \
        light [dict get [enter $loop $map $reset $light] end] \
        heavy [dict get [enter $loop $map $reset $heavy] end]
}

# One load from every entry state: the worst ripple with its entry and start
# state, the worst mean error and the lowest VOUT of all entries
proc ::hakdropsizer::predictor::point {loop map load states} {
    set outcomes {}
    dict for {name state} $states {
        lappend outcomes [dict replace [enter $loop $map $state $load] entry $name]
    }
    worst_of $outcomes
}

# The worst of several entries' outcomes: the largest ripple with its entry
# and start state, the mean error of the largest magnitude and the lowest VOUT
proc ::hakdropsizer::predictor::worst_of {outcomes} {
    if {![llength $outcomes]} {
        error "no outcome to take the worst of"
    }
    set worst [lindex $outcomes 0]
    set error_mv [dict get $worst error_mv]
    set vout_min [dict get $worst vout_min]
    foreach outcome [lrange $outcomes 1 end] {
        if {[dict get $outcome ripple_mv] > [dict get $worst ripple_mv]} {
            set worst $outcome
        }
        if {abs([dict get $outcome error_mv]) > abs($error_mv)} {
            set error_mv [dict get $outcome error_mv]
        }
        set vout_min [expr {min($vout_min, [dict get $outcome vout_min])}]
    }
    dict create ripple_mv [dict get $worst ripple_mv] entry [dict get $worst entry] start [dict get $worst start] \
        worst_error_mv $error_mv vout_min $vout_min noise_first [dict get $worst noise_first]
}

# Worst ripple of one load over the three entries, for the sizing
proc ::hakdropsizer::predictor::worst_entry {loop map load light heavy} {
    point $loop $map $load [entry_states $loop $map $light $heavy]
}

# Maximum load: every unit on, VOUT at its limit
proc ::hakdropsizer::predictor::maximum_load {loop map vout_min} {
    expr {[dict get $loop units] * [dict get $loop scale] * [unit_current $map $vout_min]}
}

# Loads of the table: the light load to the maximum in steps of a fraction of it
proc ::hakdropsizer::predictor::loads {spec} {
    set loop [dict get $spec loop]
    set heavy [dict get $spec iload_max]
    set step [expr {[dict get $loop load_step] * $heavy}]
    set loads {}
    for {set k 0} {[dict get $loop light_load] + $k * $step <= $heavy * (1 + 1e-9)} {incr k} {
        lappend loads [expr {[dict get $loop light_load] + $k * $step}]
    }
    return $loads
}

# The table of one corner: the maximum load, and per load the ripple at the
# map and at +-1% of it, the worst mean error, the lowest VOUT and the worst
# entry with its state
proc ::hakdropsizer::predictor::corner_table {spec unit corner} {
    set loop [loop_parameters $spec]
    set map [corner_map $unit $corner]
    set light [dict get $spec loop light_load]
    set heavy [dict get $spec iload_max]
    set scaled {}
    foreach scale {1.0 0.99 1.01} {
        set variant [dict replace $loop scale $scale]
        dict set scaled $scale [list $variant [entry_states $variant $map $light $heavy]]
    }
    set rows {}
    foreach load [loads $spec] {
        set row {}
        foreach scale {1.0 0.99 1.01} {
            lassign [dict get $scaled $scale] variant states
            dict set row $scale [point $variant $map $load $states]
        }
        lappend rows [dict create load $load nominal [dict get $row 1.0] \
            low_ripple_mv [dict get $row 0.99 ripple_mv] high_ripple_mv [dict get $row 1.01 ripple_mv]]
    }
    dict create corner [lindex $corner 0] max_load [maximum_load $loop $map [dict get $spec switch vout_min]] rows $rows \
        thesis [thesis_point $spec $map]
}

# The ripple to design for of a table row: the worst of its three maps
proc ::hakdropsizer::predictor::design_ripple {row} {
    foreach key {low_ripple_mv high_ripple_mv} {
        if {![dict exists $row $key] || ![dict exists $row nominal ripple_mv]} {
            error "a table row without its ripple at the map and at +-1% of it"
        }
    }
    expr {max([dict get $row nominal ripple_mv], [dict get $row low_ripple_mv], [dict get $row high_ripple_mv])}
}

# The thesis's loop at a corner: the steady ripple at the ripple row's load,
# and the step from the light load to the maximum, with the unit current of
# the map at VREF and dV/I from VIN less VREF over the load (the lower one
# for the step, as the thesis takes)
proc ::hakdropsizer::predictor::thesis_point {spec map} {
    set loop [dict get $spec loop]
    set unit [unit_current $map [dict get $spec vref]]
    set drop [expr {[dict get $spec vin] - [dict get $spec vref]}]
    set common [list fclk [dict get $spec fclk] unit_current $unit units [dict get $spec switch units] \
        esr [dict get $loop cout_esr] capacitance [dict get $spec cout] window [dict get $loop window_periods]]
    set ripple_load [dict get $loop ripple_load]
    set steady [::hakdropsizer::outputmodel::loop {*}$common load $ripple_load step_load $ripple_load \
        step_period 200 periods 200 dv_over_i [expr {$drop / $ripple_load}]]
    set light [dict get $loop light_load]
    set step [::hakdropsizer::outputmodel::loop {*}$common load $light step_load [dict get $spec iload_max] \
        step_period 20 periods 220 dv_over_i [expr {$drop / $light}]]
    dict create unit_current $unit ripple_mv [expr {[dict get $steady ripple] * 1e3}] \
        valley_mv [expr {[dict get $step extreme] * 1e3}] settling_us [expr {[dict get $step settling] * 1e6}] settled [dict get $step settled]
}

# Every corner's table
proc ::hakdropsizer::predictor::table {spec unit} {
    lmap corner $::hakdropsizer::target::corners {corner_table $spec $unit $corner}
}

# The printed table, with the tolerances of the prediction rows
proc ::hakdropsizer::predictor::report {spec tables} {
    set lines [list "Loop prediction of [dict get $spec name], written by hakdropsizer predict" \
        "Tolerances against the benches: maximum load 5%, ripple 25%." \
        [format "Window %d periods after %d of entry and %d of settling, update %.1f ns after the decision, noise %.3f mV rms, seed %d" \
            [dict get $spec loop window_periods] [dict get $spec loop entry_periods] [dict get $spec loop settle_periods] \
            [dict get $spec loop update_delay_ns] [dict get $spec comparator noise_target_mv] [dict get $spec loop noise_seed]]]
    foreach table $tables {
        lappend lines "" [format "Corner %s: maximum load %.3f mA (every unit on, VOUT %.3f V)" \
            [dict get $table corner] [expr {[dict get $table max_load] * 1e3}] [dict get $spec switch vout_min]]
        lappend lines [format "  %-9s %-10s %-10s %-10s %-10s %-10s %-10s %-7s %s" load_ma ripple_mv at_-1% at_+1% design_mv error_mv vout_min entry start]
        foreach row [dict get $table rows] {
            set nominal [dict get $row nominal]
            lappend lines [format "  %-9.3f %-10.2f %-10.2f %-10.2f %-10.2f %-10.2f %-10.4f %-7s code %d, VOUT %.4f V" \
                [expr {[dict get $row load] * 1e3}] [dict get $nominal ripple_mv] [dict get $row low_ripple_mv] \
                [dict get $row high_ripple_mv] [design_ripple $row] [dict get $nominal worst_error_mv] [dict get $nominal vout_min] \
                [dict get $nominal entry] {*}[dict get $nominal start]]
        }
    }
    lappend lines "" "design_mv, the ripple to design for: the worse limit-cycle mode within the map's measured uncertainty (the largest of the" \
        "nominal map and +-1% of it), by which the unit sizing ranks its candidates."
    lappend lines "" [format "The thesis's loop (Section 5.2, Figure 30): comparator, z/(z-1), zero-order hold, %.0f units, R(s) of Equation 12 with dV/I" \
        [dict get $spec switch units]] \
        "at the load (at the lower load for the step), the unit current of the corner's table at VREF:"
    lappend lines [format "  %-9s %-10s %-14s %-12s %-12s %-12s" corner unit_ua ripple_mv step_to_ma valley_mv settling_us]
    foreach table $tables {
        set thesis [dict get $table thesis]
        lappend lines [format "  %-9s %-10.3f %-14.2f %-12.3f %-12.1f %s" [dict get $table corner] [expr {[dict get $thesis unit_current] * 1e6}] \
            [dict get $thesis ripple_mv] [expr {[dict get $spec iload_max] * 1e3}] [dict get $thesis valley_mv] \
            [expr {[dict get $thesis settled] ? [format %.2f [dict get $thesis settling_us]] : "not settled"}]]
    }
    lappend lines "" "Output model (small-signal resistance seen by VOUT), drop VIN - VREF, series resistance [dict get $spec loop cout_esr] ohm:"
    foreach load [list [dict get $spec loop light_load] [dict get $spec iload_max]] {
        set model [::hakdropsizer::outputmodel::coefficients drop [expr {[dict get $spec vin] - [dict get $spec vref]}] \
            current $load esr [dict get $spec loop cout_esr] capacitance [dict get $spec cout]]
        lappend lines [format "  %.3f mA: %s" [expr {$load * 1e3}] [::hakdropsizer::outputmodel::format_model $model]]
    }
    join $lines \n
}

# The same loop as a behavioural ngspice deck, for a second opinion on the
# predictor: the unit table as a pwl() of VOUT times the rounded code, the
# decision sampled into a hold node in the nanosecond before each period,
# and the code moved by a current pulse centred on the update instant.
# Everything stays still until start, so that the first decision sees the
# given state. Noise sample first + j belongs to period j.
proc ::hakdropsizer::predictor::behavioural_deck {loop map state load first count window} {
    lassign $state code volts
    set period [dict get $loop period]
    set start 2e-9
    set sample 1e-9
    set pulse 1e-9
    set stop [expr {$start + $count * $period}]
    set noise [lrange [dict get $loop noise] $first [expr {$first + $count}]]
    set points [list 0 [lindex $noise 0]]
    for {set j 0} {$j < $count - 1} {incr j} {
        set edge [expr {$start + ($j + 0.5) * $period}]
        lappend points [format %.12g [expr {$edge - 1e-12}]] [lindex $noise $j] [format %.12g $edge] [lindex $noise $j+1]
    }
    set table {}
    set k 0
    foreach current [dict get $map i] {
        lappend table [format %.6g [expr {[dict get $map v0] + $k * [dict get $map step]}]] [format %.9g $current]
        incr k
    }
    set rolloff [dict get $loop rolloff]
    set units [dict get $loop units]
    set vref [dict get $loop vref]
    set lines [list "* behavioural loop: [dict get $map corner], load [format %g $load] A" \
        "venable enable 0 pwl(0 0 [format %.12g [expr {$start - 1e-12}]] 0 [format %.12g $start] 1)" \
        "vnoise noise 0 pwl([join $points { }])" \
        "vsample sample 0 pulse(0 1 [format %.12g [expr {$start - $sample + $period}]] 1p 1p [format %.12g [expr {$sample - 2e-12}]] [format %.12g $period])" \
        "vfirst first 0 pwl(0 0 [format %.12g [expr {$start - $sample}]] 0 [format %.12g [expr {$start - $sample + 1e-12}]] 1 [format %.12g [expr {$start - 1e-12}]] 1 [format %.12g $start] 0)" \
        "vupdate update 0 pulse(0 1 [format %.12g [expr {$start + [dict get $loop delay] - $pulse / 2}]] 10p 10p [format %.12g [expr {$pulse - 10e-12}]] [format %.12g $period])" \
        "cout vout 0 [dict get $loop cout]" \
        "cdirection direction 0 1p" \
        "ccode code 0 1p" \
        "bdirection 0 direction i = 0.02 * (v(sample) + v(first)) * ((v(vout) + v(noise) > $vref ? -1 : 1) - v(direction))" \
        "bcode 0 code i = [format %.9g [expr {1e-12 / $pulse}]] * v(update) * v(direction) * (v(direction) > 0 ? (v(code) < [expr {$units - 0.5}] ? 1 : 0) : (v(code) > 0.5 ? 1 : 0))" \
        "bswitch 0 vout i = v(enable) * [dict get $loop scale] * floor(v(code) + 0.5) * pwl(v(vout), [join $table {, }])" \
        "bload vout 0 i = v(enable) * $load * (v(vout) >= $rolloff ? 1 : max(v(vout), 0) / $rolloff)" \
        ".ic v(vout)=$volts v(code)=$code v(direction)=0" \
        .control \
        "tran 0.1n [format %.12g $stop] 0 0.2n uic" \
        "meas tran high max v(vout) from=[format %.12g [expr {$start + $window * $period}]] to=[format %.12g $stop]" \
        "meas tran low min v(vout) from=[format %.12g [expr {$start + $window * $period}]] to=[format %.12g $stop]" \
        "meas tran average avg v(vout) from=[format %.12g [expr {$start + $window * $period}]] to=[format %.12g $stop]" \
        "meas tran code_end find v(code) at=[format %.12g $stop]" \
        "let ripple_mv = 1000 * (high - low)" "let error_mv = 1000 * (average - $vref)" \
        "print ripple_mv error_mv code_end" \
        .endc .end]
    join $lines \n
}

# The loop on a bench's own time line, for the prediction of one regulation
# run: from the state {code v} at time 0 the code holds until the first
# decision half a period in, as the bench's clock rises there; at decision
# k, at (k + 1/2) periods, VOUT is compared with VREF plus the run's noise
# sample k plus the comparator's trip point (both in V), and the code moves
# by one a delay later. Over the whole periods from first to last (less
# than last) it gives VOUT's extremes and mean. Returns the code at the
# start of each period (count + 1 of them, period 0 being the start state),
# VOUT at each decision, and high, low and mean. kick gives the
# comparator's kickback as steps of VOUT (V, positive down) for each
# decision, {up {evaluate precharge} down {evaluate precharge}}: the first
# just after the decision, the second at the end of the period, where the
# clock falls.
proc ::hakdropsizer::predictor::timeline {loop map state load noise trip delay count first last {kick {up {0.0 0.0} down {0.0 0.0}}}} {
    lassign $state code volts
    set period [dict get $loop period]
    set vref [dict get $loop vref]
    set units [dict get $loop units]
    if {$delay <= 0 || $delay >= $period / 2} {
        error "an update delay of [format %.4g [expr {$delay * 1e9}]] ns does not lie between 0 and half a period"
    }
    if {[llength $noise] < $count} {
        error "the run has [llength $noise] noise samples, not the $count that its decisions need"
    }
    if {$first < 0 || $last > $count || $first >= $last} {
        error "a window of periods $first to $last does not lie in a run of $count periods"
    }
    set codes [list $code]
    set decided {}
    set high -Inf
    set low Inf
    set area 0.0
    for {set k 0} {$k < $count} {incr k} {
        set measured [expr {$k >= $first && $k < $last}]
        if {$measured} {
            set high [expr {max($high, $volts)}]
            set low [expr {min($low, $volts)}]
        }
        set parts {}
        lassign [advance $loop $map $code $load $volts [expr {$period / 2}] 4] volts part
        lappend parts $part $volts
        lappend decided $volts
        set down [expr {$volts > $vref + [lindex $noise $k] + $trip}]
        lassign [dict get $kick [expr {$down ? "down" : "up"}]] evaluate precharge
        set volts [expr {$volts - $evaluate}]
        lappend parts 0.0 $volts
        lassign [advance $loop $map $code $load $volts $delay 2] volts part
        lappend parts $part $volts
        set code [expr {$down ? max(0, $code - 1) : min($units, $code + 1)}]
        lassign [advance $loop $map $code $load $volts [expr {$period / 2 - $delay}] 4] volts part
        lappend parts $part $volts
        set volts [expr {$volts - $precharge}]
        lappend parts 0.0 $volts
        lappend codes $code
        if {$measured} {
            # VOUT is monotonic while the code holds, so its extremes lie
            # at the ends of the three parts
            foreach {part end} $parts {
                set area [expr {$area + $part}]
                set high [expr {max($high, $end)}]
                set low [expr {min($low, $end)}]
            }
        }
    }
    dict create codes $codes decided $decided high $high low $low mean [expr {$area / (($last - $first) * $period)}]
}
