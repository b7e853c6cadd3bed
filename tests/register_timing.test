# The register-timing bench's cases, figures and runs
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set vdd [dict get $spec vin]
set rows [dict get [::hakdropsizer::controller::cell $spec $kit] rows]

# Measured values of every case, each event's time in ns after the clock
# edge of its period's decision. By default the direction and ready change
# 0.1 ns after the edge, the data 0.6 ns and the clocks of the enabled rows
# 1.0 ns, and the enable of a row that the step before turned on or off
# crosses 90 ns before the edge. times {case name ns} changes the times (a
# list of them for an enable), levels {case name value} sets any value
# as given, absent {case name} leaves values out.
proc timing_measured {spec rows {times {}} {levels {}} {absent {}}} {
    set measured {}
    foreach case [::hakdropsizer::register_timing::cases $spec] {
        set name [dict get $case name]
        set events {}
        set edges {}
        set previous {}
        set k 0
        foreach period [::hakdropsizer::register_timing::periods $spec $case] {
            set enabled [dict get $period enabled]
            lappend edges [dict get $period edge]
            dict set events ready$k 0.1
            if {[dict get $period old] != [dict get $period up]} {
                dict set events latch$k 0.1
            }
            for {set row 0} {$row < $rows} {incr row} {
                if {[lindex $enabled $row]} {
                    dict set events clock${row}_$k 1.0
                }
                set turned [expr {$k > 0 && [lindex $previous $row] != [lindex $enabled $row]}]
                dict set events enable${row}_$k [expr {$turned ? -90.0 : {}}]
            }
            foreach bit [dict get $period changing] {
                dict set events data${bit}_$k 0.6
            }
            foreach bit [::hakdropsizer::regulation::bits $spec] {
                dict set measured $name gate${bit}_$k [expr {[lindex [dict get $period after] $bit] ? 0.0 : 1.8}]
            }
            set previous $enabled
            incr k
        }
        foreach {at event ns} $times {
            if {$at eq $name} {
                dict set events $event $ns
            }
        }
        dict for {event ns} $events {
            regexp {(\d+)$} $event -> k
            set edge [lindex $edges $k]
            dict set measured $name $event [lmap each $ns {expr {$edge + $each * 1e-9}}]
        }
    }
    foreach {name event value} $levels {
        dict set measured $name $event $value
    }
    foreach {name event} $absent {
        dict unset measured $name $event
    }
    return $measured
}

# direction to data, ready to clock, setup margin and enable margin in ns,
# bits wrong and row clocks wrong
proc timing_figures {args} {
    set figures [::hakdropsizer::register_timing::figures $::spec $::rows [timing_measured $::spec $::rows {*}$args] $::vdd]
    list {*}[lmap name {direction_to_data_ns ready_to_clock_ns setup_margin_ns enable_margin_ns} {
        format %.3f [dict get $figures $name]
    }] [dict get $figures bits_wrong] [dict get $figures row_clocks_wrong]
}

proc timing_code {on} {
    ::tcl::mathop::+ {*}$on
}

# The bits in which two codes differ
proc timing_changed {first second} {
    set bits {}
    foreach a $first b $second bit [::hakdropsizer::regulation::bits $::spec] {
        if {$a != $b} {
            lappend bits $bit
        }
    }
    return $bits
}

test timing-step "one step up and one down of a short register" -body {
    list [::hakdropsizer::register_timing::step {1 1 0 0} 1] [::hakdropsizer::register_timing::step {1 1 0 0} 0]
} -result {{1 1 1 0} {1 0 0 0}}

test timing-cases "four cases: the pairs turning down from up, and up, down, down from down at each row boundary" -body {
    lmap case [::hakdropsizer::register_timing::cases $spec] {
        list [dict get $case name] [timing_code [dict get $case on]] [dict get $case up] [dict get $case decisions]
    }
} -result {{pairs 32 1 0} {boundary16 16 0 {1 0 0}} {boundary32 32 0 {1 0 0}} {boundary48 48 0 {1 0 0}}}

