# The register-timing bench. VOUT is held at VREF by a source and VREF
# steps about it, so the first decision turns the direction from up to down
# and the second back to up. The register holds a code with two units on
# and two off in turn, in which every bit's two neighbours differ, so each
# mux output but those at the ends changes with the direction. For each
# decision the bench takes the last data change at a flip-flop and the
# first register clock; the setup margin is the least time between them.
namespace eval ::hakdropsizer::register_timing {
    variable difference 0.01
    variable decisions 2
}

# The code of the bench: units on in pairs, from bit 0
proc ::hakdropsizer::register_timing::pattern {spec} {
    lmap bit [::hakdropsizer::regulation::bits $spec] {expr {$bit % 4 < 2}}
}

proc ::hakdropsizer::register_timing::testbench {spec kit symbol} {
    variable difference
    set instances [list \
        [dict create symbol vsource.sym name VIN pins {p vin m 0} value {{vdd}}] \
        [dict create symbol vsource.sym name VCCD pins {p vccd m 0} value {{vdd}}] \
        [dict create symbol vsource.sym name VSS pins {p vss m 0} value 0] \
        [dict create symbol vsource.sym name VOUT pins {p vout m 0} value {{vref}}] \
        [dict create symbol vsource.sym name VREF pins {p vref m 0} value {pwl(0 {vref-dv} {per} {vref-dv} {per+tedge} {vref+dv})}] \
        [dict create symbol vsource.sym name VCLK pins {p clk m 0} value {pulse(0 {vdd} {per/2} {tedge} {tedge} {per/2-tedge} {per})}] \
        [dict create symbol vsource.sym name VRST pins {p rst_n m 0} value {{vdd}}] \
        [dict create symbol $symbol name x1 pins {vin vin vccd vccd vss vss vref vref vout vout clk clk rst_n rst_n}]]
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

# The decisions: for each, its clock edge, the direction it takes, the bits
# whose data change with the direction and the register after it
proc ::hakdropsizer::register_timing::decisions {spec} {
    variable decisions
    set period [expr {1.0 / [dict get $spec fclk]}]
    set on [pattern $spec]
    set up 1
    set list {}
    for {set k 0} {$k < $decisions} {incr k} {
        set next_up [expr {1 - $up}]
        set before [step $on $up]
        set after [step $on $next_up]
        set changing {}
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            if {[lindex $before $bit] != [lindex $after $bit]} {
                lappend changing $bit
            }
        }
        lappend list [dict create edge [expr {($k + 0.5) * $period}] up $next_up changing $changing after $after]
        set on $after
        set up $next_up
    }
    return $list
}

proc ::hakdropsizer::register_timing::control {spec controller vdd} {
    set number ::hakdropsizer::regulation::number
    set period [expr {1.0 / [dict get $spec fclk]}]
    set half [$number [expr {$vdd / 2}]]
    set rows [dict get $controller rows]
    set stop [expr {($::hakdropsizer::register_timing::decisions + 0.5) * $period}]
    set lines [list "tran [$number [expr {$period / 1000}]] [$number $stop] 0 [$number [expr {$period / 100}]]"]
    set wanted {}
    set k 0
    foreach decision [decisions $spec] {
        set edge [$number [dict get $decision edge]]
        set settled [$number [expr {[dict get $decision edge] + 0.45 * $period}]]
        lappend lines "meas tran latch$k when v(x1.xcontroller.direction)=$half cross=1 td=$edge" \
            "meas tran ready$k when v(x1.xcontroller.ready)=$half rise=1 td=$edge"
        lappend wanted latch$k ready$k
        for {set row 0} {$row < $rows} {incr row} {
            lappend lines "meas tran clock${row}_$k when v(x1.xcontroller.clock$row)=$half rise=1 td=$edge"
            lappend wanted clock${row}_$k
        }
        foreach bit [dict get $decision changing] {
            lappend lines "meas tran data${bit}_$k when v(x1.xcontroller.d$bit)=$half cross=1 td=$edge"
            lappend wanted data${bit}_$k
        }
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            lappend lines "meas tran gate${bit}_$k find v(x1.gate$bit) at=$settled"
            lappend wanted gate${bit}_$k
        }
        incr k
    }
    lappend lines "print [join $wanted { }]"
    list $lines $wanted
}

# The figures from the measured times (s) and levels (V): per decision the
# time from the latch's change to the last data change, from the ready edge
# to the first register clock and between the two, each worst over both
# decisions, and the bits that did not take the value of their data
proc ::hakdropsizer::register_timing::figures {spec rows measured vdd} {
    set direction_to_data -Inf
    set ready_to_clock Inf
    set margin Inf
    set wrong 0
    set k 0
    foreach decision [decisions $spec] {
        set names [list latch$k ready$k]
        for {set row 0} {$row < $rows} {incr row} {
            lappend names clock${row}_$k
        }
        foreach bit [dict get $decision changing] {
            lappend names data${bit}_$k
        }
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            lappend names gate${bit}_$k
        }
        foreach name $names {
            if {![dict exists $measured $name] || ![string is double -strict [dict get $measured $name]]
                    || [regexp -nocase {nan|inf} [dict get $measured $name]]} {
                error "the register-timing run gave no measured $name"
            }
        }
        set last_data -Inf
        foreach bit [dict get $decision changing] {
            set last_data [expr {max($last_data, [dict get $measured data${bit}_$k])}]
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
        setup_margin_ns [expr {$margin * 1e9}] bits_wrong $wrong
}

proc ::hakdropsizer::register_timing::run {spec kit corner header netlist vdd {name register_timing}} {
    set build [::hakdropsizer::target::build_dir $spec]
    set controller [::hakdropsizer::controller::cell $spec $kit]
    lassign [control $spec $controller $vdd] lines wanted
    set body [join [list {*}[::hakdropsizer::regulation::cell_includes $spec $kit $netlist] \
        [::hakdropsizer::benches::body [file join $build register_timing.spice]] ".option $::hakdropsizer::regulation::options" \
        [::hakdropsizer::regulation::register_conditions $spec $kit [pattern $spec] 1 {}]] \n]
    set deck [::hakdropsizer::benches::deck "register timing at $corner" $header $netlist $body {} $lines]
    set outcome [::hakdropsizer::ngspice::run $name $deck $wanted]
    dict create figures [figures $spec [dict get $controller rows] [dict get $outcome figures] $vdd] cpu_s [dict get $outcome cpu_s]
}

# signoff's command bench at SIGNOFF_CORNER
proc ::hakdropsizer::register_timing::command {args} {
    ::hakdropsizer::regulation::signoff_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD}
    lassign [::hakdropsizer::target::load {*}$args] spec kit
    set result [run $spec $kit $::env(SIGNOFF_CORNER) [file normalize $::env(SIGNOFF_HEADER)] \
        [file normalize $::env(SIGNOFF_NETLIST)] $::env(SIGNOFF_VDD)]
    puts "CPU [format %.1f [dict get $result cpu_s]] s"
    ::hakdropsizer::regulation::print [dict get $result figures]
}
