// col_logic: per-column decimator and control
`timescale 1ns / 1ps
module col_logic (
    input  logic        clk,
    input  logic        pd,
    input  logic        row,
    input  logic        bit_in,
    input  logic [8:0]  coef,
    input  logic        first,
    input  logic        last,
    output logic [15:0] word,
    output logic        ready,
    output logic        rst_int
);
    localparam int WAKE_CYCLES = 12;    // integrator reset at wake-up, after the synchronised PD release

    logic [1:0]  pd_sync;       // asynchronous assert, synchronous release (PD high = off)
    logic [3:0]  wake_cnt;      // cycles of integrator reset left after the release
    logic        rst_row;       // the first cycle of a window
    logic [16:0] acc;
    logic        window_ok;     // the running window began with the modulator valid

    always_ff @(posedge clk or posedge pd)
        if (pd) pd_sync <= 2'b00;
        else    pd_sync <= {pd_sync[0], 1'b1};

    wire run = pd_sync[1];

    always_ff @(posedge clk or posedge pd)
        if (pd)                 wake_cnt <= 4'(WAKE_CYCLES);
        else if (!run)          wake_cnt <= 4'(WAKE_CYCLES);
        else if (wake_cnt != 0) wake_cnt <= wake_cnt - 4'd1;

    wire mod_valid = run && (wake_cnt == 0);

    always_ff @(posedge clk or posedge pd)
        if (pd) rst_row <= 1'b0;
        else    rst_row <= run && row;

    // rst_int: high for the 12 cycles after the synchronised PD release (integrator reset at wake-up), and for
    // the first cycle of every window (a row starts from a cleared integrator, so an over-range row can't spill
    // into the next one)
    assign rst_int = !mod_valid || rst_row;

    // acc += BIT ? COEF : 0 over one window
    wire [16:0] add = bit_in ? {8'd0, coef} : 17'd0;

    // BIT, COEF, FIRST and LAST all captured on CLK fall (BIT is valid from phi1 rise + 8 ns; COEF, FIRST, LAST
    // change on CLK rise); PD clears everything, WORD included, asynchronously
    always_ff @(negedge clk or posedge pd)
        if (pd) begin
            acc       <= 17'd0;
            window_ok <= 1'b0;
            word      <= 16'd0;
            ready     <= 1'b0;
        end else begin
            ready <= 1'b0;
            if (first) begin
                acc       <= add;
                window_ok <= mod_valid;
            end else begin
                acc <= acc + add;
            end
            // WORD <= acc at LAST; no load, no READY for a window whose FIRST came while the modulator was not
            // yet valid, and for a window cut by a new FIRST (it never reaches its LAST)
            if (last && !first && window_ok) begin
                // saturates at 65535 (an all-ones window sums to 65536)
                word  <= (acc + add > 17'd65535) ? 16'hFFFF : 16'((acc + add));
                // READY high for the one CLK cycle after each load (from that CLK fall to the next), so two
                // equal words in a row each get their READY
                ready <= 1'b1;
            end
        end
endmodule
