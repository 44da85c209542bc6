`timescale 1ns/1ps

// Latch-based clock gate: the enable passes while clk is low and is held while it is high, so gclk
// carries no glitch. It has the function of sky130_fd_sc_hd__dlclkp and is meant to map onto it.
module veldo_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
    logic enable_held;

    always_latch
        if (!clk) enable_held = enable;

    assign gclk = clk & enable_held;
endmodule