test timing-pairs-period "the pairs enable rows 0 and 3, which step down and change the data of all their slices but the ends; rows 1 and 2, which a step would change, hold" -body {
    set case [lindex [::hakdropsizer::register_timing::cases $spec] 0]
    set period [lindex [::hakdropsizer::register_timing::periods $spec $case] 0]
    set on [dict get $case on]
    set moved [::hakdropsizer::register_timing::step $on 0]
    set after [dict get $period after]
    set changing [dict get $period changing]
    list [dict get $period enabled] [llength $changing] [lindex $changing 0] [lindex $changing 14] [lindex $changing 15] \
        [lindex $changing end] [expr {[lrange $after 0 15] eq [lrange $moved 0 15] && [lrange $after 48 63] eq [lrange $moved 48 63]}] \
        [expr {[lrange $after 16 47] eq [lrange $on 16 47]}] [llength [timing_changed [lrange $moved 16 47] [lrange $on 16 47]]]
} -result {{1 0 0 1} 30 1 15 48 62 1 1 16}

test timing-boundary-periods "at each boundary b: up from b enables both rows and sets bit b, down from b+1 enables b's row alone and clears bit b, down from b enables both and clears bit b-1" -body {
    lmap case [lrange [::hakdropsizer::register_timing::cases $spec] 1 end] {
        set on [dict get $case on]
        set list [dict get $case name]
        foreach period [::hakdropsizer::register_timing::periods $spec $case] {
            set after [dict get $period after]
            set thermometer [expr {$after eq [lmap bit [::hakdropsizer::regulation::bits $spec] {expr {$bit < [timing_code $after]}}]}]
            lappend list [list [dict get $period enabled] [dict get $period changing] [timing_changed $on $after] [timing_code $after] $thermometer]
            set on $after
        }
        set list
    }
} -result {{boundary16 {{1 1 0 0} {15 16} 16 17 1} {{0 1 0 0} {16 17} 16 16 1} {{1 1 0 0} {} 15 15 1}} {boundary32 {{0 1 1 0} {31 32} 32 33 1} {{0 0 1 0} {32 33} 32 32 1} {{0 1 1 0} {} 31 31 1}} {boundary48 {{0 0 1 1} {47 48} 48 49 1} {{0 0 0 1} {48 49} 48 48 1} {{0 0 1 1} {} 47 47 1}}}

test timing-edges "each period's decision comes half a period after its start" -body {
    lmap period [::hakdropsizer::register_timing::periods $spec [lindex [::hakdropsizer::register_timing::cases $spec] 1]] {
        format %.3g [dict get $period edge]
    }
} -result {5e-08 1.5e-07 2.5e-07}

test timing-figures "hand figures: data 0.5 ns after the latch, clock 0.9 ns after ready, 0.4 ns of setup and 91 ns of enable margin" -body {
    timing_figures
} -result {0.500 0.900 0.400 91.000 0 0}

test timing-margin-zero "data arriving with the first clock gives a margin of zero" -body {
    lindex [timing_figures {boundary32 data33_1 1.0}] 2
} -result 0.000

test timing-margin-past "data arriving 1 ps after the first clock gives a negative margin" -body {
    lindex [timing_figures {boundary32 data33_1 1.001}] 2
} -result -0.001

test timing-last-data-orders "the last data change is found at the first or the last changing bit of a period" -body {
    lmap times {{pairs data1_0 0.8} {pairs data62_0 0.8} {boundary16 data15_0 0.8} {boundary16 data16_0 0.8}} {
        lindex [timing_figures $times] 2
    }
} -result {0.200 0.200 0.200 0.200}

test timing-first-clock-orders "the first clock is found in the lower or the upper of two enabled rows" -body {
    lmap times {{pairs clock0_0 0.7} {pairs clock3_0 0.7} {boundary32 clock1_0 0.7} {boundary32 clock2_0 0.7}} {
        lrange [timing_figures $times] 1 2
    }
} -result {{0.600 0.100} {0.600 0.100} {0.600 0.100} {0.600 0.100}}

