// Written by hakdropsizer views from dldo_sky130.tcl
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
