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

    // Units the NAP has turned on: off in the register, their fire line low. The fire lines are
    // masked while disarmed, so a line that falls then does not reach the count logic.
    logic [HIGH_UNITS-1:0] fired;
    always_comb begin
        for (int i = 0; i < HIGH_UNITS; i++)
            fired[i] = arm && !high_on[i] && !fire_n[i % FIRE_LINES];
    end

    wire [HIGH_UNITS-1:0] adopted = high_on | fired;
    wire                  adopting = |fired;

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
    //
    // The count fits 11 bits and every intermediate 12 bits signed. Everything that depends only
    // on the registers and the fire lines is worked out between decisions, so the comparator
    // outputs pass through a selection and the unit search alone.
    localparam int SUM_BITS = 11;
    localparam int COUNT_BITS = SUM_BITS + 1;

    typedef logic [SUM_BITS-1:0]          sum_t;
    typedef logic signed [COUNT_BITS-1:0] count_t;

    function automatic int weight_of(input int unit);
        return int'(HIGH_WEIGHT[8*unit +: 8]);
    endfunction

    function automatic int high_span();
        int sum = 0;
        for (int i = 0; i < HIGH_UNITS; i++) sum += weight_of(i);
        return sum;
    endfunction

    localparam int HIGH_SPAN = high_span();

    // least residual that switches a unit on, and greatest that switches one off
    function automatic int on_threshold(input int unit);
        int threshold;
        threshold = (weight_of(unit) + LOW_SPAN + 1) / 2;
        return (threshold > LOW_SPAN) ? threshold : LOW_SPAN + 1;
    endfunction

    function automatic int off_threshold(input int unit);
        int threshold;
        threshold = (weight_of(unit) - LOW_SPAN + 1) / 2;
        return (threshold > 0) ? -threshold : -1;
    endfunction

    // The search up picks off the free units in index order, so with weights that never fall the
    // units it switches are the first few free ones, and each can be decided on its own.
    for (genvar unit = 1; unit < HIGH_UNITS; unit++) begin : weight_order
        if (HIGH_WEIGHT[8*unit +: 8] < HIGH_WEIGHT[8*(unit-1) +: 8])
            $error("veldo_ctrl: coarse-high weights must not fall with the unit index");
    end

    // Weights of the free units below each unit, and the count held. They follow the register
    // alone, because a search never runs at a decision that adopts fired units, so a fire line
    // reaches the count through the fired units' sum only.
    sum_t                  free_below [HIGH_UNITS];
    sum_t                  free_weight;
    logic [HIGH_UNITS-1:0] first_free;
    sum_t                  fired_weight;
    sum_t                  total;
    logic [6:0]            low_total;

    always_comb begin
        logic all_below;
        free_weight = '0;
        all_below = 1'b1;
        for (int i = 0; i < HIGH_UNITS; i++) begin
            free_below[i] = free_weight;
            first_free[i] = all_below && !high_on[i];
            if (!high_on[i]) free_weight = free_weight + sum_t'(weight_of(i));
            all_below = all_below && high_on[i];
        end
        fired_weight = '0;
        for (int i = 0; i < HIGH_UNITS; i++)
            if (fired[i]) fired_weight = fired_weight + sum_t'(weight_of(i));
    end

    assign low_total = {low_count, 3'b000} + 7'(fine_count);
    assign total = sum_t'(HIGH_SPAN) - free_weight + fired_weight + sum_t'(low_total);

    // Step, and the residual it leaves in the low register, for each way and each next step
    // size. They follow the registers alone, so the comparator outputs only pick one of them.
    function automatic sum_t step_of(input sum_t reach, input logic [3:0] size);
        if ((reach >> size) == '0) return (reach != '0) ? reach : sum_t'(1);
        return sum_t'(1) << size;
    endfunction

    logic [3:0] size_less;
    logic [3:0] size_more;
    count_t     up_less, up_same, up_more;
    count_t     down_less, down_same, down_more;

    always_comb begin
        size_less = (step_size != 4'd0) ? step_size - 4'd1 : step_size;
        size_more = (step_size < 4'(STEP_LIMIT)) ? step_size + 4'd1 : step_size;
        up_less = count_t'(low_total) + count_t'(step_of(total, size_less));
        up_same = count_t'(low_total) + count_t'(step_of(total, step_size));
        up_more = count_t'(low_total) + count_t'(step_of(total, size_more));
        down_less = count_t'(low_total) - count_t'(step_of(total >> 1, size_less));
        down_same = count_t'(low_total) - count_t'(step_of(total >> 1, step_size));
        down_more = count_t'(low_total) - count_t'(step_of(total >> 1, size_more));
    end

    logic   pulse_next;
    logic   pick_more;
    logic   pick_less;
    count_t residual;

    always_comb begin
        pick_more = grow && (outside || !searching);
        pick_less = !(outside && grow) && (!same || searching);

        // In slow mode one LSB held for a whole decision moves an unloaded VOUT by about 40 mV, so
        // the first two steps up from an empty count only pulse the unit for one clock cycle. A
        // third decision up in a row takes the step.
        pulse_next = !speed_q && go_up && total == '0 && !(last_up && !last_moved && run_length >= 2'd2);

        if (pulse_next) residual = count_t'(low_total);
        else if (go_up) residual = pick_more ? up_more : pick_less ? up_less : up_same;
        else residual = pick_more ? down_more : pick_less ? down_less : down_same;
    end

    // The searches see a constant unless they can switch a unit, so their logic stays still
    // through the dither at rest.
    wire  search_up = go_up && !adopting && residual > count_t'(LOW_SPAN);
    wire  search_down = !go_up && !adopting && residual < 0;
    sum_t   reach_up;
    count_t reach_down;

    assign reach_up = search_up ? sum_t'(residual) : '0;
    assign reach_down = search_down ? residual : '0;

    // up: a free unit switches when the residual left by the free units below it still reaches
    // its threshold, and the residual drops by the weights of all the units switched
    logic [HIGH_UNITS-1:0] switch_on;
    logic [HIGH_UNITS-1:0] last_on;
    sum_t                  taken_up;

    always_comb begin
        logic later;
        for (int i = 0; i < HIGH_UNITS; i++)
            switch_on[i] = !high_on[i]
                && (reach_up >= free_below[i] + sum_t'(on_threshold(i))
                    || (search_up && first_free[i] && low_total == 7'(LOW_SPAN)));
        later = 1'b0;
        taken_up = '0;
        for (int i = HIGH_UNITS - 1; i >= 0; i--) begin
            last_on[i] = switch_on[i] && !later;
            later = later || switch_on[i];
            if (last_on[i]) taken_up = taken_up | (free_below[i] + sum_t'(weight_of(i)));
        end
    end

    // down: the units on are tried from the heaviest
    logic [HIGH_UNITS-1:0] switch_off;
    count_t                left_down;

    always_comb begin
        logic switched;
        left_down = reach_down;
        switched = 1'b0;
        for (int i = HIGH_UNITS - 1; i >= 0; i--) begin
            switch_off[i] = high_on[i]
                && (left_down <= count_t'(off_threshold(i))
                    || (search_down && !switched && low_total == '0));
            if (switch_off[i]) left_down = left_down + count_t'(weight_of(i));
            switched = switched || switch_off[i];
        end
    end

    logic [3:0]            fine_next;
    logic [2:0]            low_next;
    logic [HIGH_UNITS-1:0] high_next;
    logic                  moved;

    always_comb begin
        count_t target;
        logic [2:0] coarse;
        if (search_up) target = residual - count_t'(taken_up);
        else if (search_down) target = left_down;
        else target = residual;
        if (target < 0) target = '0;
        if (target > count_t'(LOW_SPAN)) target = count_t'(LOW_SPAN);

        // fine units kept at one or more where the count allows
        coarse = (target > 0) ? 3'((target - 1) / LOW_WEIGHT) : 3'd0;
        if (coarse > 3'(LOW_UNITS)) coarse = 3'(LOW_UNITS);
        fine_next = 4'(target - count_t'(coarse) * LOW_WEIGHT);
        low_next = coarse;

        high_next = (adopted | switch_on) & ~switch_off;
        moved = |switch_on || |switch_off || target != count_t'(low_total);
    end

    // NAP: adopt, then clear the fire latches for one decision, re-arm inside the window
    nap_state_t nap_next;
    logic       arm_next;
    wire        full_up = go_up && total == sum_t'(HIGH_SPAN + LOW_SPAN);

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
            // the trip points 40 mV deeper for the next step. A full count asked up gives no
            // reversal, so it arms too, and the NAP is not left disarmed at full load.
            default:
                if (!outside && (!same || full_up)) begin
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
