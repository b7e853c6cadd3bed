# The behavioural Verilog model of the regulator (dldo.v and its parameter
# file), and the decisions of a regulation run as a case for the model
namespace eval ::hakdropsizer::verilog_model {
    # the corner of the model's unit current map
    variable corner {tt tt 27}
}

proc ::hakdropsizer::verilog_model::number {value} {
    format %.12g $value
}

# The model's parameters from the target and its sizing, in SI units: the
# loop predictor's, the supply of the unit's I-V tables and the unit
# current map at the model's corner
proc ::hakdropsizer::verilog_model::parameters {spec} {
    variable corner
    foreach key {vin vref fclk cout {switch units} {loop update_delay_ns} {loop load_rolloff}} {
        if {![dict exists $spec {*}$key]} {
            error "the target gives no [join $key { }], which the Verilog model needs"
        }
    }
    set loop [::hakdropsizer::predictor::loop_parameters $spec]
    set map [::hakdropsizer::predictor::corner_map [::hakdropsizer::views::sizing $spec switch] $corner]
    set values [dict create units [dict get $loop units] period [dict get $loop period] delay [dict get $loop delay] \
        cout [dict get $loop cout] vref [dict get $loop vref] supply [dict get $spec vin] rolloff [dict get $loop rolloff] \
        map_step [dict get $map step]]
    set names {units "unit count" period "clock period" delay "update delay" cout "output capacitance" vref VREF
        supply "supply (VIN)" rolloff "load roll-off voltage" map_step "step of the unit current map"}
    dict for {key value} $values {
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "the Verilog model's [dict get $names $key] is '$value', which is not a number above 0"
        }
    }
    if {![string is entier -strict [dict get $values units]]} {
        error "the Verilog model's unit count is '[dict get $values units]', which is no whole number"
    }
    if {![string is double -strict [dict get $map v0]]} {
        error "the Verilog model's unit current map starts at '[dict get $map v0]', which is no voltage"
    }
    foreach current [dict get $map i] {
        if {![string is double -strict $current]} {
            error "the Verilog model's unit current map holds '$current', which is no current"
        }
    }
    dict merge $values [dict create map_v0 [dict get $map v0] map_currents [dict get $map i] corner $corner]
}

# The text of dldo_parameters.vh. Icarus has no real parameter arrays, so
# the map is a function of its point.
proc ::hakdropsizer::verilog_model::parameter_file {parameters command} {
    foreach key {units period delay cout vref supply rolloff map_v0 map_step map_currents corner} {
        if {![dict exists $parameters $key]} {
            error "the Verilog model's parameters hold no $key"
        }
    }
    lassign [dict get $parameters corner] - section temperature
    set currents [dict get $parameters map_currents]
    set lines [list "// Written by $command" \
        [format "localparam integer UNITS = %d;" [dict get $parameters units]] \
        "localparam real PERIOD_NS = [number [expr {[dict get $parameters period] * 1e9}]];" \
        "localparam real UPDATE_NS = [number [expr {[dict get $parameters delay] * 1e9}]];" \
        "localparam real COUT_F = [number [dict get $parameters cout]];" \
        "localparam real VREF_V = [number [dict get $parameters vref]];" \
        "localparam real SUPPLY_V = [number [dict get $parameters supply]];" \
        "localparam real ROLLOFF_V = [number [dict get $parameters rolloff]];" \
        "" "// unit current map at $section $temperature C, evenly spaced in VOUT" \
        "localparam real MAP_V0 = [number [dict get $parameters map_v0]];" \
        "localparam real MAP_STEP = [number [dict get $parameters map_step]];" \
        "localparam integer MAP_POINTS = [llength $currents];" \
        "" "// unit current in A at map point k" \
        "function real map_current(input integer k);" \
        "    case (k)"]
    set k 0
    foreach current $currents {
        lappend lines [format "        %d: map_current = %.10e;" $k $current]
        incr k
    }
    lappend lines "        default: map_current = 0.0;" "    endcase" "endfunction"
    return [join $lines \n]\n
}

