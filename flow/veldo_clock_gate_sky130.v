// Flow view of the clock gate: the kit's latch clock-gating cell, kept through synthesis and repair
module veldo_clock_gate (
    input  clk,
    input  enable,
    output gclk
);
    (* keep *)
    sky130_fd_sc_hd__dlclkp_1 gate_cell (.CLK(clk), .GATE(enable), .GCLK(gclk));
endmodule
