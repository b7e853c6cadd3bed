# The register-timing bench's figures from made-up crossing times, its
# decisions, and one run on a copy whose register clocks skip the delay chain
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set vdd [dict get $spec vin]
set rows [dict get [::hakdropsizer::controller::cell $spec $kit] rows]

# Measured values of both runs: each event's time after its decision's
# clock edge in ns, with overrides {name time_ns} and gate levels {name volts}
proc timing_measured {spec rows {times {}} {levels {}}} {
    set measured {}
    set k 0
    foreach decision [::hakdropsizer::register_timing::decisions $spec] {
        set edge [dict get $decision edge]
        set events [dict create latch$k 0.1 ready$k 0.1]
        for {set row 0} {$row < $rows} {incr row} {
            dict set events clock${row}_$k 1.0
        }
        foreach bit [dict get $decision changing] {
            dict set events data${bit}_$k 0.6
        }
        dict for {name ns} [dict merge $events [dict filter $times key *$k]] {
            dict set measured $name [expr {$edge + $ns * 1e-9}]
        }
        foreach bit [::hakdropsizer::regulation::bits $spec] {
            dict set measured gate${bit}_$k [expr {[lindex [dict get $decision after] $bit] ? 0.0 : 1.8}]
        }
        incr k
    }
    dict merge $measured $levels
}

proc timing_figures {args} {
    set figures [::hakdropsizer::register_timing::figures $::spec $::rows [timing_measured $::spec $::rows {*}$args] $::vdd]
    list [format %.3f [dict get $figures direction_to_data_ns]] [format %.3f [dict get $figures ready_to_clock_ns]] \
        [format %.3f [dict get $figures setup_margin_ns]] [dict get $figures bits_wrong]
}

test timing-step "one step up and one down of a short register" -body {
    list [::hakdropsizer::register_timing::step {1 1 0 0} 1] [::hakdropsizer::register_timing::step {1 1 0 0} 0]
} -result {{1 1 1 0} {1 0 0 0}}

test timing-decisions "two decisions from the same code, down and up, each changing the data of every slice but the two ends" -body {
    lmap decision [::hakdropsizer::register_timing::decisions $spec] {
        list [format %.3g [dict get $decision edge]] [dict get $decision up] [llength [dict get $decision changing]] \
            [lrange [dict get $decision changing] 0 1] [lindex [dict get $decision changing] end]
    }
} -result {{5e-08 0 62 {1 2} 62} {5e-08 1 62 {1 2} 62}}

test timing-figures "hand figures: data 0.5 ns after the latch, clock 0.9 ns after ready, 0.4 ns of margin" -body {
    timing_figures
} -result {0.500 0.900 0.400 0}

test timing-margin-zero "data arriving with the first clock gives a margin of zero" -body {
    lindex [timing_figures {data30_1 1.0}] 2
} -result 0.000

test timing-margin-past "data arriving 1 ps after the first clock gives a negative margin" -body {
    lindex [timing_figures {data30_1 1.001}] 2
} -result -0.001

test timing-last-data-orders "the last data change is found at the first or the last changing bit" -body {
    list [lindex [timing_figures {data1_0 0.8}] 2] [lindex [timing_figures {data62_0 0.8}] 2]
} -result {0.200 0.200}

test timing-first-clock-orders "the first register clock is found in the first or the last row" -body {
    list [lrange [timing_figures {clock0_0 0.7}] 1 2] [lrange [timing_figures [list clock[expr {$rows - 1}]_0 0.7]] 1 2]
} -result {{0.600 0.100} {0.600 0.100}}

test timing-worst-decision "the worst decision sets the margin whether it is the first or the second" -body {
    list [lindex [timing_figures {data5_0 0.9}] 2] [lindex [timing_figures {data5_1 0.9}] 2]
} -result {0.100 0.100}

