// Testbench of the behavioural model dldo.v, driven by a stimulus file
`timescale 1ns / 1ps

module dldo_tb;
`include "dldo_parameters.vh"

    real vin, vccd, vss, vref;
    real vout;
    reg clk, rst_n;

    reg [8*1024:1] path;
    integer file, status, code, count, n, decision;
    real volts, load, supply, start_ns, first_ns, fall_ns, rise_ns;

    dldo dut (.vin(vin), .vccd(vccd), .vss(vss), .vref(vref), .vout(vout), .clk(clk), .rst_n(rst_n));

    // The stimulus (+stimulus=PATH) starts with the start code and VOUT (V),
    // the load (A), the supply (V), the start time and the first rising
    // clock edge (ns), the fall and rise of rst_n (ns, negative for none)
    // and the count of clock edges. One decision per edge follows: 1 forces
    // up, 0 forces down, 2 leaves the comparator's own. Each edge prints its
    // number, the units on and VOUT, taken just after the edge.
    initial begin
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "dldo_tb: no +stimulus=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "dldo_tb: the stimulus %0s is missing", path);
        status = $fscanf(file, "%d %f %f %f %f %f %f %f %d", code, volts, load, supply, start_ns, first_ns, fall_ns, rise_ns, count);
        if (status != 9)
            $fatal(1, "dldo_tb: the first line of the stimulus is garbled");
        vin = supply;
        vccd = supply;
        vss = 0.0;
        vref = VREF_V;
        clk = 1'b0;
        rst_n = 1'b1;
        dut.iload = load;
        if (fall_ns >= 0.0)
            rst_n <= #(fall_ns) 1'b0;
        if (rise_ns >= 0.0)
            rst_n <= #(rise_ns) 1'b1;

        // start state, then the clock
        #(start_ns) dut.start(code, volts);
        #(first_ns - start_ns);
        for (n = 0; n < count; n = n + 1) begin
            status = $fscanf(file, "%d", decision);
            if (status != 1)
                $fatal(1, "dldo_tb: the stimulus holds no decision for edge %0d", n);
            if (decision == 2)
                release dut.up;
            else
                force dut.up = decision;
            clk = 1'b1;
            #0.001 $display("edge %0d %0d %.9f", n, dut.units_on(dut.bits), vout);
            #(PERIOD_NS / 2.0 - 0.001) clk = 1'b0;
            #(PERIOD_NS / 2.0);
        end
        $fclose(file);
        $finish;
    end

    always @(negedge rst_n)
        #0.001 $display("reset %0d", dut.units_on(dut.bits));

endmodule
