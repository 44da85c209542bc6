// Steady-load activity for the power report: the routed netlist regulating against a static load
`timescale 1ns/1ps

module activity_tb;
    localparam real HALF_PERIOD_NS = 125.0;
    localparam real DECISION_NS = 15.0;
    localparam real RESET_NS = 1.0;
    // load in fine LSB, between two counts so that the loop dithers by one LSB
    localparam int LOAD_LSB = 100;
    localparam int WINDOW_LSB = 16;
    localparam logic [16*8-1:0] HIGH_WEIGHT = {
        8'd139, 8'd128, 8'd119, 8'd110, 8'd101, 8'd94, 8'd87, 8'd80,
        8'd74, 8'd68, 8'd63, 8'd59, 8'd54, 8'd50, 8'd46, 8'd43};

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        vcp_good = 1'b0;
    logic        speed = 1'b0;
    logic        dec_fine = 1'b0;
    logic        dec_low = 1'b0;
    logic        dec_high = 1'b0;
    logic        valid = 1'b0;
    logic [3:0]  fire_n = 4'hf;
    wire         cmp_clk;
    wire         arm;
    wire  [7:0]  fine_on;
    wire  [3:0]  low_on;
    wire  [15:0] high_off;

    veldo_ctrl dut (
        .clk(clk), .en(en), .vcp_good(vcp_good), .speed(speed),
        .dec_fine(dec_fine), .dec_low(dec_low), .dec_high(dec_high),
        .valid_fine(valid), .valid_low(valid), .valid_high(valid),
        .fire_n(fire_n),
        .cmp_clk(cmp_clk), .arm(arm), .fine_on(fine_on), .low_on(low_on), .high_off(high_off)
    );

    always #(HALF_PERIOD_NS) clk = !clk;

    // count of fine LSB that the unit enables turn on
    function automatic int unit_count();
        int total;
        total = 0;
        for (int i = 0; i < 8; i++) total += int'(fine_on[i] === 1'b1);
        for (int i = 0; i < 4; i++) total += 8 * int'(low_on[i] === 1'b1);
        for (int i = 0; i < 16; i++)
            if (high_off[i] === 1'b0) total += int'(HIGH_WEIGHT[8*i +: 8]);
        return total;
    endfunction

    // comparators: decide after cmp_clk rises, valid returns to zero once it falls
    int count;
    int decisions = 0;
    always @(posedge cmp_clk) begin
        count = unit_count();
        #(DECISION_NS);
        dec_fine = count > LOAD_LSB;
        dec_low = count < LOAD_LSB - WINDOW_LSB;
        dec_high = count > LOAD_LSB + WINDOW_LSB;
        valid = 1'b1;
        decisions++;
    end
    always @(negedge cmp_clk) #(RESET_NS) valid = 1'b0;

    // mode, settling time and recorded window from the command line
    int fast_mode;
    int settle_us;
    int window_us;
    string vcd_file;
    int first_decisions;
    int low_count, high_count;
    initial begin
        if (!$value$plusargs("fast=%d", fast_mode)) $fatal(1, "activity_tb: +fast=0|1 missing");
        if (!$value$plusargs("settle_us=%d", settle_us)) $fatal(1, "activity_tb: +settle_us missing");
        if (!$value$plusargs("window_us=%d", window_us)) $fatal(1, "activity_tb: +window_us missing");
        if (!$value$plusargs("vcd=%s", vcd_file)) $fatal(1, "activity_tb: +vcd missing");
        speed = fast_mode != 0;

        #1000 en = 1'b1;
        vcp_good = 1'b1;
        #(settle_us * 1000 - 1000);

        // settled means one LSB either side of the load
        count = unit_count();
        if (count < LOAD_LSB - 1 || count > LOAD_LSB + 2)
            $fatal(1, "activity_tb: count %0d not settled at load %0d", count, LOAD_LSB);

        $dumpfile(vcd_file);
        $dumpvars(0, dut);
        first_decisions = decisions;
        low_count = count;
        high_count = count;
        repeat (window_us * 4) begin
            @(posedge clk);
            count = unit_count();
            if (count < low_count) low_count = count;
            if (count > high_count) high_count = count;
        end
        $dumpflush;
        $display("activity_tb: fast %0d, %0d decisions in %0d us, count %0d to %0d",
                 fast_mode, decisions - first_decisions, window_us, low_count, high_count);
        $finish;
    end
endmodule
