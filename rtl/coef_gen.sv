// coef_gen: shared coefficient generator of the column array
`timescale 1ns / 1ps
module coef_gen (
    input  logic       clk,
    input  logic       pd,
    input  logic       row,
    output logic [8:0] coef,
    output logic       first,
    output logic       last
);
    logic [1:0] pd_sync;     // synchronous release of the asynchronous power-down (PD high = off)
    logic       active;      // a window is running
    logic [8:0] n;           // sample index within the window

    always_ff @(posedge clk or posedge pd)
        if (pd) pd_sync <= 2'b00;
        else    pd_sync <= {pd_sync[0], 1'b1};

    wire run = pd_sync[1];

    // after a ROW strobe (one CLK cycle high, sampled on CLK rise) it counts n = 0..511, one step a CLK rise;
    // a ROW inside a window restarts it; with no ROW after n = 511 the generator idles with COEF = 0; PD resets
    // it asynchronously
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            active <= 1'b0;
            n      <= 9'd0;
        end else if (run && row) begin
            active <= 1'b1;
            n      <= 9'd0;
        end else if (active) begin
            active <= (n != 9'd511);
            n      <= (n == 9'd511) ? 9'd0 : n + 9'd1;
        end

    // Registered outputs: one CLK rise after the index they follow would be a cycle late, so they are
    // decoded from the index's next value in the same always_ff. Every output changes on CLK rise; FIRST is
    // high during n = 0 and LAST during n = 511.
    always_ff @(posedge clk or posedge pd)
        if (pd) begin
            coef  <= 9'd0;
            first <= 1'b0;
            last  <= 1'b0;
        end else if (run && row) begin
            coef  <= 9'd1;
            first <= 1'b1;
            last  <= 1'b0;
        end else if (active && n != 9'd511) begin
            coef  <= coef_of(n + 9'd1);
            first <= 1'b0;
            last  <= (n + 9'd1 == 9'd511);
        end else begin
            coef  <= 9'd0;
            first <= 1'b0;
            last  <= 1'b0;
        end

    // the triangular (sinc^2) window of two 256-sample boxcars:
    //   COEF = n + 1      for n = 0..255
    //   COEF = 511 - n    for n = 256..510
    //   COEF = 0          for n = 511             (sum over the window: 65536)
    function automatic logic [8:0] coef_of(input logic [8:0] k);
        if (k < 9'd256)      coef_of = k + 9'd1;
        else if (k < 9'd511) coef_of = 9'd511 - k;
        else                 coef_of = 9'd0;
    endfunction
endmodule
