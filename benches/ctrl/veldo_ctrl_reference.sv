// Reference model of the loop controller, written from its stated rules rather than its gates:
// the whole count moves by a step that grows on runs and halves after a reversal, carries land on
// the nearest count, and NAP-fired units are adopted at the next decision.
`timescale 1ns/1ps

module veldo_ctrl_reference (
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

    localparam int SPAN = 40;
    localparam int COARSE_LOW_WEIGHT = 8;
    localparam int LARGEST_STEP = 8;

    typedef enum int {IDLE, WATCHING, RELEASING} nap_phase_t;

    int weight [16];

    // count
    int         fine_units;
    int         low_units;
    logic [15:0] high_units;

    // step control
    int  step_log;
    bit  previous_up;
    int  run;
    bit  previous_moved;
    bit  bracketing;
    int  pulses_in_row;

    // NAP hand-over
    nap_phase_t nap_phase;

    // timing
    int  sync_stage;
    int  divider;
    bit  fast_mode;
    bit  firing;
    bit  pulse_cycle;

    // last decision, for the bench
    int  decisions;
    bit  last_adopted;
    logic [15:0] last_fired;
    bit  last_up;
    bit  last_pulse;

    wire powered = en & vcp_good;

    // weights
    initial begin
        string path;
        int    file, value, count;
        string line;
        if (!$value$plusargs("weights=%s", path)) path = "sizing/weights.txt";
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "reference: cannot open %s", path);
        count = 0;
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            if (line.len() == 0 || line[0] == "#") continue;
            if ($sscanf(line, "%d", value) == 1) begin
                if (count >= 16) $fatal(1, "reference: more than 16 weights in %s", path);
                weight[count] = value;
                count++;
            end
        end
        $fclose(file);
        if (count != 16) $fatal(1, "reference: %0d weights in %s, 16 expected", count, path);
    end

    function automatic int high_weight(input logic [15:0] units);
        int sum = 0;
        for (int i = 0; i < 16; i++) if (units[i]) sum += weight[i];
        return sum;
    endfunction

    function automatic int low_total();
        return fine_units + COARSE_LOW_WEIGHT * low_units;
    endfunction

    function automatic int count();
        return low_total() + high_weight(high_units);
    endfunction

    // how far a low-register count lies outside what the low register holds
    function automatic int gap(input int residual);
        if (residual < 0) return -residual;
        if (residual > SPAN) return residual - SPAN;
        return 0;
    endfunction

    task automatic clear();
        fine_units = 0;
        low_units = 0;
        high_units = '0;
        step_log = 0;
        previous_up = 1;
        run = 0;
        previous_moved = 0;
        bracketing = 0;
        pulses_in_row = 0;
        nap_phase = IDLE;
        arm = 0;
        divider = 0;
        fast_mode = 1;
        firing = 0;
        pulse_cycle = 0;
    endtask

    // one decision of the loop
    task automatic decide(input bit above_reference, input bit below_window,
                          input bit above_window, input logic [3:0] line_low);
        bit          outside, up, same_way, may_grow, switched, adopt, pulse;
        logic [15:0] fired, held;
        int          old_low, total, step, residual, coarse;

        outside = below_window || above_window;
        up = outside ? below_window : !above_reference;

        // units the NAP has switched on since the last decision
        fired = '0;
        if (arm)
            for (int i = 0; i < 16; i++) fired[i] = !high_units[i] && line_low[i % 4];
        held = high_units | fired;
        adopt = fired != '0;

        // step size
        same_way = up == previous_up;
        may_grow = same_way && previous_moved && (outside || (run >= 2 && !bracketing));
        if (outside && may_grow) begin
            bracketing = 0;
            step_log = (step_log < LARGEST_STEP) ? step_log + 1 : step_log;
            run = (run < 3) ? run + 1 : 3;
        end else if (!same_way || bracketing) begin
            // bracketing continues while the step was larger than 2 LSB
            if (bracketing && step_log <= 1) run = 0;
            else run = same_way ? ((run < 3) ? run + 1 : 3) : 1;
            bracketing = step_log > 1;
            step_log = (step_log > 0) ? step_log - 1 : 0;
        end else begin
            if (may_grow && step_log < LARGEST_STEP) step_log = step_log + 1;
            run = (run < 3) ? run + 1 : 3;
        end

        // step magnitude: up never more than doubles the count, down never more than halves it
        old_low = low_total();
        total = old_low + high_weight(held);
        step = 1 << step_log;
        if (up) step = (total > 0) ? ((step < total) ? step : total) : 1;
        else step = (total > 1) ? ((step < total / 2) ? step : total / 2) : 1;

        // a slow-mode step up from an empty count only pulses the LSB, twice
        pulse = !fast_mode && up && total == 0 && pulses_in_row < 2;
        if (pulse) step = 0;
        pulses_in_row = pulse ? pulses_in_row + 1 : 0;

        // carries and borrows to the nearest count, none while fired units are adopted
        residual = up ? old_low + step : old_low - step;
        switched = 0;
        if (!adopt && up) begin
            for (int i = 0; i < 16; i++)
                if (!held[i] && residual > SPAN
                        && (gap(residual - weight[i]) <= gap(residual) || (!switched && old_low == SPAN))) begin
                    held[i] = 1;
                    residual -= weight[i];
                    switched = 1;
                end
        end else if (!adopt) begin
            for (int i = 15; i >= 0; i--)
                if (held[i] && residual < 0
                        && (gap(residual + weight[i]) <= gap(residual) || (!switched && old_low == 0))) begin
                    held[i] = 0;
                    residual += weight[i];
                    switched = 1;
                end
        end
        if (residual < 0) residual = 0;
        if (residual > SPAN) residual = SPAN;

        // low register: fine units at one or more where the count allows
        coarse = (residual > 0) ? (residual - 1) / COARSE_LOW_WEIGHT : 0;
        if (coarse > 4) coarse = 4;
        low_units = coarse;
        fine_units = residual - COARSE_LOW_WEIGHT * coarse;
        high_units = held;
        previous_moved = switched || residual != old_low;
        previous_up = up;

        // NAP: adopt, release the fire lines one decision later, re-arm inside the window at a
        // reversal or with every unit on and asked up
        case (nap_phase)
            WATCHING: if (adopt) nap_phase = RELEASING;
            RELEASING: begin
                nap_phase = IDLE;
                arm = 0;
            end
            default: if (!outside && (!same_way || (up && total == SPAN + high_weight('1)))) begin
                nap_phase = WATCHING;
                arm = 1;
            end
        endcase

        decisions++;
        last_adopted = adopt;
        last_fired = fired;
        last_up = up;
        last_pulse = pulse;
        pulse_cycle = pulse;
    endtask

    // outputs
    always_comb begin
        for (int i = 0; i < 8; i++) fine_on[i] = i < fine_units;
        // the pulse takes the clock cycle after its decision, in slow mode
        if (pulse_cycle && !fast_mode && divider == 1) fine_on[0] = 1'b1;
        for (int i = 0; i < 4; i++) low_on[i] = i < low_units;
        high_off = ~high_units;
        cmp_clk = clk & firing;
    end

    // reset: at once while EN or vcp_good is low, released at the second falling clock edge after
    always @(powered) if (powered !== 1'b1) begin
        clear();
        sync_stage = 0;
    end

    always @(negedge clk) begin
        if (powered !== 1'b1) begin
            clear();
            sync_stage = 0;
        end else if (sync_stage < 2) begin
            sync_stage++;
        end else begin
            bit decided, fire_next;
            pulse_cycle = 0;
            decided = firing && valid_fine && valid_low && valid_high;
            if (decided) decide(dec_fine, dec_low, dec_high, ~fire_n);
            // SPEED is taken at a loop-clock edge and sets the choice of the next comparator cycle
            fire_next = fast_mode || divider == 3;
            if (firing) fast_mode = speed;
            divider = (divider + 1) % 4;
            firing = fire_next;
        end
    end

    // a power-up state for both models, from the bench
    task automatic load(input int fine, input int low, input logic [15:0] high, input int step,
                        input bit up, input int run_length, input bit moved, input bit search,
                        input int nap, input bit armed);
        fine_units = fine;
        low_units = low;
        high_units = high;
        step_log = step;
        previous_up = up;
        run = run_length;
        previous_moved = moved;
        bracketing = search;
        pulses_in_row = 0;
        nap_phase = nap_phase_t'(nap);
        arm = armed;
    endtask

    initial begin
        decisions = 0;
        clear();
        sync_stage = 0;
    end

endmodule