test timing-bit-wrong "a gate on the wrong side of half the supply counts as wrong; a gate at half the supply reads as off" -body {
    set decision [lindex [::hakdropsizer::register_timing::decisions $spec] 1]
    set on [lsearch -exact [dict get $decision after] 1]
    set off [lsearch -exact [dict get $decision after] 0]
    list [lindex [timing_figures {} [list gate${on}_1 1.7]] 3] [lindex [timing_figures {} [list gate${on}_1 0.9]] 3] \
        [lindex [timing_figures {} [list gate${off}_1 0.9]] 3] [lindex [timing_figures {} [list gate${off}_1 0.899]] 3]
} -result {1 1 0 1}

test timing-missing "a run without one row's clock fails" -body {
    set measured [timing_measured $spec $rows]
    dict unset measured clock2_1
    ::testing::message {::hakdropsizer::register_timing::figures $spec $rows $measured $vdd}
} -result {the register-timing run gave no measured clock2_1}

test timing-garbled "a crossing time that is no number fails" -body {
    ::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {data7_0 failed}] $vdd}
} -result {the register-timing run gave no measured data7_0}

test timing-data-absent "a data that never crossed is counted as unchanged and left out of the margin" -body {
    set measured [timing_measured $spec $rows {data9_0 0.95}]
    dict unset measured data9_0
    set figures [::hakdropsizer::register_timing::figures $spec $rows $measured $vdd]
    list [dict get $figures data_unchanged] [format %.3f [dict get $figures setup_margin_ns]]
} -result {1 0.400}

test timing-crossing "the first crossing after the start, rising or falling, between points" -body {
    set times {0 1 2 3 4}
    list [::hakdropsizer::register_timing::crossing $times {0 0 1.8 1.8 0} 0.9 0.5] \
        [::hakdropsizer::register_timing::crossing $times {1.8 1.8 0 0 1.8} 0.9 0.5] \
        [::hakdropsizer::register_timing::crossing $times {0 0 1.8 1.8 0} 0.9 2.0] \
        [::hakdropsizer::register_timing::crossing $times {0 0 0.8 0.8 0} 0.9 0.0]
} -result {1.5 1.5 3.5 {}}

test timing-data-garbled "a garbled line of the data waveform fails" -body {
    set path [::testing::write [file join [::testing::scratch timing-data] data.txt] "0 0 0 1.8\n1e-9 0.9 1e-9 x\n"]
    ::testing::message {::hakdropsizer::register_timing::read_data $path 2}
} -match glob -result {line 2 of the data waveform * is garbled: 1e-9 0.9 1e-9 x}

test timing-data-columns "a data waveform with fewer columns than vectors fails" -body {
    set path [::testing::write [file join [::testing::scratch timing-data] data.txt] "0 0 0 1.8\n1e-9 0.9 1e-9 0.9\n"]
    ::testing::message {::hakdropsizer::register_timing::read_data $path 3}
} -match glob -result {line 1 of the data waveform * is garbled: 0 0 0 1.8}

test timing-data-missing "a missing data waveform fails" -body {
    ::testing::message {::hakdropsizer::register_timing::read_data [file join [::testing::scratch timing-data] data.txt] 2}
} -match glob -result {the data waveform * is missing}

# The kit's Liberty at tt as the hand figure: the sum of the cells' table
# delays along each path, each stage's output slew the next one's input
proc liberty_group {text start} {
    set open [string first "\{" $text $start]
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return [string range $text $open $index]
                }
            }
        }
    }
    error "an unclosed Liberty group at $start"
}

proc liberty_cell {text cell} {
    set start [string first "cell (\"$cell\")" $text]
    if {$start < 0} {
        error "the Liberty holds no cell $cell"
    }
    liberty_group $text $start
}

proc liberty_capacitance {cell pin} {
    set start [string first "pin (\"$pin\")" $cell]
    if {$start < 0 || ![regexp {\scapacitance : ([0-9.]+);} [liberty_group $cell $start] -> farad]} {
        error "the Liberty cell holds no capacitance of pin $pin"
    }
    return $farad
}

