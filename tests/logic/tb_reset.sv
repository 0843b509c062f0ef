// tb_reset: reset test of the column logic in Icarus
`timescale 1ns / 1ps
module tb_reset;
    logic clk, pd, row, bit_in;
    logic [15:0] word;
    logic ready, rst_int, first, last;
    logic [19:0] seen_unknown = '0;     // the output bits that were ever unknown after reset, each counted once
    integer n;

    // rtl/altcolsd_logic.sv: coef_gen + col_logic
    altcolsd_logic dut (.clk(clk), .pd(pd), .row(row), .bit_in(bit_in), .word(word), .ready(ready),
                        .rst_int(rst_int), .first(first), .last(last));

    wire [19:0] outs = {word, ready, rst_int, first, last};

    // every output bit is checked for x or z at each CLK edge from PD's rise through 600 cycles of running
    // (one window included)
    task automatic look;
        for (int i = 0; i < 20; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) seen_unknown[i] = 1'b1;
    endtask

    initial begin
        // every register starts unknown (Icarus's x); PD is raised while CLK, ROW and BIT are still unknown, then
        // the inputs are driven and PD released
        #20 pd = 1'b1;              // reset with everything else still unknown
        #5 look;
        clk = 1'b0;
        #50 clk = 1'b1; #1 look;
        #49 clk = 1'b0; #1 look;
        row = 1'b0;
        bit_in = 1'b0;
        #49 pd = 1'b0;
        for (n = 0; n < 600; n++) begin   // 100 ns cycles
            #1 clk = 1'b1;
            #1 look;
            #7 row = (n == 20);             // one ROW after wake-up: a full window runs
            bit_in = n[0];
            #41 clk = 1'b0;
            #1 look;
            #49;
        end
        // "unknown_outputs = N": the number of output bits that were ever unknown after reset
        $display("unknown_outputs = %0d", $countones(seen_unknown));
        $finish;
    end
endmodule
