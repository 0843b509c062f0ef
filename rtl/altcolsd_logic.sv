// altcolsd_logic: the column's col_logic fed by the chip's shared coef_gen
`timescale 1ns / 1ps
module altcolsd_logic (
    input  logic        clk,
    input  logic        pd,
    input  logic        row,
    input  logic        bit_in,
    output logic [15:0] word,
    output logic        ready,
    output logic        rst_int,
    output logic        first,
    output logic        last
);
    logic [8:0] coef;

    // in silicon coef_gen sits once at the array's edge and drives COEF, FIRST and LAST to every column; in the
    // transistor benches both run in this one module because ngspice's Icarus interface (d_cosim, "ivlng")
    // runs a single Icarus engine per simulation
    coef_gen u_coef (.clk(clk), .pd(pd), .row(row), .coef(coef), .first(first), .last(last));

    col_logic u_col (.clk(clk), .pd(pd), .row(row), .bit_in(bit_in), .coef(coef), .first(first),
                     .last(last), .word(word), .ready(ready), .rst_int(rst_int));
endmodule