test timing-worst-period "the latest data of two cases and periods sets both the direction time and the margin, in either order" -body {
    list [lrange [timing_figures {boundary16 data15_0 0.8 boundary48 data49_1 0.9}] 0 2] \
        [lrange [timing_figures {boundary16 data15_0 0.9 boundary48 data49_1 0.8}] 0 2]
} -result {{0.800 0.900 0.100} {0.800 0.900 0.100}}

test timing-earliest-latch "the earlier of two direction changes sets the direction time, in either order" -body {
    list [lindex [timing_figures {pairs latch0 -0.1 boundary16 latch1 0.0}] 0] [lindex [timing_figures {pairs latch0 0.0 boundary16 latch1 -0.1}] 0]
} -result {0.700 0.700}

test timing-latest-ready "the later of two ready edges sets the ready time, also in a period that keeps its direction, in either order" -body {
    list [lindex [timing_figures {pairs ready0 0.3 boundary48 ready2 0.2}] 1] [lindex [timing_figures {pairs ready0 0.2 boundary48 ready2 0.3}] 1]
} -result {0.700 0.700}

test timing-enable-margin "the enable margin is the least time from an enable's last crossing to its period's first clock, a quiet row's glitch included" -body {
    lmap times {
        {boundary16 enable0_1 -50.0}
        {boundary16 enable0_1 -50.0 boundary48 enable2_2 -60.0}
        {boundary16 enable0_1 -60.0 boundary48 enable2_2 -50.0}
        {boundary32 enable1_2 {-90.0 -0.5}}
        {boundary32 enable1_2 {-90.0 1.2}}
        {boundary32 enable1_2 0.999}
        {pairs enable1_0 -20.0}
    } {
        lindex [timing_figures $times] 3
    }
} -result {51.000 51.000 51.000 1.500 91.000 0.001 21.000}

test timing-bit-wrong "a gate on the wrong side of half the supply counts as wrong; a gate at half the supply reads as off" -body {
    set case [lindex [::hakdropsizer::register_timing::cases $spec] 2]
    set after [dict get [lindex [::hakdropsizer::register_timing::periods $spec $case] 1] after]
    set on [lsearch -exact $after 1]
    set off [lsearch -exact $after 0]
    lmap levels [list [list boundary32 gate${on}_1 1.7] [list boundary32 gate${on}_1 0.9] \
            [list boundary32 gate${off}_1 0.9] [list boundary32 gate${off}_1 0.899]] {
        lindex [timing_figures {} $levels] 4
    }
} -result {1 1 0 1}

test timing-quiet-row-moved "a bit of a quiet row that takes the step counts as wrong" -body {
    lindex [timing_figures {} {pairs gate17_0 1.8}] 4
} -result 1

test timing-row-clocks "a quiet row that clocks and an enabled row that does not each count; the quiet row's clock sets no margin" -body {
    list [timing_figures {pairs clock1_0 0.2}] [lindex [timing_figures {} {} {boundary16 clock1_1}] 5] \
        [lindex [timing_figures {pairs clock2_0 2.0} {} {boundary16 clock1_1}] 5]
} -result {{0.500 0.900 0.400 91.000 0 1} 1 2}

test timing-missing "a run without a ready edge, a turning direction, a gate level, an enable's crossings or a case fails" -body {
    set measured [timing_measured $spec $rows]
    dict unset measured boundary48
    list [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {} {boundary32 ready1}] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {} {boundary16 latch0}] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {} {boundary48 gate63_2}] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {} {pairs enable2_0}] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows $measured $vdd}]
} -result {{the register-timing run of case boundary32 gave no measured ready1} {the register-timing run of case boundary16 gave no measured latch0} {the register-timing run of case boundary48 gave no measured gate63_2} {the register-timing run of case pairs gave no crossings enable2_0} {the register-timing runs gave no case boundary48}}

test timing-latch-kept "a period that keeps its direction needs no direction change" -body {
    dict get [::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {} {boundary16 latch2}] $vdd] bits_wrong
} -result 0

