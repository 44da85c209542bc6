// Plant for the controller bench: 100 pF on VOUT, the array's units, the load, three ideal
// comparators on the window and a NAP whose fire lines trip at set dips.
`timescale 1ns/1ps

module veldo_plant (
    input  logic        cmp_clk,
    input  logic        arm,
    input  logic [7:0]  fine_on,
    input  logic [3:0]  low_on,
    input  logic [15:0] high_off,
    output logic        dec_fine,
    output logic        dec_low,
    output logic        dec_high,
    output logic        valid_fine,
    output logic        valid_low,
    output logic        valid_high,
    output logic [3:0]  fire_n
);

    localparam real C_OUT = 100e-12;
    localparam real TIME_STEP = 0.5e-9;

    // set by the bench
    bit  enabled = 0;
    bit  random_decisions = 0;
    bit  follower = 1;
    real vref = 0.7;
    real window = 0.0625;
    real i_lsb = 6.51e-6;
    real i_over_g = 46.8e-3;
    real g_load = 0.0;
    // the comparator's slowest decision, at ff_cold
    real decide_ns = 15.0;
    real nap_tau = 50e-6;
    real trip [4] = '{0.050, 0.060, 0.070, 0.080};
    int  weight [16];

    // random decisions: chance in 1000 of up, of outside, of a missing valid, of a fire per cycle
    int  up_permille = 500;
    int  outside_permille = 100;
    int  undecided_permille = 20;
    int  fire_permille = 0;

    // steering: decisions toward this count, outside the window while further than steer_far,
    // and noise_permille of them at random
    int  steer = -1;
    int  steer_far = 10000;
    int  noise_permille = 100;

    // state
    real vout = 0.0;
    real i_load = 0.0;
    real load_from = 0.0, load_to = 0.0, load_start = 0.0;
    real baseline = 0.0;
    real i_array = 0.0;
    int  trips = 0;

    // load steps take 3 ns
    task automatic set_load(input real amps);
        load_from = i_load;
        load_to = amps;
        load_start = $realtime;
    endtask

    // units conducting, and the register's count for steering
    int units = 0;
    int count = 0;
    always @(fine_on or low_on or high_off or fire_n) begin
        units = 0;
        for (int i = 0; i < 8; i++) units += fine_on[i];
        for (int i = 0; i < 4; i++) units += 8 * low_on[i];
        count = units;
        for (int i = 0; i < 16; i++) begin
            // a coarse-high gate is the NAND of its fire line and its off control
            if (!(fire_n[i % 4] && high_off[i])) units += weight[i];
            if (!high_off[i]) count += weight[i];
        end
    end

    // VOUT and the NAP's sense node, on a time grid offset from the clock edges
    initial begin
        #0.1;
        forever begin
            if (!enabled) begin
                wait (enabled);
                #0.1;
            end
            #0.5;
            step();
        end
    end

    task automatic step();
        real law, overdrive, fraction;
        fraction = ($realtime - load_start) / 3.0;
        i_load = (fraction >= 1.0) ? load_to : load_from + (load_to - load_from) * fraction;
        // A unit is a source follower in saturation, its current the square of its overdrive, which
        // is twice I/gm at VREF. Otherwise the units are ideal current sources.
        law = 1.0;
        if (follower) begin
            overdrive = 1.0 + (vref - vout) / (2.0 * i_over_g);
            if (overdrive < 0.0) overdrive = 0.0;
            if (overdrive > 3.0) overdrive = 3.0;
            law = overdrive * overdrive;
        end
        i_array = units * i_lsb * law;
        vout = vout + (i_array - i_load - vout * g_load) * TIME_STEP / C_OUT;
        if (vout < 0.0) vout = 0.0;

        // the sense node is precharged to VOUT while disarmed; fire lines latch at their trip
        if (arm !== 1'b1) begin
            baseline = vout;
        end else begin
            baseline = baseline + (vout - baseline) * TIME_STEP / nap_tau;
            if (!random_decisions)
                for (int k = 0; k < 4; k++)
                    if (fire_n[k] && baseline - vout > trip[k]) begin
                        fire_n[k] = 1'b0;
                        trips++;
                    end
        end
    endtask

    // all fire lines high while arm is low
    always @(arm) if (arm !== 1'b1) fire_n = 4'b1111;
    initial fire_n = 4'b1111;

    // random fires, at a random instant of a cycle, never at a clock edge
    int  fire_line;
    real fire_delay;
    always @(posedge cmp_clk or negedge cmp_clk) begin
        if (random_decisions && arm === 1'b1 && fire_permille > 0 && $urandom_range(999) < fire_permille) begin
            fire_line = $urandom_range(3);
            fire_delay = 3.3 + $urandom_range(110);
            fork
                begin
                    #(fire_delay);
                    if (arm === 1'b1) fire_n[fire_line] = 1'b0;
                end
            join_none
        end
    end

    // comparators: sample VOUT at the rising comparator clock, outputs and valid a decision time
    // later, valid cleared 1 ns after the clock falls and the outputs latched
    bit  sample [3];
    real delay [3];
    initial begin
        {dec_fine, dec_low, dec_high} = 3'b000;
        {valid_fine, valid_low, valid_high} = 3'b000;
    end

    always @(posedge cmp_clk) begin
        if (random_decisions) begin
            bit up, outside;
            up = $urandom_range(999) < up_permille;
            outside = $urandom_range(999) < outside_permille;
            if (steer >= 0 && $urandom_range(999) >= noise_permille) begin
                up = count < steer;
                outside = count > steer + steer_far || count < steer - steer_far;
            end
            sample[0] = $urandom_range(1);
            sample[1] = outside && up;
            sample[2] = outside && !up;
            if (!outside) sample[0] = !up;
            for (int k = 0; k < 3; k++) begin
                delay[k] = 1.7 + $urandom_range(1200) / 10.0;
                // no decision before the clock falls
                if ($urandom_range(999) < undecided_permille) delay[k] = 160.3;
            end
        end else begin
            sample[0] = vout > vref;
            sample[1] = vout < vref * (1.0 - window);
            sample[2] = vout > vref * (1.0 + window);
            for (int k = 0; k < 3; k++) delay[k] = decide_ns;
        end
        fork
            begin
                #(delay[0]);
                if (cmp_clk) begin dec_fine = sample[0]; valid_fine = 1'b1; end
            end
            begin
                #(delay[1]);
                if (cmp_clk) begin dec_low = sample[1]; valid_low = 1'b1; end
            end
            begin
                #(delay[2]);
                if (cmp_clk) begin dec_high = sample[2]; valid_high = 1'b1; end
            end
        join_none
    end

    always @(negedge cmp_clk) begin
        #1;
        {valid_fine, valid_low, valid_high} = 3'b000;
    end

endmodule
