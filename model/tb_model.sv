// tb_model: the modulator model's two runs, a sine for SNDR and three DC levels for the agreement
`timescale 1ns / 1ps
module tb_model;
    // the model's parameters, set per corner by the command benches from block simulations (iverilog -P)
    parameter real    A0    = 3000.0;
    parameter real    A1    = 2500.0;
    parameter real    EPS   = 0.0;
    parameter real    VOS   = 0.0;
    parameter real    VN    = 0.0;
    parameter real    PSR   = 0.0;
    parameter real    VCMP  = 0.0;
    parameter real    VCLIP = 0.87;
    parameter integer SEED  = 1;
    // the run
    parameter integer DC     = 0;          // 0: sine, bits to bits.txt; 1: three DC levels, ones-counts printed
    parameter real    RIPPLE = 0.025;      // VDDA ripple amplitude at 10 kHz (V; 50 mV peak to peak)
    parameter integer NBITS  = 262144;     // sine: the record, 2^18 cycles (bin 38.1 Hz)
    parameter integer KSIG   = 27;         // sine: cycles of the sine in the record (1030 Hz)
    parameter real    DBFS   = -3.0;       // sine: amplitude against the full scale (VMAX - VMIN)/2
    parameter real    V1 = 0.65, V2 = 0.88, V3 = 1.15;   // DC: the three column voltages (V)
    // DC with OFFSET_TEST = 1: the OTA offset's weight. Beside the main model, three more on the same clock and
    // reset: one with VOS = VOFF at the bench's VIN, one without offset at VIN - VOFF/2 and one without offset at
    // VIN - VOFF (full weight). The first two must count the same ones at every level (the offset enters at half
    // weight with its sign turned), and the first must differ from the third; 40 mV is 7 counts of 256 at half weight
    parameter integer OFFSET_TEST = 0;
    parameter real    VOFF  = 0.04;
    localparam real   VMAX = 1.25, VMIN = 0.55, TCLK = 100.0, PI = 3.141592653589793;
    // DC: each level's 256 counted decisions follow the CLK rise where rst_int falls (S0, S1, S2 after t = 0),
    // as benches/agree.sp does
    localparam integer S0 = 20, S1 = 282, S2 = 544;

    logic clk = 1'b0, pd = 1'b0, rst_int = 1'b1, b;
    real  vin = 0.5 * (VMAX + VMIN), rip = 0.0;
    integer n = 0, ones[0:2], fd, k;

    modulator_model #(.A0(A0), .A1(A1), .EPS(EPS), .VOS(VOS), .VN(VN), .PSR(PSR), .VCMP(VCMP), .VCLIP(VCLIP),
                      .VMAX(VMAX), .VMIN(VMIN), .SEED(SEED))
        u_mod (.clk(clk), .pd(pd), .rst_int(rst_int), .vin(vin), .vdda_ripple(rip), .bit_out(b));

    // the offset-weight check's three models and their ones-counts (used with DC and OFFSET_TEST = 1)
    logic b_off, b_half, b_full;
    real  vin_half, vin_full, no_ripple = 0.0;
    integer off_ones[0:2], half_ones[0:2], full_ones[0:2], off_err = 0, off_same = 0;
    always @(vin) begin vin_half = vin - 0.5 * VOFF; vin_full = vin - VOFF; end
    generate
        if (OFFSET_TEST) begin : g_offset
            modulator_model #(.A0(A0), .A1(A1), .VOS(VOFF), .VCLIP(VCLIP), .VMAX(VMAX), .VMIN(VMIN))
                u_off (.clk(clk), .pd(pd), .rst_int(rst_int), .vin(vin), .vdda_ripple(no_ripple), .bit_out(b_off));
            modulator_model #(.A0(A0), .A1(A1), .VOS(0.0), .VCLIP(VCLIP), .VMAX(VMAX), .VMIN(VMIN))
                u_half (.clk(clk), .pd(pd), .rst_int(rst_int), .vin(vin_half), .vdda_ripple(no_ripple),
                        .bit_out(b_half));
            modulator_model #(.A0(A0), .A1(A1), .VOS(0.0), .VCLIP(VCLIP), .VMAX(VMAX), .VMIN(VMIN))
                u_full (.clk(clk), .pd(pd), .rst_int(rst_int), .vin(vin_full), .vdda_ripple(no_ripple),
                        .bit_out(b_full));
        end else begin : g_no_offset
            // the sine and the agreement runs carry no extra models
            assign b_off = 1'b0;
            assign b_half = 1'b0;
            assign b_full = 1'b0;
        end
    endgenerate

    // CLK rises at 10 ns + n TCLK, as the transistor benches' clock does
    initial begin
        #10;
        forever begin clk = 1'b1; #(TCLK / 2); clk = 1'b0; #(TCLK / 2); end
    end

    // VDDA ripple, 10 kHz, from t = 0 (taken at each CLK edge, where the model reads it)
    always @(clk) rip = RIPPLE * $sin(2.0 * PI * 1.0e4 * $realtime * 1.0e-9);

    initial ones[0] = 0;
    initial ones[1] = 0;
    initial ones[2] = 0;
    initial for (k = 0; k < 3; k++) begin off_ones[k] = 0; half_ones[k] = 0; full_ones[k] = 0; end

    // n counts CLK rises from 0; rst_int follows a CLK rise by 2 ns, as col_logic's does
    always @(posedge clk) begin
        n <= n + 1;
        if (DC) begin
            if (n == S0 || n == S1 || n == S2)                   rst_int <= #2 1'b0;
            if (n == S0 + 257 || n == S1 + 257 || n == S2 + 257) rst_int <= #2 1'b1;
            if (n == S0 + 258) vin <= #2 V2;
            if (n == S1 + 258) vin <= #2 V3;
        end else if (n == 4) rst_int <= #2 1'b0;
    end

    // the decision of CLK rise n is read at the next CLK fall, as col_logic reads BIT
    always @(negedge clk) begin
        if (DC) begin
            // n has counted this cycle's rise: decisions at rises S+1 .. S+256
            for (k = 0; k < 3; k++)
                if (n - 1 > (k == 0 ? S0 : k == 1 ? S1 : S2) && n - 1 <= (k == 0 ? S0 : k == 1 ? S1 : S2) + 256) begin
                    ones[k] = ones[k] + b;
                    off_ones[k] = off_ones[k] + b_off;
                    half_ones[k] = half_ones[k] + b_half;
                    full_ones[k] = full_ones[k] + b_full;
                end
        end
    end

    // the sine, read by the model at CLK fall
    always @(posedge clk)
        if (!DC) vin <= 0.5 * (VMAX + VMIN)
                     + $pow(10.0, DBFS / 20.0) * 0.5 * (VMAX - VMIN) * $sin(2.0 * PI * KSIG * (n - 2048) / NBITS);

    initial begin
        if (DC) begin
            vin = V1;
            wait (n == S2 + 260);
            $display("ones_1 = %0d", ones[0]);
            $display("ones_2 = %0d", ones[1]);
            $display("ones_3 = %0d", ones[2]);
            if (OFFSET_TEST) begin
                for (k = 0; k < 3; k++) begin
                    $display("offset_ones_%0d = %0d", k + 1, off_ones[k]);
                    $display("half_weight_ones_%0d = %0d", k + 1, half_ones[k]);
                    $display("full_weight_ones_%0d = %0d", k + 1, full_ones[k]);
                    off_err = off_err + (off_ones[k] != half_ones[k]);
                    off_same = off_same + (off_ones[k] == full_ones[k]);
                end
                // levels where VOS did not act as VIN - VOS/2, and levels where it acted as VIN - VOS
                $display("offset_weight_errors = %0d", off_err + off_same);
                if (off_err + off_same != 0) $fatal(1, "the offset's weight is not one half");
            end
            $finish;
        end else begin
            fd = $fopen("bits.txt", "w");
            if (fd == 0) begin $display("error: can't write bits.txt"); $fatal(1); end
            wait (n == 2048);
            repeat (NBITS) begin
                @(negedge clk);
                $fwrite(fd, "%0d\n", b);
            end
            $fclose(fd);
            $finish;
        end
    end
endmodule