# The tables of one kind (cell_rise, rise_transition ...) of the arcs from
# a related pin to an output pin, each {slews loads rows}
proc liberty_tables {cell out related kind} {
    set pin [liberty_group $cell [string first "pin (\"$out\")" $cell]]
    set tables {}
    set start 0
    while {[set at [string first "timing ()" $pin $start]] >= 0} {
        set timing [liberty_group $pin $at]
        set start [expr {$at + [string length $timing]}]
        if {![regexp "related_pin : \"$related\";" $timing]} {
            continue
        }
        set table [liberty_group $timing [string first "$kind (" $timing]]
        regexp {index_1\("([^"]+)"\)} $table -> slews
        regexp {index_2\("([^"]+)"\)} $table -> loads
        set rows [lmap {- row} [regexp -all -inline {"([-0-9., ]+)"} [string range $table [string first values $table] end]] {split [string map {" " ""} $row] ,}]
        lappend tables [list [split [string map {" " ""} $slews] ,] [split [string map {" " ""} $loads] ,] $rows]
    }
    if {![llength $tables]} {
        error "the Liberty cell has no $kind arc from $related to $out"
    }
    return $tables
}

# Linear in each index, between the two nearest entries
proc liberty_lookup {table slew load} {
    lassign $table slews loads rows
    set bracket {{values x} {
        set k 0
        while {$k < [llength $values] - 2 && $x > [lindex $values $k+1]} {incr k}
        list $k [expr {($x - [lindex $values $k]) / double([lindex $values $k+1] - [lindex $values $k])}]
    }}
    lassign [apply $bracket $slews $slew] i u
    lassign [apply $bracket $loads $load] j v
    set a [lindex $rows $i $j]
    set b [lindex $rows $i [expr {$j + 1}]]
    set c [lindex $rows [expr {$i + 1}] $j]
    set d [lindex $rows [expr {$i + 1}] [expr {$j + 1}]]
    expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}
}

# The latest delay of a stage over its arcs of one edge (rise or fall), and
# the slew that goes with it, in ns and pF
proc liberty_stage {cell out related edge slew load} {
    set delay -Inf
    foreach delays [liberty_tables $cell $out $related cell_$edge] slews [liberty_tables $cell $out $related ${edge}_transition] {
        set here [liberty_lookup $delays $slew $load]
        if {$here > $delay} {
            set delay $here
            set next [liberty_lookup $slews $slew $load]
        }
    }
    list $delay $next
}

# The hand figures of both paths at one Liberty corner: the clock through
# the delay chain and a row's clock buffer to 16 flip-flop clocks, and the
# direction through a row buffer to 16 mux selects and each mux's output
proc liberty_paths {library} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$library.lib]
    set text [::hakdropsizer::views::read_text $path]
    set delay_cell [dict get $::kit stdcells delay cell]
    foreach name [list $delay_cell clkbuf_4 buf_4 mux2_1 dfstp_1] {
        set cells($name) [liberty_cell $text sky130_fd_sc_hd__$name]
    }

    # ready, the delay stages, four row clock buffers
    set stages [dict get $::spec controller delay_stages]
    set slew 0.05
    set clock 0.0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set load [expr {$stage < $stages ? [liberty_capacitance $cells($delay_cell) A] : 4 * [liberty_capacitance $cells(clkbuf_4) A]}]
        lassign [liberty_stage $cells($delay_cell) X A rise $slew $load] delay slew
        set clock [expr {$clock + $delay}]
    }
    lassign [liberty_stage $cells(clkbuf_4) X A rise $slew [expr {16 * [liberty_capacitance $cells(dfstp_1) CLK]}]] delay
    set clock [expr {$clock + $delay}]

    # the direction through a row buffer to 16 mux selects, each mux to its flip-flop
    set data -Inf
    foreach edge {rise fall} {
        lassign [liberty_stage $cells(buf_4) X A $edge 0.05 [expr {16 * [liberty_capacitance $cells(mux2_1) S]}]] buffer slew
        foreach out_edge {rise fall} {
            lassign [liberty_stage $cells(mux2_1) X S $out_edge $slew [liberty_capacitance $cells(dfstp_1) D]] mux
            set data [expr {max($data, $buffer + $mux)}]
        }
    }
    list $clock $data
}

