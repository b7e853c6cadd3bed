# The behavioural Verilog model dldo.v under Icarus, against a
# transistor-level run, hand figures and the loop predictor, and the reader
# of a run's decisions
namespace import ::tcltest::*
source [file join [file dirname [info script]] helpers.tcl]

lassign [::hakdropsizer::target::load] spec kit
set cases [file join $::testing::root tests cases dldo_model]
set fixture [file join $::testing::root tests fixtures dldo_model regulation_tt_0.5ma_2525cc8.txt]
set command "hakdropsizer views from [file tail [dict get $spec path]]"
set parameters [::hakdropsizer::verilog_model::parameters $spec]
set header [::hakdropsizer::verilog_model::parameter_file $parameters $command]
set map [::hakdropsizer::predictor::corner_map [::hakdropsizer::views::sizing $spec switch] {tt tt 27}]

# A tool's exit status and output, stderr included
proc tool {args} {
    foreach name {iverilog vvp} {
        if {[auto_execok $name] eq ""} {
            error "$name is not on PATH"
        }
    }
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $output
        }
        return [list [lindex $code 2] $output]
    }
    list 0 $output
}

# The model, a parameter file (none where the text is empty) and the
# testbench compiled in a scratch folder: the compiler's status and output
proc compile {name text} {
    set folder [::testing::scratch $name]
    ::testing::write [file join $folder dldo.v] [::hakdropsizer::verilog_model::model $::command]
    if {$text ne ""} {
        ::testing::write [file join $folder dldo_parameters.vh] $text
    }
    file copy [file join $::cases dldo_tb.v] $folder
    tool iverilog -g2012 -I $folder -o [file join $folder sim.vvp] [file join $folder dldo_tb.v] [file join $folder dldo.v]
}

# A stimulus run on a compiled folder: vvp's status and output
proc simulate {name stimulus} {
    set folder [file join $::env(HAKDROPSIZER_RUNS) $name]
    set path [::testing::write [file join $folder stimulus.txt] $stimulus\n]
    tool vvp -n [file join $folder sim.vvp] +stimulus=$path
}

# The model with the target's parameters on one stimulus: the lines that
# the testbench printed
proc model_run {name stimulus} {
    lassign [compile $name $::header] status output
    if {$status != 0} {
        error "iverilog exited with $status: $output"
    }
    lassign [simulate $name $stimulus] status output
    if {$status != 0} {
        error "vvp exited with $status: $output"
    }
    return $output
}

# {code vout} at each clock edge of a run's output
proc edges {output} {
    set states {}
    foreach line [split $output \n] {
        if {[regexp {^edge (\d+) (\d+) (\S+)$} $line -> edge code volts]} {
            lappend states [list $code $volts]
        }
    }
    return $states
}

