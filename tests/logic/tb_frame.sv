// tb_frame: frame rules of the column logic
`timescale 1ns / 1ps
module tb_frame;
    localparam real T = 100.0;
    logic clk = 1'b0, pd = 1'b1, row = 1'b0, bit_in = 1'b0;
    logic [15:0] word;
    logic ready, rst_int, first, last;
    integer passed = 0, failed = 0;
    integer readies = 0;
    logic [15:0] last_word;
    integer pattern = 0;        // 0: all zeros, 1: all ones, 2: alternating, 3: 3 of 8
    integer cyc = 0;

    // around rtl/altcolsd_logic.sv (coef_gen + col_logic); BIT comes from patterns with known words, the bench
    // does not model the modulator
    altcolsd_logic dut (.clk(clk), .pd(pd), .row(row), .bit_in(bit_in), .word(word), .ready(ready),
                        .rst_int(rst_int), .first(first), .last(last));

    always #(T / 2) clk = ~clk;

    // BIT changes 8 ns after CLK rise, as the comparator's does
    always @(posedge clk) begin
        cyc <= cyc + 1;
        case (pattern)
            0: bit_in <= #8 1'b0;
            1: bit_in <= #8 1'b1;
            2: bit_in <= #8 cyc[0];
            default: bit_in <= #8 ((cyc % 8) < 3);
        endcase
    end

    always @(posedge clk) if (ready) begin
        readies = readies + 1;
        last_word = word;
    end

    // prints one line per failed expectation
    task automatic check(input logic ok, input string what);
        if (ok) passed = passed + 1;
        else begin
            failed = failed + 1;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic start_row;   // ROW high for one cycle, set after a CLK fall, sampled on the next rise
        @(negedge clk) row = 1'b1;
        @(negedge clk) row = 1'b0;
    endtask

    task automatic cycles(input integer n);
        repeat (n) @(posedge clk);
    endtask

    integer r0;
    initial begin
        // ---- wake: rst_int high through PD and 2 + 12 cycles after the release
        cycles(3);
        check(rst_int === 1'b1 && word === 16'd0 && ready === 1'b0, "outputs defined and cleared in PD");
        @(negedge clk) pd = 1'b0;
        cycles(13);
        #1 check(rst_int === 1'b1, "rst_int still high 13 cycles after the PD release");
        cycles(2);
        #1 check(rst_int === 1'b0, "rst_int low 15 cycles after the PD release");

        // ---- a ROW during wake-up: its window gets no READY and loads no WORD
        @(negedge clk) pd = 1'b1;
        cycles(2);
        @(negedge clk) pd = 1'b0;
        cycles(3);
        pattern = 1;
        r0 = readies;
        start_row;
        cycles(520);
        check(readies == r0 && word == 16'd0, "no READY for a window that began during wake-up");

        // ---- an all-ones window saturates at 65535; rst_int high in the window's first cycle
        r0 = readies;
        @(negedge clk) row = 1'b1;
        @(posedge clk) #1 check(rst_int === 1'b1, "rst_int high in the first cycle of a window");
        @(negedge clk) row = 1'b0;
        @(posedge clk) #1 check(rst_int === 1'b0, "rst_int low in the second cycle of a window");
        cycles(515);
        check(readies == r0 + 1 && last_word == 16'hFFFF, "all ones give 65535 and one READY");

        // ---- two equal words in a row each get their READY (alternating bits: 32768)
        pattern = 2;
        r0 = readies;
        start_row;
        cycles(511);            // the next ROW is sampled on the rise after n = 511: back-to-back rows
        start_row;
        cycles(515);
        check(readies == r0 + 2 && last_word == 16'd32768, "two equal words, two READY pulses, 32768");

        // ---- 3 of 8 ones: 24576
        pattern = 3;
        r0 = readies;
        start_row;
        cycles(515);
        check(readies == r0 + 1 && last_word == 16'd24576, "3 ones in 8 give 24576");

        // ---- a ROW inside a window cuts it: no READY for the cut one, READY for the new one
        pattern = 0;
        r0 = readies;
        start_row;
        cycles(200);
        start_row;
        cycles(515);
        check(readies == r0 + 1 && last_word == 16'd0, "a cut window gets no READY; the next one does");

        // ---- PD inside a window: WORD cleared at once, no READY for that window
        pattern = 1;
        r0 = readies;
        start_row;
        cycles(300);
        @(negedge clk) pd = 1'b1;
        #1 check(word == 16'd0 && ready == 1'b0 && rst_int == 1'b1, "PD clears WORD and READY at once");
        cycles(5);
        @(negedge clk) pd = 1'b0;
        cycles(400);
        check(readies == r0, "no READY for a window cut by PD");

        // ---- PD after READY: WORD cleared (frame rule: PD no sooner than one row after READY)
        cycles(20);
        r0 = readies;
        start_row;
        cycles(515);
        check(readies == r0 + 1 && last_word == 16'hFFFF, "first window after a PD gets its READY");
        @(negedge clk) pd = 1'b1;
        #1 check(word == 16'd0, "PD after READY clears WORD");

        // last, "N passed, N failed"; exits through $fatal when a check failed
        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $fatal(1, "frame bench failed");
        $finish;
    end
endmodule