# The bench at one corner against the Liberty sums: the ratios of the
# clock path and of the data path
proc liberty_ratios {corner section temp library} {
    lassign [liberty_paths $library] clock data
    set header [::testing::write [file join $::env(HAKDROPSIZER_RUNS) register-timing-header-$corner.spice] \
        [::hakdropsizer::benches::header $::kit $section $temp $::vdd 1]]
    set run [::hakdropsizer::register_timing::run $::spec $::kit $corner $header \
        [file join $::testing::root build [dict get $::spec name] dldo.spice] $::vdd register-timing-$corner]
    set figures [dict get $run figures]
    puts [format "  %s: ready to clock %.3f ns in the bench, %.3f ns from Liberty %s; direction to data %.3f and %.3f ns; %.1f s of CPU" \
        $corner [dict get $figures ready_to_clock_ns] $clock $library [dict get $figures direction_to_data_ns] $data [dict get $run cpu_s]]
    list [expr {[dict get $figures ready_to_clock_ns] / $clock}] [expr {[dict get $figures direction_to_data_ns] / $data}]
}

test timing-liberty-hand "at tt the bench's ready-to-clock and direction-to-data times lie within a factor of 1.5 of the kit's Liberty sums" -body {
    lmap ratio [liberty_ratios tt tt 27 tt_025C_1v80] {expr {$ratio > 1 / 1.5 && $ratio < 1.5}}
} -result {1 1}

test timing-liberty-hand-ss-cold "at ss -40 C the bench's two times lie within a factor of 1.5 of the Liberty sums at ss_n40C_1v76" -body {
    lmap ratio [liberty_ratios ss_cold ss -40 ss_n40C_1v76] {expr {$ratio > 1 / 1.5 && $ratio < 1.5}}
} -result {1 1}

test timing-liberty-lookup "the Liberty lookup at a table's corner and midway between entries" -body {
    set table {{0.01 0.03} {0.001 0.003} {{0.5 0.7} {0.6 0.8}}}
    lmap point {{0.01 0.001} {0.02 0.002} {0.03 0.003}} {format %.4f [liberty_lookup $table {*}$point]}
} -result {0.5000 0.6500 0.8000}

# The bench on a copy of the tool with the patch that clocks the register
# from ready itself, at ff 125 C
test timing-no-delay-chain "the bench reports a negative setup margin when the delay chain is removed" -body {
    set copy [::testing::scratch register-timing-patch]
    foreach part {bin lib kits specs} {
        file copy [file join $::testing::root $part] [file join $copy $part]
    }
    set target [file join $copy build [dict get $spec name]]
    file mkdir $target
    file copy [file join $::testing::root build [dict get $spec name] sizing.tcl] [file join $target sizing.tcl]
    exec patch -d $copy -p1 -i [file join $::testing::root tests cases no_delay_chain.patch]
    exec tclsh [file join $copy bin hakdropsizer] views
    set header [::testing::write [file join $copy header.spice] [::hakdropsizer::benches::header $kit ff 125 1.8 1]]
    set environment [list SIGNOFF_HEADER=$header SIGNOFF_NETLIST=[file join $target dldo.spice] SIGNOFF_DIR=$copy \
        SIGNOFF_CORNER=ff_hot SIGNOFF_VDD=1.8 HAKDROPSIZER_RUNS=[file join $copy runs]]
    set output [exec env {*}$environment tclsh [file join $copy bin hakdropsizer] bench register_timing]
    puts "  [join [split $output \n] {, }]"
    regexp -line {^setup_margin_ns = (\S+)$} $output -> margin
    expr {$margin < 0}
} -result 1