# The fixture's lines {period code margin_mv}, the margin empty where the
# period's decision lies after the run's end
proc fixture_lines {path} {
    set rows {}
    foreach line [split [::hakdropsizer::views::read_text $path] \n] {
        if {$line eq "" || [string match #* $line]} {
            continue
        }
        lassign $line period code margin
        lappend rows [list $period $code $margin]
    }
    return $rows
}

test verilog-model-replay "fed the decisions of the transistor-level run at tt and 0.5 mA, the model has the run's code at each of its 61 period starts" -body {
    set rows [fixture_lines $fixture]
    # The run's clock rises half a period in, and the run starts at VOUT 1.49276 V.
    set decisions [lmap row $rows {
        set margin [lindex $row 2]
        expr {$margin eq "" ? 2 : ($margin < 0 ? 1 : 0)}
    }]
    set output [model_run verilog-model-replay "[lindex $rows 0 1] 1.49276 5e-4 1.8 0 50 -1 -1 [llength $rows]\n$decisions"]
    set differences {}
    foreach row $rows state [edges $output] {
        if {[lindex $state 0] != [lindex $row 1]} {
            lappend differences "period [lindex $row 0]: model [lindex $state 0], run [lindex $row 1]"
        }
    }
    list [llength [edges $output]] $differences
} -result {61 {}}

test verilog-model-reset "rst_n low sets every bit at once and holds them over the clock edges while the decisions say up; after its release the code climbs" -body {
    # rst_n is low from 120 to 420 ns, over the edges at 150, 250 and 350 ns
    set output [model_run verilog-model-reset "30 1.3 5e-4 1.8 0 50 120 420 8\n1 1 1 1 2 2 2 2"]
    list [regexp -all -inline {reset \d+} $output] [lmap state [edges $output] {lindex $state 0}] \
        [expr {[lindex [edges $output] 3 1] < [dict get $spec vref]}]
} -result {{{reset 0}} {30 0 0 0 0 1 2 3} 1}

test verilog-model-saturation "the register saturates: 63 units and two ups give 64 and 64, one unit and two downs give 0 and 0" -body {
    set top [model_run verilog-model-top "63 1.4 0 1.8 0 50 -1 -1 3\n1 1 1"]
    set bottom [model_run verilog-model-bottom "1 1.6 0 1.8 0 50 -1 -1 3\n0 0 0"]
    list [lmap state [edges $top] {lindex $state 0}] [lmap state [edges $bottom] {lindex $state 0}]
} -result {{63 64 64} {1 0 0}}

test verilog-model-hand-figure "24 units held for a period without load raise VOUT from 0.1 V by k I T / C within 1%, I from the map at the middle of the rise" -body {
    set output [model_run verilog-model-hand "24 0.1 0 1.8 0 100 -1 -1 1\n2"]
    set rise [expr {[lindex [edges $output] 0 1] - 0.1}]
    set factor [expr {24 * [dict get $parameters period] / [dict get $parameters cout]}]
    set first [expr {$factor * [::hakdropsizer::predictor::unit_current $map 0.1]}]
    set hand [expr {$factor * [::hakdropsizer::predictor::unit_current $map [expr {0.1 + $first / 2}]]}]
    expr {[::testing::off $rise $hand] < 0.01 ? "within 1%" : "model [format %.4f $rise] V against [format %.4f $hand] V"}
} -result {within 1%}

test verilog-model-rolloff "below the roll-off the load falls with VOUT: every switch off and 0.5 mA take VOUT from 0.1 V down exponentially" -body {
    # The time constant is C times the roll-off voltage over the load, 40 ns.
    # Three Runge-Kutta steps of a third of a period each miss the
    # exponential by about 2%, as the predictor's do, so 3% is allowed.
    set output [model_run verilog-model-rolloff "0 0.1 5e-4 1.8 0 100 -1 -1 1\n2"]
    set tau [expr {[dict get $parameters cout] * [dict get $parameters rolloff] / 5e-4}]
    set hand [expr {0.1 * exp(-[dict get $parameters period] / $tau)}]
    set volts [lindex [edges $output] 0 1]
    expr {[::testing::off $volts $hand] < 0.03 ? "within 3%" : "model [format %.5f $volts] V against [format %.5f $hand] V"}
} -result {within 3%}

test verilog-model-predictor "the model's own loop at tt and 0.5 mA from code 24 and 1.49276 V has the predictor's code at each of 41 period starts and its VOUT within 0.1 mV" -body {
    # the first edge comes 1 ns in, after the model's processes wait for it
    set output [model_run verilog-model-predictor "24 1.49276 5e-4 1.8 1 1 -1 -1 41\n[lrepeat 41 2]"]
    set loop [dict replace [::hakdropsizer::predictor::loop_parameters $spec] noise [lrepeat 40 0.0]]
    set predicted [list {24 1.49276} {*}[dict get [::hakdropsizer::predictor::periods $loop $map {24 1.49276} 5e-4 0 40] states]]
    set differences {}
    set period 0
    foreach state [edges $output] expected $predicted {
        lassign $state code volts
        if {$code != [lindex $expected 0] || abs($volts - [lindex $expected 1]) > 1e-4} {
            lappend differences "period $period: model $state, predictor $expected"
        }
        incr period
    }
    list [llength [edges $output]] [lsort -unique [lmap state [edges $output] {lindex $state 0}]] $differences
} -result {41 {23 24 25} {}}

test verilog-model-supply "a supply more than 10% from the map's prints a warning, the map's own none" -body {
    set low [model_run verilog-model-low-supply "24 1.49276 5e-4 1.6 0 50 -1 -1 2\n2 2"]
    set nominal [model_run verilog-model-supply "24 1.49276 5e-4 1.8 0 50 -1 -1 2\n2 2"]
    list [regexp -all {dldo: warning} $low] [regexp -all {dldo: warning} $nominal]
} -result {1 0}

test verilog-model-parameter-file "the parameter file comes out the same at every build and begins with its writer" -body {
    set again [::hakdropsizer::verilog_model::parameter_file [::hakdropsizer::verilog_model::parameters $spec] $command]
    list [expr {$again eq $header}] [lindex [split $header \n] 0] [lindex [split [::hakdropsizer::verilog_model::model $command] \n] 0] \
        [regexp -all -line {^        \d+: map_current = } $header] [regexp -inline -line {^localparam integer MAP_POINTS = \d+;$} $header]
} -result {1 {// Written by hakdropsizer views from dldo_sky130.tcl} {// Written by hakdropsizer views from dldo_sky130.tcl} 181 {{localparam integer MAP_POINTS = 181;}}}

test verilog-model-parameters-checked "a target without VIN, or with no capacitance, gives no parameters" -body {
    list [::testing::message {::hakdropsizer::verilog_model::parameters [dict remove $spec vin]}] \
        [::testing::message {::hakdropsizer::verilog_model::parameters [dict replace $spec cout 0]}]
} -result {{the target gives no vin, which the Verilog model needs} {the Verilog model's output capacitance is '0', which is not a number above 0}}

test verilog-model-no-parameters "without dldo_parameters.vh the model does not compile" -body {
    compile verilog-model-no-parameters ""
} -match glob -result {[1-9]* *dldo_parameters.vh not found*}

test verilog-model-garbled-parameters "a parameter line cut in half does not compile" -body {
    set line [lindex [regexp -inline -line {^localparam real COUT_F = .*$} $header] 0]
    set cut [string range $line 0 [expr {[string length $line] / 2 - 1}]]
    lassign [compile verilog-model-garbled [string map [list $line $cut] $header]] status output
    list [expr {$status != 0}] $cut [regexp {dldo_parameters.vh:\d+: (syntax )?error} $output]
} -result {1 {localparam real} 1}

test verilog-model-zero-capacitance "COUT_F of 0 compiles, and the model stops the run with \$fatal" -body {
    set text [regsub -line {^localparam real COUT_F = .*$} $header {localparam real COUT_F = 0;}]
    lassign [compile verilog-model-zero-capacitance $text] compiled
    lassign [simulate verilog-model-zero-capacitance "24 1.49276 5e-4 1.8 0 50 -1 -1 2\n2 2"] status output
    list $compiled $status [regexp -inline {FATAL: [^\n]*} $output] [regexp -all {edge \d+} $output]
} -match glob -result {0 1 {{FATAL: *dldo: COUT_F is 0, not above 0}} 0}

test verilog-model-slow-update "an update delay of half the period stops the run with \$fatal" -body {
    set text [regsub -line {^localparam real UPDATE_NS = .*$} $header {localparam real UPDATE_NS = 50;}]
    lassign [compile verilog-model-slow-update $text] compiled
    lassign [simulate verilog-model-slow-update "24 1.49276 5e-4 1.8 0 50 -1 -1 2\n2 2"] status output
    list $compiled $status [regexp -inline {FATAL: [^\n]*} $output]
} -match glob -result {0 1 {{FATAL: *dldo: UPDATE_NS (50) is not shorter than half of PERIOD_NS (100)}}}

test decisions-run "a small run: the code at each period start and VOUT less VREF at its decision, VREF's step read between points" -body {
    set text [::hakdropsizer::verilog_model::decisions $spec [file join $cases run]]
    lrange [split $text \n] 2 end
} -result [list "# The last period's decision lies after the run's end, so its line holds the code alone." \
    "0 24 -5.0000" "1 25 3.7000" "2 24 -1.3000" "3 25" ""]

test decisions-run-header "the header names the run folder given and its writer" -body {
    lindex [split [::hakdropsizer::verilog_model::decisions $spec [file join $cases run]] \n] 0
} -result "# Decisions of the regulation run in [file join $cases run], written by hakdropsizer decisions"

test decisions-held-top "the code may hold at 64 units after up" -body {
    lrange [split [::hakdropsizer::verilog_model::decisions $spec [file join $cases run_held_top]] \n] 3 end
} -result {{0 64 -10.0000} {1 64 -10.0000} {2 64 -10.0000} {3 64} {}}

test decisions-held "a code that holds below 64 units after up fails" -body {
    ::hakdropsizer::verilog_model::decisions $spec [file join $cases run_held]
} -returnCodes error -match glob -result {the code of the run in * goes from 24 to 24 after the decision of period 0, where VOUT less VREF is -10.0000 mV, and not to 25}

test decisions-against-sign "a code that falls after VOUT below VREF fails" -body {
    ::hakdropsizer::verilog_model::decisions $spec [file join $cases run_against_sign]
} -returnCodes error -match glob -result {the code of the run in * goes from 25 to 24 after the decision of period 1, where VOUT less VREF is -1.3000 mV, and not to 26}

test decisions-no-waveform "a run without its waveform fails" -body {
    ::hakdropsizer::verilog_model::decisions $spec [file join $cases run_no_waveform]
} -returnCodes error -match glob -result {the waveform */run_no_waveform/waveform.txt is missing}

test decisions-garbled "a garbled line of the waveform fails" -body {
    ::hakdropsizer::verilog_model::decisions $spec [file join $cases run_garbled]
} -returnCodes error -match glob -result {line 3 of the waveform */run_garbled/waveform.txt is garbled: *}

test decisions-no-folder "a folder that is missing fails" -body {
    ::hakdropsizer::verilog_model::decisions $spec [file join $cases no_such_run]
} -returnCodes error -match glob -result {the folder */no_such_run is missing}
