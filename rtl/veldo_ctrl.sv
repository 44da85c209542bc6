// VELDO loop controller. The comparators fire on the rising edge of the loop clock, and the registers
// take their latched outputs on the falling edge when all three decided, through clock gates that
// open only then. Each decision moves the whole count of fine, coarse-low and coarse-high units by a
// step that doubles on a run and halves at every decision after a reversal, with carries to the
// nearest count. Units fired by the NAP are adopted into the coarse-high register at the next decision.
`timescale 1ns/1ps

module veldo_ctrl #(
    parameter int FINE_UNITS = 8,
    parameter int LOW_UNITS = 4,
    parameter int LOW_WEIGHT = 8,
    parameter int HIGH_UNITS = 16,
    parameter int FIRE_LINES = 4,
    // largest step, as a power of two LSB
    parameter int STEP_LIMIT = 8,
    // coarse-high weights in fine LSB, unit 0 in the low byte (sizing/weights.txt)
    parameter logic [HIGH_UNITS*8-1:0] HIGH_WEIGHT = {
        8'd139, 8'd128, 8'd119, 8'd110, 8'd101, 8'd94, 8'd87, 8'd80,
        8'd74, 8'd68, 8'd63, 8'd59, 8'd54, 8'd50, 8'd46, 8'd43}
) (
    input  logic                  clk,
    input  logic                  en,
    input  logic                  vcp_good,
    input  logic                  speed,
    input  logic                  dec_fine,
    input  logic                  dec_low,
    input  logic                  dec_high,
    input  logic                  valid_fine,
    input  logic                  valid_low,
    input  logic                  valid_high,
    input  logic [FIRE_LINES-1:0] fire_n,
    output logic                  cmp_clk,
    output logic                  arm,
    output logic [FINE_UNITS-1:0] fine_on,
    output logic [LOW_UNITS-1:0]  low_on,
    output logic [HIGH_UNITS-1:0] high_off
);

    localparam int LOW_SPAN = FINE_UNITS + LOW_UNITS * LOW_WEIGHT;

    typedef enum logic [1:0] {DISARMED, ARMED, CLEARING} nap_state_t;

    // Every register takes the falling edge of clk, so the clock gates run on its inverse.
    wire clk_n = !clk;

    // reset: asserted at once, released on the loop clock, clocked only until released
    logic reset_sync_0, reset_sync_n;
    wire  reset_raw_n = en & vcp_good;
    logic reset_clk;

    veldo_clock_gate reset_gate (.clk(clk_n), .enable(!reset_sync_n), .gclk(reset_clk));

    always_ff @(posedge reset_clk or negedge reset_raw_n) begin
        if (!reset_raw_n) begin
            reset_sync_0 <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_sync_0 <= 1'b1;
            reset_sync_n <= reset_sync_0;
        end
    end

    // loop clock and comparator clock
    logic       speed_q;
    logic [1:0] divider;
    logic       fire_enable;

    always_ff @(posedge clk_n or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            speed_q <= 1'b1;
            divider <= 2'd0;
            fire_enable <= 1'b0;
        end else begin
            if (fire_enable) speed_q <= speed;
            divider <= divider + 2'd1;
            fire_enable <= speed_q || divider == 2'd3;
        end
    end

    // fire_enable changes only while clk is low, so the gated clock has no glitch
    assign cmp_clk = clk & fire_enable;

    wire decided = fire_enable & valid_fine & valid_low & valid_high;
    wire outside = dec_low | dec_high;
    // outside the window the window comparator gives the direction
    wire go_up = outside ? dec_low : !dec_fine;

    // registers
    logic [3:0]            fine_count;
    logic [2:0]            low_count;
    logic [HIGH_UNITS-1:0] high_on;
    logic [3:0]            step_size;
    logic                  last_up;
    logic [1:0]            run_length;
    logic                  last_moved;
    logic                  searching;
    logic                  pulse;
    nap_state_t            nap_state;

    // units the NAP has turned on: off in the register, their fire line low
    logic [HIGH_UNITS-1:0] fired;
    always_comb begin
        for (int i = 0; i < HIGH_UNITS; i++)
            fired[i] = !high_on[i] && !fire_n[i % FIRE_LINES];
    end

    wire [HIGH_UNITS-1:0] adopted = arm ? (high_on | fired) : high_on;

    // split a low-register count into fine and coarse-low parts, fine kept at one or more where it can be
    function automatic logic [6:0] split_low(input int count);
        int coarse;
        coarse = (count > 0) ? (count - 1) / LOW_WEIGHT : 0;
        if (coarse > LOW_UNITS) coarse = LOW_UNITS;
        return {3'(coarse), 4'(count - coarse * LOW_WEIGHT)};
    endfunction

    // Step size. While tracking, the step doubles on a run of decisions the same way: outside the
    // window at once, inside from the third decision of a run, so that the LSB dither at rest and
    // the slow drift of VOUT while the gate rail recovers do not grow it. A reversal brackets the
    // count, and the step then halves at every decision inside the window, either way, down to one
    // LSB, after which a new run starts. A second decision the same way outside the window grows
    // the step even then. A step that moved nothing does not grow it.
    logic       same;
    logic       grow;
    logic       search_next;
    logic [3:0] size_next;
    logic [1:0] run_next;

    always_comb begin
        same = go_up == last_up;
        grow = same && last_moved && (outside || (run_length >= 2'd2 && !searching));
        search_next = searching;
        size_next = step_size;
        run_next = !same ? 2'd1 : (run_length == 2'd3) ? 2'd3 : run_length + 2'd1;
        if (outside && grow) begin
            search_next = 1'b0;
            if (step_size < 4'(STEP_LIMIT)) size_next = step_size + 4'd1;
        end else if (!same || searching) begin
            search_next = step_size > 4'd1;
            if (step_size != 4'd0) size_next = step_size - 4'd1;
            if (searching && !search_next) run_next = 2'd0;
        end else if (grow && step_size < 4'(STEP_LIMIT)) begin
            size_next = step_size + 4'd1;
        end
    end

    // next count: the low register takes the step where it can, and coarse-high units are switched
    // while the rest is out of its reach and switching brings the count nearer its target. The
    // first unit is switched regardless when the low register is already at its end, so a step
    // always moves the count unless every unit is on or off. A step never more than doubles or
    // halves the count, which bounds the VOUT swing it causes at light load. At a decision that
    // adopts fired units no coarse-high unit is switched, because a unit whose fire line is still
    // latched low stays on whatever the register says.
    logic [3:0]            fine_next;
    logic [2:0]            low_next;
    logic [HIGH_UNITS-1:0] high_next;
    logic                  moved;
    logic                  pulse_next;
    wire                   adopting = arm && |fired;

    always_comb begin
        int low_total, total, step, target, weight;
        logic switched;

        low_total = int'(fine_count) + int'(low_count) * LOW_WEIGHT;
        total = low_total;
        for (int i = 0; i < HIGH_UNITS; i++)
            if (adopted[i]) total = total + int'(HIGH_WEIGHT[8*i +: 8]);

        step = 1 << size_next;
        pulse_next = 1'b0;
        if (go_up && step > total) step = (total > 0) ? total : 1;
        if (!go_up && step > total / 2) step = (total > 1) ? total / 2 : 1;

        // In slow mode one LSB held for a whole decision moves an unloaded VOUT by about 40 mV, so
        // the first two steps up from an empty count only pulse the unit for one clock cycle. A
        // third decision up in a row takes the step.
        if (!speed_q && go_up && total == 0 && !(last_up && !last_moved && run_length >= 2'd2)) begin
            pulse_next = 1'b1;
            step = 0;
        end

        target = go_up ? low_total + step : low_total - step;
        high_next = adopted;
        switched = 1'b0;

        if (go_up && !adopting) begin
            for (int i = 0; i < HIGH_UNITS; i++) begin
                weight = int'(HIGH_WEIGHT[8*i +: 8]);
                if (!high_next[i] && target > LOW_SPAN
                        && (weight - target <= target - LOW_SPAN
                            || (!switched && low_total == LOW_SPAN))) begin
                    high_next[i] = 1'b1;
                    target = target - weight;
                    switched = 1'b1;
                end
            end
        end else if (!adopting) begin
            for (int i = HIGH_UNITS - 1; i >= 0; i--) begin
                weight = int'(HIGH_WEIGHT[8*i +: 8]);
                if (high_next[i] && target < 0
                        && (target + weight - LOW_SPAN <= -target
                            || (!switched && low_total == 0))) begin
                    high_next[i] = 1'b0;
                    target = target + weight;
                    switched = 1'b1;
                end
            end
        end

        if (target < 0) target = 0;
        if (target > LOW_SPAN) target = LOW_SPAN;
        {low_next, fine_next} = split_low(target);
        moved = switched || target != low_total;
    end

    // NAP: adopt, then clear the fire latches for one decision, re-arm at a reversal inside the window
    nap_state_t nap_next;
    logic       arm_next;

    always_comb begin
        nap_next = nap_state;
        arm_next = arm;
        case (nap_state)
            ARMED:
                if (|fired) nap_next = CLEARING;
            CLEARING: begin
                nap_next = DISARMED;
                arm_next = 1'b0;
            end
            // Arm at a reversal inside the window, where VOUT is about at VREF. C_C holds the
            // level at arming for R_B C_C, about 60 us, so arming on the climb out of reset left
            // the trip points 40 mV deeper for the next step.
            default:
                if (!outside && !same) begin
                    nap_next = ARMED;
                    arm_next = 1'b1;
                end
        endcase
    end

    // Two clock gates: the loop registers tick at every decision, the coarse-high register and
    // the NAP state only at a decision that changes them. The second gate runs on the first one's
    // output, so it sees no clock between decisions.
    logic loop_clk, high_clk;
    wire  high_change = high_next != high_on || nap_next != nap_state || arm_next != arm;

    veldo_clock_gate loop_gate (.clk(clk_n), .enable(decided), .gclk(loop_clk));
    veldo_clock_gate high_gate (.clk(loop_clk), .enable(high_change), .gclk(high_clk));

    always_ff @(posedge loop_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            fine_count <= '0;
            low_count <= '0;
            step_size <= '0;
            last_up <= 1'b1;
            run_length <= '0;
            last_moved <= 1'b0;
            searching <= 1'b0;
        end else begin
            fine_count <= fine_next;
            low_count <= low_next;
            step_size <= size_next;
            last_up <= go_up;
            run_length <= run_next;
            last_moved <= moved;
            searching <= search_next;
        end
    end

    // The pulse register takes every clock edge, so the pulse lasts only the cycle after its
    // decision. On the loop clock it held through a comparator cycle that did not decide, and the
    // unit was pulsed again four cycles later.
    always_ff @(posedge clk_n or negedge reset_sync_n) begin
        if (!reset_sync_n) pulse <= 1'b0;
        else pulse <= decided && pulse_next;
    end

    always_ff @(posedge high_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            high_on <= '0;
            nap_state <= DISARMED;
            arm <= 1'b0;
        end else begin
            high_on <= high_next;
            nap_state <= nap_next;
            arm <= arm_next;
        end
    end

    always_comb begin
        for (int i = 0; i < FINE_UNITS; i++) fine_on[i] = 4'(i) < fine_count;
        // one clock cycle after the decision; divider moves by one bit there, so the pulse is clean
        if (pulse && !speed_q && divider == 2'd1) fine_on[0] = 1'b1;
        for (int i = 0; i < LOW_UNITS; i++) low_on[i] = 3'(i) < low_count;
    end
    assign high_off = ~high_on;

endmodule