test timing-garbled "a data time, a clock time or an enable crossing that is no number fails" -body {
    list [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {pairs data7_0 failed}] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {boundary16 clock0_0 nan}] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {boundary16 enable0_1 {6e-08 x}}] $vdd}]
} -result {{the register-timing run of case pairs gave no measured data7_0} {the register-timing run of case boundary16 gave no measured clock0_0} {the register-timing run of case boundary16 gave a crossing of enable0_1 that is no number: x}}

test timing-data-absent "a data that never crossed is counted as unchanged and left out of the margin" -body {
    set figures [::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {pairs data9_0 0.95} {} {pairs data9_0}] $vdd]
    list [dict get $figures data_unchanged] [format %.3f [dict get $figures setup_margin_ns]]
} -result {1 0.400}

test timing-no-data "a turning period none of whose data crossed counts them all as unchanged and gives no margin" -body {
    set figures [::hakdropsizer::register_timing::figures $spec $rows \
        [timing_measured $spec $rows {boundary16 latch0 -5.0} {} {boundary16 data15_0 boundary16 data16_0}] $vdd]
    list [dict get $figures data_unchanged] [format %.3f [dict get $figures setup_margin_ns]] [format %.3f [dict get $figures direction_to_data_ns]]
} -result {2 0.400 0.500}

# every enabled clock from a period on, or every enable crossing, of every case
proc timing_every {spec rows kind {from 0}} {
    set list {}
    foreach case [::hakdropsizer::register_timing::cases $spec] {
        set k 0
        foreach period [::hakdropsizer::register_timing::periods $spec $case] {
            for {set row 0} {$row < $rows && $k >= $from} {incr row} {
                if {$kind eq "enable" || [lindex [dict get $period enabled] $row]} {
                    lappend list [dict get $case name] $kind${row}_$k
                }
            }
            incr k
        }
    }
    return $list
}

test timing-enable-still "enables that never change count from the decision before, and give nothing in a case's first period" -body {
    set still [concat {*}[lmap {case name} [timing_every $spec $rows enable] {list $case $name {}}]]
    lindex [timing_figures {} $still] 3
} -result 101.000

test timing-no-clock "runs in which no enabled row clocks fail, as do runs whose enables never change and whose rows clock only in the first period" -body {
    set still [concat {*}[lmap {case name} [timing_every $spec $rows enable] {list $case $name {}}]]
    list [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} {} [timing_every $spec $rows clock]] $vdd}] \
        [::testing::message {::hakdropsizer::register_timing::figures $spec $rows [timing_measured $spec $rows {} $still [timing_every $spec $rows clock 1]] $vdd}]
} -result {{no period of the register-timing runs clocked an enabled row after its data changed} {no period of the register-timing runs clocked an enabled row after a decision or an enable change}}

test timing-crossing "the first crossing after the start, rising or falling, between points" -body {
    set times {0 1 2 3 4}
    list [::hakdropsizer::register_timing::crossing $times {0 0 1.8 1.8 0} 0.9 0.5] \
        [::hakdropsizer::register_timing::crossing $times {1.8 1.8 0 0 1.8} 0.9 0.5] \
        [::hakdropsizer::register_timing::crossing $times {0 0 1.8 1.8 0} 0.9 2.0] \
        [::hakdropsizer::register_timing::crossing $times {0 0 0.8 0.8 0} 0.9 0.0] \
        [::hakdropsizer::register_timing::crossing $times {0 0 1.8 1.8 0} 0.9 0.5 1.4]
} -result {1.5 1.5 3.5 {} {}}

test timing-crossings "every crossing between a start and a stop, or the first few" -body {
    set times {0 1 2 3 4 5}
    set values {0 0 1.8 1.8 0 1.8}
    list [::hakdropsizer::register_timing::crossings $times $values 0.9 0.5] \
        [::hakdropsizer::register_timing::crossings $times $values 0.9 0.5 4.0] \
        [::hakdropsizer::register_timing::crossings $times $values 0.9 0.5 Inf 2] \
        [::hakdropsizer::register_timing::crossings $times $values 0.9 3.5 4.5]
} -result {{1.5 3.5 4.5} {1.5 3.5} {1.5 3.5} {}}

