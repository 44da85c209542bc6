// controller stand-in for the reset test: the coarse-high outputs never leave their unknown power-up state
`timescale 1ns/1ps

module veldo_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        vcp_good,
    input  logic        speed,
    input  logic        dec_fine,
    input  logic        dec_low,
    input  logic        dec_high,
    input  logic        valid_fine,
    input  logic        valid_low,
    input  logic        valid_high,
    input  logic [3:0]  fire_n,
    output logic        cmp_clk,
    output logic        arm,
    output logic [7:0]  fine_on,
    output logic [3:0]  low_on,
    output logic [15:0] high_off
);
    logic [3:0]  fine_count;
    logic [15:0] high_on;
    logic        reset_sync_n;

    veldo_clock_gate loop_gate (.clk(!clk), .enable(1'b0), .gclk());

    assign cmp_clk = 1'b0;
    assign arm = 1'b0;
    assign fine_on = '0;
    assign low_on = '0;
    assign high_off = ~high_on;
endmodule