# The text of dldo.v
proc ::hakdropsizer::verilog_model::model {command} {
    return "// Written by $command\n[string trimleft {
// Behavioural model of the digital LDO dldo. At each rising clock edge the
// comparator decides whether VOUT lies below VREF, and UPDATE_NS later the
// thermometer register steps once. VOUT is integrated in Runge-Kutta steps
// between events (clock edges, updates, reset edges) with the code held, as
// the tool's loop predictor does, so vout changes only at those events.
`timescale 1ns / 1ps

module dldo (
    // The supplies are inout on the symbol, but Icarus has no real inout
    // port and the model only reads them.
    input  real vin,
    input  real vccd,
    input  real vss,
    input  real vref,
    output real vout,
    input  wire clk,
    input  wire rst_n
);
`include "dldo_parameters.vh"

    // Runge-Kutta steps of at most a third of a period: one from the
    // decision to the update and three after it, as the loop predictor takes
    localparam real STEP_NS = PERIOD_NS / 3.0;

    // The load is no port of the symbol, so a testbench sets it in A by
    // hierarchical reference (dut.iload).
    real iload = 0.0;

    // comparator decision, 1 for up
    reg up = 1'b0;

    // a bit of 1 turns its unit switch off
    reg [UNITS-1:0] bits = {UNITS{1'b1}};

    realtime last = 0.0;
    reg supply_ok = 1'b1;
    event decided;

    // parameter check
    initial begin
        if (UNITS < 2)
            $fatal(1, "dldo: UNITS is %0d, fewer than 2", UNITS);
        if (!(COUT_F > 0.0))
            $fatal(1, "dldo: COUT_F is %g, not above 0", COUT_F);
        if (!(PERIOD_NS > 0.0))
            $fatal(1, "dldo: PERIOD_NS is %g, not above 0", PERIOD_NS);
        if (!(UPDATE_NS > 0.0))
            $fatal(1, "dldo: UPDATE_NS is %g, not above 0", UPDATE_NS);
        if (!(MAP_STEP > 0.0))
            $fatal(1, "dldo: MAP_STEP is %g, not above 0", MAP_STEP);
        if (MAP_POINTS < 1)
            $fatal(1, "dldo: MAP_POINTS is %0d, not above 0", MAP_POINTS);
        if (!(ROLLOFF_V > 0.0))
            $fatal(1, "dldo: ROLLOFF_V is %g, not above 0", ROLLOFF_V);
        if (!(UPDATE_NS < PERIOD_NS / 2.0))
            $fatal(1, "dldo: UPDATE_NS (%g) is not shorter than half of PERIOD_NS (%g)", UPDATE_NS, PERIOD_NS);
    end

    // units on
    function integer units_on(input [UNITS-1:0] value);
        integer k;
        begin
            units_on = 0;
            for (k = 0; k < UNITS; k = k + 1)
                if (value[k] == 1'b0)
                    units_on = units_on + 1;
        end
    endfunction

    // unit current, linear between map points and held at the ends
    function real unit_current(input real volts);
        real position;
        integer k;
        begin
            position = (volts - MAP_V0) / MAP_STEP;
            if (position <= 0.0)
                unit_current = map_current(0);
            else if (position >= MAP_POINTS - 1)
                unit_current = map_current(MAP_POINTS - 1);
            else begin
                k = $rtoi(position);
                unit_current = map_current(k) + (map_current(k + 1) - map_current(k)) * (position - k);
            end
        end
    endfunction

    // dV/dt of VOUT, the load falling to nothing below ROLLOFF_V
    function real slope(input integer code, input real volts);
        real sink;
        begin
            if (volts >= ROLLOFF_V)
                sink = iload;
            else if (volts <= 0.0)
                sink = 0.0;
            else
                sink = iload * volts / ROLLOFF_V;
            slope = (code * unit_current(volts) - sink) / COUT_F;
        end
    endfunction

    // VOUT up to now with the code held
    task integrate;
        real seconds, h, k1, k2, k3, k4;
        integer code, steps, n;
        begin
            seconds = ($realtime - last) * 1e-9;
            last = $realtime;
            if (seconds > 0.0) begin
                code = units_on(bits);
                steps = $rtoi($ceil(seconds * 1e9 / STEP_NS - 1e-6));
                if (steps < 1)
                    steps = 1;
                h = seconds / steps;
                for (n = 0; n < steps; n = n + 1) begin
                    k1 = slope(code, vout);
                    k2 = slope(code, vout + 0.5 * h * k1);
                    k3 = slope(code, vout + 0.5 * h * k2);
                    k4 = slope(code, vout + h * k3);
                    vout = vout + h * (k1 + 2.0 * k2 + 2.0 * k3 + k4) / 6.0;
                end
            end
        end
    endtask

    // start state for a testbench, units on and VOUT
    task start(input integer code, input real volts);
        begin
            if (code < 0 || code > UNITS)
                $fatal(1, "dldo: a start code of %0d units does not lie between 0 and %0d", code, UNITS);
            bits = {UNITS{1'b1}} << code;
            vout = volts;
            last = $realtime;
        end
    endtask

    // The unit current map holds at VIN and vccd of SUPPLY_V, so the model
    // warns when either lies more than 10% away at a rising clock edge.
    task check_supplies;
        reg ok;
        begin
            ok = vin - vss > 0.9 * SUPPLY_V && vin - vss < 1.1 * SUPPLY_V
                && vccd - vss > 0.9 * SUPPLY_V && vccd - vss < 1.1 * SUPPLY_V;
            if (!ok && supply_ok)
                $display("dldo: warning at %g ns, vin %g V or vccd %g V lies more than 10%% from the %g V of the unit current map",
                    $realtime, vin - vss, vccd - vss, SUPPLY_V);
            supply_ok = ok;
        end
    endtask

    // decision
    always @(posedge clk) begin
        integrate;
        check_supplies;
        up = vout < vref;
        -> decided;
    end

    // register step
    always @(decided) begin
        #(UPDATE_NS);
        integrate;
        if (rst_n === 1'b1) begin
            if (up)
                bits = {bits[UNITS-2:0], 1'b0};
            else
                bits = {1'b1, bits[UNITS-1:1]};
        end
    end

    // asynchronous set
    always @(negedge rst_n) begin
        integrate;
        bits = {UNITS{1'b1}};
    end

    always @(posedge rst_n)
        integrate;

endmodule
}]"
}

# The decisions of a regulation run (a run folder, or a folder that holds
# one) as a case for the model: for each period its number, the code at its
# start and VOUT less VREF in mV at its decision, the rising clock edge half
# a period in, both read between the run's points. VREF carries the run's
# noise. Each step of the code must follow the sign: up by one below VREF
# and down by one at or above it, held only at the ends.
proc ::hakdropsizer::verilog_model::decisions {spec folder} {
    set word_bits $::hakdropsizer::regulation::word_bits
    set period [expr {1.0 / [dict get $spec fclk]}]
    set units [dict get $spec switch units]
    set run $folder
    if {![file exists [file join $folder codes.txt]]} {
        set run [file dirname [::hakdropsizer::regulation::code_file $folder]]
    }
    set words [expr {($units + $word_bits - 1) / $word_bits}]
    set codes [lmap word [::hakdropsizer::regulation::read_codes [file join $run codes.txt] $period $words] {
        ::hakdropsizer::regulation::code_count $word
    }]
    lassign [::hakdropsizer::regulation::read_waveform [file join $run waveform.txt]] times volts
    lassign [::hakdropsizer::runprediction::time_series [file join $run reference.txt] "reference file"] reference_times references

    set lines {}
    set count [llength $codes]
    set ended 0
    for {set n 0} {$n < $count} {incr n} {
        set code [lindex $codes $n]
        set instant [expr {($n + 0.5) * $period}]
        if {$instant > [lindex $times end] || $instant > [lindex $reference_times end]} {
            if {$n < $count - 1} {
                error "the run in $run holds no VOUT or VREF at the decision of period $n ([number $instant] s)"
            }
            lappend lines "$n $code"
            set ended 1
            continue
        }
        set vout [::hakdropsizer::startup::value_at $times $volts $instant]
        set vref [::hakdropsizer::startup::value_at $reference_times $references $instant]
        set margin [expr {$vout - $vref}]
        if {$n < $count - 1} {
            set expected [expr {$margin < 0 ? min($units, $code + 1) : max(0, $code - 1)}]
            if {[lindex $codes $n+1] != $expected} {
                error [format "the code of the run in %s goes from %d to %d after the decision of period %d, where VOUT less VREF is %.4f mV, and not to %d" \
                    $run $code [lindex $codes $n+1] $n [expr {$margin * 1e3}] $expected]
            }
        }
        lappend lines [format "%d %d %.4f" $n $code [expr {$margin * 1e3}]]
    }

    set header [list "# Decisions of the regulation run in $folder, written by hakdropsizer decisions" \
        "# period, code at its start (units on), VOUT less VREF at its decision (mV)"]
    if {$ended} {
        lappend header "# The last period's decision lies after the run's end, so its line holds the code alone."
    }
    return [join [concat $header $lines] \n]\n
}