# A waveform file of a case on a grid of 0.1 ns, every vector low but for
# the given steps {key {index level ...}}, each step a ramp to the next
# point (so a crossing at index + 0.5)
proc timing_waves {path spec rows case steps} {
    set keys [dict keys [::hakdropsizer::register_timing::waves $spec $rows $case]]
    set count [expr {[llength [dict get $case decisions]] * 1000}]
    set lines {}
    for {set index 0} {$index <= $count} {incr index} {
        set time [format %.4e [expr {$index * 1e-10}]]
        set words {}
        foreach key $keys {
            set level 0.0
            if {[dict exists $steps $key]} {
                foreach {at value} [dict get $steps $key] {
                    if {$index > $at} {
                        set level $value
                    }
                }
            }
            lappend words $time $level
        }
        lappend lines [join $words " "]
    }
    ::testing::write $path "[join $lines \n]\n"
}

test timing-measure "the crossings of a case's waveforms in the windows of its periods" -body {
    set case [lindex [::hakdropsizer::register_timing::cases $spec] 1]
    set path [timing_waves [file join [::testing::scratch timing-measure] waves.txt] $spec $rows $case {
        direction {503 1.8 1503 0.0}
        ready {502 1.8 1000 0.0 1502 1.8 2000 0.0 2502 1.8}
        clock0 {510 1.8 1010 0.0 2510 1.8}
        clock1 {510 1.8 1010 0.0 1510 1.8 2010 0.0 2510 1.8}
        enable0 {-1 1.8 520 0.0 1520 1.8}
        enable1 {-1 1.8}
        data15 {508 1.8}
        data16 {507 1.8 1508 0.0}
        data17 {1507 0.0}
    }]
    set measured [::hakdropsizer::register_timing::measure $spec $rows $case $path $vdd]
    lmap name {latch0 latch1 latch2 ready0 ready2 clock0_0 clock0_1 clock1_1 clock2_0 data15_0 data16_1 data17_1 enable0_0 enable0_1 enable0_2 enable1_1} {
        if {[dict exists $measured $name]} {
            lmap at [dict get $measured $name] {format %.2f [expr {$at * 1e9}]}
        } else {
            string cat -
        }
    }
} -result {50.35 150.35 - 50.25 250.25 51.05 - 151.05 - 50.85 150.85 - 52.05 {52.05 152.05} 152.05 {}}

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

set netlist [file join $::testing::root build [dict get $spec name] dldo.spice]

# The corner's deck: the alterparam lines before each reset, as name and value
proc timing_deck_settings {deck} {
    set settings {}
    set current {}
    foreach line [split $deck \n] {
        if {[regexp {^alterparam (\S+)=(\S+)$} $line -> name value]} {
            lappend current $name $value
        } elseif {$line eq "reset"} {
            lappend settings $current
            set current {}
        }
    }
    return $settings
}

test timing-one-deck "one deck for the corner's four cases: the first case's register state in the deck's parameters, each later one's set by alterparam before a reset, and each case's gates under its own name" -body {
    lassign [::hakdropsizer::register_timing::deck $spec $kit tt header.spice $netlist] deck wanted
    set cases [::hakdropsizer::register_timing::cases $spec]
    set expected {}
    foreach case $cases {
        set values {}
        foreach level [dict values [::hakdropsizer::regulation::register_terms $spec $kit [dict get $case on] [dict get $case up] {}]] {
            lappend values [expr {double($level)}]
        }
        lappend expected $values
    }
    set found {}
    foreach setting [timing_deck_settings $deck] {
        lappend found [lmap {name value} $setting {if {![string match ic* $name]} continue; expr {double($value)}}]
    }
    set first [lmap line [split $deck \n] {
        if {![regexp {^\.param (ic\d+)=(\S+)$} $line -> name value]} continue
        expr {double($value)}
    }]
    list [regexp -all -line {^tran } $deck] [regexp -all -line {^reset$} $deck] [expr {$first eq [lindex $expected 0]}] \
        [expr {$found eq [lrange $expected 1 end]}] [expr {[lindex $expected 1] ne [lindex $expected 2]}] \
        [llength $wanted] [lindex $wanted 0] [lindex $wanted end] \
        [lmap case $cases {regexp -line "^wrdata waves-[dict get $case name].txt " $deck}]
} -result {4 3 1 1 1 640 pairs_gate0_0 boundary48_gate63_2 {1 1 1 1}}

