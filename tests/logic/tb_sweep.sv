// tb_sweep: DC levels across the span through the modulator model and the decimator
`timescale 1ns / 1ps
module tb_sweep;
    localparam real VMAX = 1.25, VMIN = 0.55, TCLK = 100.0;
    // the noisy column's input-referred noise per sample (rms, V) and its seed (iverilog -P)
    parameter real    VN   = 0.525e-3;
    parameter integer SEED = 1;
    // run-time settings (vvp plusargs): +levels=N levels, level i at (i + offset) / N of the span, i = 0..N-1;
    // +csv=PATH the table. Defaults: 64 levels at (i + 15/16) / 64, each 1/1024 of the span below a multiple of 1/64, which puts levels
    // 1/1024 below 1/4, 1/2, 3/4 and 1, where the first-order loop's pattern slips inside the window (design
    // review R8), 0.0059 below 1/3 and 0.0036 below 2/3; the typical corner's noise, 0.525 mV rms a sample (the
    // noise bench at tt), seed 1
    integer nlev = 64;
    real    offset = 0.9375;
    string  csv = "build/sweep64/sweep64.csv";

    logic        clk = 1'b0, pd = 1'b0, row = 1'b0;
    real         vin = 0.5 * (VMAX + VMIN), rip = 0.0;
    logic        b_q, b_n;
    logic [15:0] word_q, word_n;
    logic        ready_q, ready_n, rst_q, rst_n, first_q, first_n, last_q, last_n;

    // two columns on the same VIN, ROW and PD: the model with its default (typical) parameters and no noise, and
    // the same with the noise, from its fixed seed
    modulator_model u_mod_q (.clk(clk), .pd(pd), .rst_int(rst_q), .vin(vin), .vdda_ripple(rip), .bit_out(b_q));
    modulator_model #(.VN(VN), .SEED(SEED))
        u_mod_n (.clk(clk), .pd(pd), .rst_int(rst_n), .vin(vin), .vdda_ripple(rip), .bit_out(b_n));
    altcolsd_logic dut_q (.clk(clk), .pd(pd), .row(row), .bit_in(b_q), .word(word_q), .ready(ready_q),
                          .rst_int(rst_q), .first(first_q), .last(last_q));
    altcolsd_logic dut_n (.clk(clk), .pd(pd), .row(row), .bit_in(b_n), .word(word_n), .ready(ready_n),
                          .rst_int(rst_n), .first(first_n), .last(last_n));

    // CLK rises at 10 ns + n TCLK, as the model's and the transistor benches' clocks do
    initial begin
        #10;
        forever begin clk = 1'b1; #(TCLK / 2); clk = 1'b0; #(TCLK / 2); end
    end

    // each column's READY pulses, with the word of the last
    integer      nr_q = 0, nr_n = 0;
    logic [15:0] w_q, w_n;
    always @(posedge ready_q) #1 begin w_q = word_q; nr_q = nr_q + 1; end
    always @(posedge ready_n) #1 begin w_n = word_n; nr_n = nr_n + 1; end

    // a row at VIN v: ROW high across one CLK rise, VIN set 1 ns after the CLK fall before it (the model reads VIN
    // at CLK fall); returns after the window's last rise
    task automatic run_row(input real v);
        @(negedge clk);
        #1;
        row = 1'b1;
        vin = v;
        @(posedge clk);
        #1 row = 1'b0;
        repeat (511) @(posedge clk);
    endtask

    integer fd, i;
    real    x, v, ideal, e_q, e_n, worst_q = -1.0, worst_n = -1.0, wx_q, wx_n;
    integer wi_q, wi_n;
    initial begin
        if ($value$plusargs("levels=%d", nlev) && nlev < 1) $fatal(1, "tb_sweep: +levels must be 1 or more");
        void'($value$plusargs("offset=%f", offset));
        void'($value$plusargs("csv=%s", csv));
        if (offset < 0.0 || offset >= 1.0) $fatal(1, "tb_sweep: +offset must lie in [0, 1)");
        fd = $fopen(csv, "w");
        if (fd == 0) $fatal(1, "tb_sweep: can't write %s", csv);
        $fwrite(fd, "level,x,vin_v,ideal,word,err_lsb,word_noise,err_noise_lsb\n");
        $display("sweep: %0d levels at (i + %.4f) / %0d of the span; noise %.3f mV rms a sample, seed %0d",
                 nlev, offset, nlev, VN * 1.0e3, SEED);

        // wake: PD for 3 cycles, then the first ROW 20 rises after PD falls
        #1 pd = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        #1 pd = 1'b0;
        repeat (19) @(posedge clk);

        for (i = 0; i < nlev; i++) begin
            x     = (i + offset) / nlev;
            v     = VMIN + x * (VMAX - VMIN);
            ideal = 65536.0 * x;
            // a first row at the level, as the column converts row after row, then the measured one
            run_row(v);
            run_row(v);
            @(posedge clk);         // its READY has come
            if (nr_q != 2 * (i + 1) || nr_n != 2 * (i + 1))
                $fatal(1, "tb_sweep: level %0d: %0d and %0d READY pulses, %0d expected", i, nr_q, nr_n, 2 * (i + 1));
            e_q = $itor(w_q) - ideal;
            e_n = $itor(w_n) - ideal;
            if (e_q < 0.0) e_q = -e_q;
            if (e_n < 0.0) e_n = -e_n;
            $fwrite(fd, "%0d,%.6f,%.6f,%.2f,%0d,%.2f,%0d,%.2f\n", i, x, v, ideal, w_q, e_q, w_n, e_n);
            if (e_q > worst_q) begin worst_q = e_q; wi_q = i; wx_q = x; end
            if (e_n > worst_n) begin worst_n = e_n; wi_n = i; wx_n = x; end
        end
        $fclose(fd);
        $display("worst without noise: %.2f LSB at level %0d (x %.6f, VIN %.6f V)", worst_q, wi_q, wx_q,
                 VMIN + wx_q * (VMAX - VMIN));
        $display("worst with noise: %.2f LSB at level %0d (x %.6f, VIN %.6f V)", worst_n, wi_n, wx_n,
                 VMIN + wx_n * (VMAX - VMIN));
        $display("table: %s", csv);
        $finish;
    end
endmodule
