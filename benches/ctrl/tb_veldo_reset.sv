// Reset test of the loop controller: every register and clock-gate latch starts unknown, as at
// power-up, and no output may be unknown once the reset synchroniser has settled.
`timescale 1ns/1ps

module tb_veldo_reset;

    localparam real PERIOD = 250.0;
    localparam int CASES = 3;

    logic clk = 0;
    always #(PERIOD / 2) clk = !clk;

    // random comparator decisions, valid 15 ns (the slow decision time) after the comparator clock
    logic [CASES-1:0] en, vcp_good, speed;
    logic [CASES-1:0] cmp_clk, arm;
    logic [CASES-1:0] dec_fine, dec_low, dec_high, valid;
    logic [7:0]  fine_on [CASES];
    logic [3:0]  low_on [CASES];
    logic [15:0] high_off [CASES];

    string names [CASES] = '{"EN held low", "EN high from t = 0, vcp_good late", "vcp_good dropping mid-run"};

    for (genvar k = 0; k < CASES; k++) begin : dut
        veldo_ctrl ctrl (
            .clk, .en(en[k]), .vcp_good(vcp_good[k]), .speed(speed[k]),
            .dec_fine(dec_fine[k]), .dec_low(dec_low[k]), .dec_high(dec_high[k]),
            .valid_fine(valid[k]), .valid_low(valid[k]), .valid_high(valid[k]), .fire_n(4'b1111),
            .cmp_clk(cmp_clk[k]), .arm(arm[k]), .fine_on(fine_on[k]), .low_on(low_on[k]),
            .high_off(high_off[k])
        );

        always @(posedge cmp_clk[k]) begin
            #15;
            {dec_fine[k], dec_low[k], dec_high[k]} = $urandom_range(5);
            if (dec_low[k] && dec_high[k]) dec_high[k] = 1'b0;
            valid[k] = 1'b1;
        end

        always @(negedge cmp_clk[k]) #1 valid[k] = 1'b0;
    end

    // The synchroniser asserts the reset at once and releases it at the second falling clock edge
    // with EN and vcp_good both high. Counting starts two falling edges after EN and vcp_good are
    // first driven. In every case here the reset is held then, so the count covers the held reset,
    // the release and everything after it.
    bit [CASES-1:0] counting = '0;
    int unknown [CASES];
    int reset_unknown = 0;

    for (genvar k = 0; k < CASES; k++) begin : watch
        initial unknown[k] = 0;
        wire [29:0] outputs = {cmp_clk[k], arm[k], fine_on[k], low_on[k], high_off[k]};
        always @(clk or outputs)
            if (counting[k] && $isunknown(outputs)) begin
                if (unknown[k] < 5)
                    $display("reset: [%s] %.1f ns: cmp_clk %b arm %b fine %b low %b high_off %b",
                             names[k], $realtime, cmp_clk[k], arm[k], fine_on[k], low_on[k], high_off[k]);
                unknown[k]++;
            end
    end

    task automatic start_counting(input int k);
        repeat (2) @(negedge clk);
        counting[k] = 1'b1;
    endtask

    initial begin
        int unsigned seed;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        void'($urandom(seed));
        valid = '0;
        {dec_fine, dec_low, dec_high} = '0;
        speed = 3'b101;

        // the precondition: nothing starts known
        if (!$isunknown(dut[0].ctrl.fine_count) || !$isunknown(dut[1].ctrl.high_on)
                || !$isunknown(dut[2].ctrl.reset_sync_n) || !$isunknown(dut[2].ctrl.loop_gate.enable_held))
            $fatal(1, "reset: registers start known, so the test proves nothing");

        // EN and vcp_good of the second case are driven from t = 0, the others once VCP ramps
        en[1] = 1'b1;
        vcp_good[1] = 1'b0;
        #3.3;
        en[0] = 1'b0;
        vcp_good[0] = 1'b1;
        en[2] = 1'b1;
        vcp_good[2] = 1'b0;
        fork
            start_counting(0);
            start_counting(1);
            start_counting(2);
        join

        // vcp_good of the second case rises late, the third's drops mid-run and comes back
        #(2 * PERIOD + 11.2);
        vcp_good[2] = 1'b1;
        #(18 * PERIOD + 30.5);
        vcp_good[1] = 1'b1;
        #(40 * PERIOD);
        vcp_good[2] = 1'b0;
        #(3 * PERIOD + 17.9);
        vcp_good[2] = 1'b1;
        speed[2] = 1'b0;
        #(40 * PERIOD);

        for (int k = 0; k < CASES; k++) begin
            $display("reset: [%s] unknown outputs %0d", names[k], unknown[k]);
            reset_unknown += unknown[k];
        end
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
