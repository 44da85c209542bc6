// VELDO loop controller. The comparators fire on the rising edge of the loop clock and every register
// samples their latched outputs on the falling edge, half a period later, moving only when all three
// decided. The fine loop steps one LSB a decision and carries so that the count moves to its nearest
// neighbour, gearing up to coarse steps after a long run of decisions the same way. Outside the window
// the coarse loop steps whole coarse units, drops to coarse-low steps at its first reversal and stops
// at the second. Units fired by the NAP are adopted into the coarse-high register at the next
// decision, after which the NAP is disarmed for one decision and re-armed inside the window.
`timescale 1ns/1ps

module veldo_ctrl #(
    parameter int FINE_UNITS = 8,
    parameter int LOW_UNITS = 4,
    parameter int LOW_WEIGHT = 8,
    parameter int HIGH_UNITS = 16,
    parameter int FIRE_LINES = 4,
    // decisions the same way before the fine loop steps by a coarse-low unit (twice that: coarse-high)
    parameter int GEAR_RUN = 8,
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

    // reset: asserted at once, released on the loop clock
    logic reset_sync_0, reset_sync_n;
    wire  reset_raw_n = en & vcp_good;

    always_ff @(negedge clk or negedge reset_raw_n) begin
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

    always_ff @(negedge clk or negedge reset_sync_n) begin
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
    wire go_up = !dec_fine;
    wire outside = dec_low | dec_high;

    // registers
    logic [3:0]            fine_count;
    logic [2:0]            low_count;
    logic [HIGH_UNITS-1:0] high_on;
    logic [1:0]            coarse_level;
    logic                  coarse_up_last;
    logic                  coarse_moved;
    logic [4:0]            run_length;
    logic                  run_up;
    nap_state_t            nap_state;

    // units the NAP has turned on: off in the register, their fire line low
    logic [HIGH_UNITS-1:0] fired;
    always_comb begin
        for (int i = 0; i < HIGH_UNITS; i++)
            fired[i] = !high_on[i] && !fire_n[i % FIRE_LINES];
    end

    wire [HIGH_UNITS-1:0] adopted = arm ? (high_on | fired) : high_on;

    // lowest off unit and highest on unit of the adopted register
    logic [3:0] next_on, last_on;
    logic       any_off, any_on;
    always_comb begin
        next_on = '0;
        any_off = 1'b0;
        for (int i = HIGH_UNITS - 1; i >= 0; i--)
            if (!adopted[i]) begin
                next_on = 4'(i);
                any_off = 1'b1;
            end
        last_on = '0;
        any_on = 1'b0;
        for (int i = 0; i < HIGH_UNITS; i++)
            if (adopted[i]) begin
                last_on = 4'(i);
                any_on = 1'b1;
            end
    end

    function automatic logic [6:0] clamp_low(input int value);
        if (value < 0) return 7'd0;
        if (value > LOW_SPAN) return 7'(LOW_SPAN);
        return 7'(value);
    endfunction

    // split a low-register count into fine and coarse-low parts, fine kept at one or more where it can be
    function automatic logic [6:0] split_low(input logic [6:0] count);
        logic [2:0] coarse;
        logic [3:0] fine;
        coarse = (count > 0) ? 3'((int'(count) - 1) / LOW_WEIGHT) : 3'd0;
        if (coarse > 3'(LOW_UNITS)) coarse = 3'(LOW_UNITS);
        fine = 4'(count - coarse * LOW_WEIGHT);
        return {coarse, fine};
    endfunction

    // step size: the coarse loop outside the window, else the fine loop, which gears up to
    // coarse-low and then coarse-high steps after a long run of decisions the same way
    typedef enum logic [1:0] {STEP_FINE, STEP_LOW, STEP_HIGH} step_t;

    logic       reversal;
    logic [1:0] level_next;
    logic [4:0] run_next;
    logic       step_up;
    step_t      step;

    always_comb begin
        reversal = outside && coarse_moved && coarse_up_last != dec_low;
        level_next = (reversal && coarse_level != 2'd0) ? coarse_level - 2'd1 : coarse_level;
        run_next = (go_up == run_up) ? ((run_length == 5'd31) ? 5'd31 : run_length + 5'd1) : 5'd1;

        if (outside && level_next != 2'd0) begin
            step_up = dec_low;
            if (level_next == 2'd2) step = STEP_HIGH;
            else step = STEP_LOW;
        end else begin
            step_up = go_up;
            if (run_next >= 5'(2 * GEAR_RUN)) step = STEP_HIGH;
            else if (run_next >= 5'(GEAR_RUN)) step = STEP_LOW;
            else step = STEP_FINE;
        end
    end

    // next state of the count
    logic [3:0]            fine_next;
    logic [2:0]            low_next;
    logic [HIGH_UNITS-1:0] high_next;
    logic [6:0]            low_total;

    always_comb begin
        fine_next = fine_count;
        low_next = low_count;
        high_next = adopted;
        low_total = 7'(fine_count) + 7'(low_count) * 7'(LOW_WEIGHT);

        case (step)
            STEP_HIGH:
                // coarse-low first, then whole coarse-high units
                if (step_up) begin
                    if (low_count < 3'(LOW_UNITS)) low_next = low_count + 3'd1;
                    else if (any_off) high_next[next_on] = 1'b1;
                end else begin
                    if (low_count > 3'd0) low_next = low_count - 3'd1;
                    else if (any_on) high_next[last_on] = 1'b0;
                end
            STEP_LOW:
                // coarse-low steps, carrying to the nearest count a coarse-low weight away
                if (step_up) begin
                    if (low_count < 3'(LOW_UNITS)) low_next = low_count + 3'd1;
                    else if (any_off) begin
                        high_next[next_on] = 1'b1;
                        {low_next, fine_next} = split_low(clamp_low(int'(low_total) + LOW_WEIGHT
                            - int'(HIGH_WEIGHT[8*next_on +: 8])));
                    end
                end else begin
                    if (low_count > 3'd0) low_next = low_count - 3'd1;
                    else if (any_on) begin
                        high_next[last_on] = 1'b0;
                        {low_next, fine_next} = split_low(clamp_low(int'(low_total) - LOW_WEIGHT
                            + int'(HIGH_WEIGHT[8*last_on +: 8])));
                    end
                end
            default:
                // fine steps, carrying to the nearest count
                if (step_up) begin
                    if (fine_count < 4'(FINE_UNITS)) fine_next = fine_count + 4'd1;
                    else if (low_count < 3'(LOW_UNITS)) begin
                        low_next = low_count + 3'd1;
                        fine_next = 4'd1;
                    end else if (any_off) begin
                        high_next[next_on] = 1'b1;
                        {low_next, fine_next} = split_low(clamp_low(int'(low_total) + 1
                            - int'(HIGH_WEIGHT[8*next_on +: 8])));
                    end
                end else begin
                    if (fine_count > 4'd0) fine_next = fine_count - 4'd1;
                    else if (low_count > 3'd0) begin
                        low_next = low_count - 3'd1;
                        fine_next = 4'(FINE_UNITS - 1);
                    end else if (any_on) begin
                        high_next[last_on] = 1'b0;
                        {low_next, fine_next} = split_low(clamp_low(int'(low_total) - 1
                            + int'(HIGH_WEIGHT[8*last_on +: 8])));
                    end
                end
        endcase
    end

    always_ff @(negedge clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            fine_count <= '0;
            low_count <= '0;
            high_on <= '0;
            coarse_level <= 2'd2;
            coarse_up_last <= 1'b1;
            coarse_moved <= 1'b0;
            run_length <= '0;
            run_up <= 1'b1;
            nap_state <= DISARMED;
            arm <= 1'b0;
        end else if (decided) begin
            fine_count <= fine_next;
            low_count <= low_next;
            high_on <= high_next;

            run_length <= (outside && level_next != 2'd0) ? 5'd0 : run_next;
            run_up <= step_up;

            // coarse loop: a smaller step at each reversal, full size again inside the window
            if (!outside) begin
                coarse_level <= 2'd2;
                coarse_moved <= 1'b0;
            end else begin
                coarse_level <= level_next;
                coarse_up_last <= dec_low;
                coarse_moved <= level_next != 2'd0;
            end

            // NAP: adopt, then clear the fire latches for one decision, re-arm in the window
            case (nap_state)
                ARMED:
                    if (|fired) nap_state <= CLEARING;
                CLEARING: begin
                    nap_state <= DISARMED;
                    arm <= 1'b0;
                end
                default:
                    if (!outside) begin
                        nap_state <= ARMED;
                        arm <= 1'b1;
                    end
            endcase
        end
    end

    always_comb begin
        for (int i = 0; i < FINE_UNITS; i++) fine_on[i] = 4'(i) < fine_count;
        for (int i = 0; i < LOW_UNITS; i++) low_on[i] = 3'(i) < low_count;
    end
    assign high_off = ~high_on;

endmodule