test timing-one-deck-decisions "each case's decisions set the reference's steps, and the pair case, one period long, repeats its decision down" -body {
    lassign [::hakdropsizer::register_timing::deck $spec $kit tt header.spice $netlist] deck
    set first [lmap line [split $deck \n] {
        if {![regexp {^\.param (dv\d)=(\S+)$} $line -> name value]} continue
        string cat $name=$value
    }]
    list $first {*}[lmap setting [timing_deck_settings $deck] {
        lmap {name value} $setting {if {![string match dv* $name]} continue; string cat $name=$value}
    }]
} -result {{dv0=-0.01 dv1=-0.01 dv2=-0.01} {dv0=0.01 dv1=-0.01 dv2=-0.01} {dv0=0.01 dv1=-0.01 dv2=-0.01} {dv0=0.01 dv1=-0.01 dv2=-0.01}}

test timing-solver "the bench keeps shunt without bypass by default, and takes another solver when given" -body {
    lmap solver {default shunt_bypass} {
        lassign [::hakdropsizer::register_timing::deck $spec $kit tt header.spice $netlist $solver] deck
        regexp -inline -line {^\.option .*$} $deck
    }
} -result {{{.option method=gear klu abstol=1e-10 rshunt=1e12}} {{.option method=gear klu abstol=1e-10 rshunt=1e12 bypass=1}}}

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
# the delay chain and a row's clock gate to 16 flip-flop clocks, and the
# direction through a row's hold latch and buffer to 16 mux selects and
# each mux's output
proc liberty_paths {library} {
    set path [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$library.lib]
    set text [::hakdropsizer::views::read_text $path]
    set delay_cell [dict get $::kit stdcells delay cell]
    foreach name [list $delay_cell dlclkp_4 dlxtp_1 buf_4 mux2_1 dfstp_1] {
        set cells($name) [liberty_cell $text sky130_fd_sc_hd__$name]
    }

    # ready, the delay stages, four row clock gates
    set stages [dict get $::spec controller delay_stages]
    set slew 0.05
    set clock 0.0
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set load [expr {$stage < $stages ? [liberty_capacitance $cells($delay_cell) A] : 4 * [liberty_capacitance $cells(dlclkp_4) CLK]}]
        lassign [liberty_stage $cells($delay_cell) X A rise $slew $load] delay slew
        set clock [expr {$clock + $delay}]
    }
    lassign [liberty_stage $cells(dlclkp_4) GCLK CLK rise $slew [expr {16 * [liberty_capacitance $cells(dfstp_1) CLK]}]] delay
    set clock [expr {$clock + $delay}]

    # the direction through a row's open hold latch and its buffer to 16
    # mux selects, each mux to its flip-flop
    set data -Inf
    foreach edge {rise fall} {
        lassign [liberty_stage $cells(dlxtp_1) Q D $edge 0.05 [liberty_capacitance $cells(buf_4) A]] hold slew
        lassign [liberty_stage $cells(buf_4) X A $edge $slew [expr {16 * [liberty_capacitance $cells(mux2_1) S]}]] buffer slew
        foreach out_edge {rise fall} {
            lassign [liberty_stage $cells(mux2_1) X S $out_edge $slew [liberty_capacitance $cells(dfstp_1) D]] mux
            set data [expr {max($data, $hold + $buffer + $mux)}]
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
    puts [format "  %s: setup margin %.3f ns, enable margin %.3f ns, %d bits wrong, %d row clocks wrong, %d data unchanged" \
        $corner [dict get $figures setup_margin_ns] [dict get $figures enable_margin_ns] [dict get $figures bits_wrong] \
        [dict get $figures row_clocks_wrong] [dict get $figures data_unchanged]]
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

# The bench on a copy of the tool with the patch that clocks the row clock
# gates from ready itself, at ff 125 C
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
