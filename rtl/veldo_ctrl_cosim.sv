// d_cosim shell: one input and one output vector, registers started at seeded random values
`timescale 1ns/1ps

module veldo_ctrl_cosim (
    input  logic [13:0] in_vec,
    output logic [29:0] out_vec
);

    logic       cmp_clk, arm;
    logic [7:0] fine_on;
    logic [3:0] low_on;
    logic [15:0] high_off;

    veldo_ctrl dut (
        .clk(in_vec[13]), .en(in_vec[12]), .vcp_good(in_vec[11]), .speed(in_vec[10]),
        .dec_fine(in_vec[9]), .dec_low(in_vec[8]), .dec_high(in_vec[7]),
        .valid_fine(in_vec[6]), .valid_low(in_vec[5]), .valid_high(in_vec[4]),
        .fire_n(in_vec[3:0]),
        .cmp_clk(cmp_clk), .arm(arm), .fine_on(fine_on), .low_on(low_on), .high_off(high_off)
    );

    assign out_vec = {cmp_clk, arm, fine_on, low_on, high_off};

    // power-up state: the logic comes up at random until its reset acts
    int unsigned seed, state;
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        state = seed;
        dut.reset_sync_0 = $urandom(state);
        dut.reset_sync_n = $urandom;
        dut.speed_q = $urandom;
        dut.divider = $urandom;
        dut.fire_enable = $urandom;
        dut.fine_count = $urandom % 9;
        dut.low_count = $urandom % 5;
        dut.high_on = $urandom;
        dut.step_size = $urandom % 9;
        dut.last_up = $urandom;
        dut.run_length = $urandom;
        dut.last_moved = $urandom;
        dut.searching = $urandom;
        dut.pulse = $urandom;
        dut.nap_state = dut.nap_state.first();
        dut.arm = $urandom;
        dut.reset_gate.enable_held = $urandom;
        dut.loop_gate.enable_held = $urandom;
        dut.high_gate.enable_held = $urandom;
        $display("veldo_ctrl_cosim: seed %0d, fine %0d, low %0d, high %b, arm %b", seed,
                 dut.fine_count, dut.low_count, dut.high_on, dut.arm);
    end

    // decision log for the bench's run folder, with +trace
    bit trace;
    initial trace = $test$plusargs("trace");
    always @(negedge in_vec[13])
        if (trace && dut.decided)
            $display("ctrl %0t ns: fine %b low %b high %b | count %0d %0d %b step %0d arm %b", $time,
                     dut.dec_fine, dut.dec_low, dut.dec_high, dut.fine_count, dut.low_count,
                     dut.high_on, dut.step_size, dut.arm);

endmodule
