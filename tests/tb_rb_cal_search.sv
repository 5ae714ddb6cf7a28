// Self-checking bench of rb_cal against behavioural op-amps, trim DACs and latch, with sleep edges at every stage
module tb_rb_cal_search;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 30518ns;
    localparam real PERIOD_US = 30.518;
    localparam int CASES = 200;
    localparam int SPECIAL_CASES = 8;
    localparam int SYNC_PERIODS = 2;
    localparam int AFTER_DONE = 8;
    localparam int PERIOD_LIMIT = 1000;
    localparam int DETAIL_LINES = 12;
    localparam int DIVIDE = 6;
    localparam int MAX_EVENTS = 4;
    localparam logic [5:0] MID_CODE = 6'b100000;

    // Analog ranges
    // The gain after 16 open-loop periods spans the half-bias figure of sleep mode (about 70% of the 300 at full
    // bias) up to the full-bias 700. A unity-gain reset leaves a rail in 10 to 15 us at full bias and in 36 to
    // 48 us at half bias, so one reset period is enough in the 250 Hz mode and two are needed in sleep mode.
    localparam real UNIT_SIGMA = 0.035;
    localparam real STEP_LOW_MV = 0.26;
    localparam real STEP_HIGH_MV = 0.36;
    localparam real OFFSET_SPAN_MV = 12.5;
    localparam real LATCH_OFFSET_MV = 15.0;
    localparam real GAIN_LOW = 210.0;
    localparam real GAIN_HIGH = 700.0;
    localparam real RAIL_MV = 900.0;
    localparam real RECOVERY_FULL_LOW_US = 10.0;
    localparam real RECOVERY_FULL_HIGH_US = 15.0;
    localparam real RECOVERY_HALF_LOW_US = 36.0;
    localparam real RECOVERY_HALF_HIGH_US = 48.0;

    // Where the sleep edges of a case fall
    typedef enum int {
        NO_EDGE,
        SLEEP_THROUGHOUT,
        DURING_RESET,
        DURING_SEARCH_A,
        DURING_SEARCH_B,
        IN_HOLD,
        WHILE_RUNNING,
        WITHIN_SYNCHRONISER,
        SCENARIOS
    } scenario_t;

    logic       clk;
    logic       rst_n;
    logic       sleep;
    logic       cmp;
    logic [5:0] trim_a, trim_b;
    logic       rnd_a, rnd_b, fb_a, cm_a, fb_b, cm_b, sel_b, latch_clk, run, done, mode, fclk;

    rb_cal dut (.*);

    // Random numbers
    // A xorshift generator of our own keeps every case the same on any simulator.
    int unsigned state;

    function automatic real uniform();
        state = state ^ (state << 13);
        state = state ^ (state >> 17);
        state = state ^ (state << 5);
        return (real'(state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real between(input real low, input real high);
        return low + (high - low) * uniform();
    endfunction

    function automatic real gauss();
        real radius, angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // Behavioural analog, index 0 for op-amp A and 1 for B
    // unit[op][0..62] are the DAC's sinks, bit k owning units 2^k - 1 to 2^(k+1) - 2, and unit[op][63] is the
    // rounding unit. Offsets are input-referred, in mV.
    real unit_current[2][64];
    real offset_mv[2];
    real unit_mv[2];
    real gain[2];
    real slew_mv[2][2];
    real latch_offset_mv;
    real out_mv[2];
    real dac_mv[2][64];

    function automatic real bit_weight(input int op, input int bit_index);
        real sum;
        sum = 0.0;
        for (int u = (1 << bit_index) - 1; u < (1 << (bit_index + 1)) - 1; u++)
            sum += unit_current[op][u];
        return sum;
    endfunction

    // Imbalance in unit currents: a set bit sinks from the diode side, which lowers the output.
    function automatic real imbalance(input int op, input logic [5:0] code);
        real sum;
        sum = 0.0;
        for (int k = 0; k < 6; k++)
            sum += code[k] ? bit_weight(op, k) : -bit_weight(op, k);
        return sum;
    endfunction

    // Input seen by the op-amp; the rounding unit works against the DAC.
    function automatic real input_mv(input int op, input logic [5:0] code, input logic rounding);
        return offset_mv[op] - dac_mv[op][code] + (rounding ? unit_mv[op] * unit_current[op][63] : 0.0);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real clip(input real value);
        if (value > RAIL_MV)
            return RAIL_MV;
        if (value < -RAIL_MV)
            return -RAIL_MV;
        return value;
    endfunction

    // One period of an op-amp with its switches as the logic set them. In unity gain the output slews towards
    // the input offset at the rate of the bias that mode sets.
    function automatic real step_opamp(input int op, input real out, input logic fb, input logic cm,
                                       input logic [5:0] code, input logic rounding, input logic sleep_mode);
        real target;
        if (fb) begin
            target = input_mv(op, code, rounding);
            if (out > target + slew_mv[op][sleep_mode])
                return out - slew_mv[op][sleep_mode];
            if (out < target - slew_mv[op][sleep_mode])
                return out + slew_mv[op][sleep_mode];
            return target;
        end
        if (cm)
            return clip(out + gain[op] / 16.0 * input_mv(op, code, rounding));
        return out;
    endfunction

    // Latch answer for a trial code when the sequence is right: a reset period, then 16 open-loop periods.
    function automatic logic answer(input int op, input logic [5:0] code);
        real out;
        out = input_mv(op, code, 1'b0);
        for (int p = 0; p < 16; p++)
            out = step_opamp(op, out, 1'b0, 1'b1, code, 1'b1, 1'b0);
        return out > latch_offset_mv;
    endfunction

    // Reference search
    logic [5:0] trial_code[2][6];
    logic [5:0] final_code[2];

    task automatic reference_search(input int op);
        logic [5:0] code;
        code = '0;
        for (int k = 5; k >= 0; k--) begin
            trial_code[op][5 - k] = code | (6'd1 << k);
            if (answer(op, trial_code[op][5 - k]))
                code = trial_code[op][5 - k];
        end
        final_code[op] = code;
    endtask

    function automatic logic [5:0] nearest_code(input int op);
        logic [5:0] best;
        best = '0;
        for (int c = 1; c < 64; c++)
            if (magnitude(input_mv(op, c[5:0], 1'b0)) < magnitude(input_mv(op, best, 1'b0)))
                best = c[5:0];
        return best;
    endfunction

    // Sequence model
    // The bench keeps its own account of the synchroniser and of each calibration. At each rising edge the logic
    // acts on sleep as it stood two edges earlier, and a level that differs from the mode starts a new calibration
    // in the new mode. cal_start is the first period of the calibration under way, and -1 while the synchroniser
    // still holds the logic in reset.
    logic sampled[PERIOD_LIMIT + AFTER_DONE + 1];
    int   cal_start;
    logic cal_mode;
    int   fall_period;
    int   fall_rise;
    logic fall_mode;
    int   restarts;

    function automatic int bit_periods(input logic sleep_mode);
        return sleep_mode ? 19 : 18;
    endfunction

    function automatic int first_open(input logic sleep_mode);
        return sleep_mode ? 2 : 1;
    endfunction

    function automatic int opamp_periods(input logic sleep_mode);
        return 6 * bit_periods(sleep_mode) + 1;
    endfunction

    function automatic int run_rise();
        return cal_start + 2 * opamp_periods(cal_mode);
    endfunction

    function automatic logic running(input int period);
        return cal_start >= 0 && period >= run_rise();
    endfunction

    task automatic model_edge(input int period);
        logic level;
        if (period < SYNC_PERIODS)
            return;
        level = sampled[period - 2];
        if (cal_start >= 0 && level === cal_mode)
            return;
        if (running(period - 1)) begin
            fall_period = period;
            fall_rise = run_rise();
            fall_mode = cal_mode;
        end
        if (cal_start >= 0)
            restarts++;
        cal_start = period;
        cal_mode = level;
    endtask

    // Expected outputs
    typedef struct packed {
        logic [5:0] trim_a;
        logic [5:0] trim_b;
        logic       rnd_a;
        logic       rnd_b;
        logic       fb_a;
        logic       cm_a;
        logic       fb_b;
        logic       cm_b;
        logic       sel_b;
        logic       latch_clk;
        logic       run;
        logic       done;
        logic       mode;
        logic       fclk;
    } outputs_t;

    // fclk is clk while run is high in the 250 Hz mode, and clk/6 from the edge that raises run in sleep mode.
    // The gate closes on the falling edge one period after run falls: in the 250 Hz mode that passes two more
    // clock pulses, and in sleep mode a high fclk holds through the period in which run falls.
    function automatic logic expected_fclk(input int period, input logic high_half);
        if (running(period)) begin
            if (!cal_mode)
                return high_half;
            return (period - run_rise()) % DIVIDE < DIVIDE / 2;
        end
        if (fall_period >= 0 && period - fall_period <= 1) begin
            if (!fall_mode)
                return high_half;
            return period == fall_period && (fall_period - 1 - fall_rise) % DIVIDE < DIVIDE / 2;
        end
        return 1'b0;
    endfunction

    function automatic outputs_t expected(input int period);
        outputs_t want;
        int local_period, op, bit_number, phase;
        logic open_loop;

        want = '0;
        want.trim_a = MID_CODE;
        want.trim_b = MID_CODE;
        want.fb_a = 1'b1;
        want.fb_b = 1'b1;
        want.fclk = expected_fclk(period, 1'b1);
        if (cal_start < 0)
            return want;
        want.mode = cal_mode;

        if (running(period)) begin
            want.trim_a = final_code[0];
            want.trim_b = final_code[1];
            want.fb_a = 1'b0;
            want.fb_b = 1'b0;
            want.run = 1'b1;
            want.done = 1'b1;
            return want;
        end

        local_period = period - cal_start;
        op = local_period / opamp_periods(cal_mode);
        local_period = local_period % opamp_periods(cal_mode);
        if (op == 1) begin
            want.trim_a = final_code[0];
            want.sel_b = 1'b1;
        end

        if (local_period == 6 * bit_periods(cal_mode)) begin
            if (op == 0)
                want.trim_a = final_code[0];
            else
                want.trim_b = final_code[1];
            return want;
        end

        bit_number = local_period / bit_periods(cal_mode);
        phase = local_period % bit_periods(cal_mode);
        open_loop = phase >= first_open(cal_mode);
        want.latch_clk = phase == bit_periods(cal_mode) - 1;
        if (op == 0) begin
            want.trim_a = trial_code[0][bit_number];
            want.fb_a = !open_loop;
            want.cm_a = open_loop;
            want.rnd_a = open_loop;
        end else begin
            want.trim_b = trial_code[1][bit_number];
            want.fb_b = !open_loop;
            want.cm_b = open_loop;
            want.rnd_b = open_loop;
        end
        return want;
    endfunction

    function automatic outputs_t observed();
        outputs_t got;
        got.trim_a = trim_a;
        got.trim_b = trim_b;
        got.rnd_a = rnd_a;
        got.rnd_b = rnd_b;
        got.fb_a = fb_a;
        got.cm_a = cm_a;
        got.fb_b = fb_b;
        got.cm_b = cm_b;
        got.sel_b = sel_b;
        got.latch_clk = latch_clk;
        got.run = run;
        got.done = done;
        got.mode = mode;
        got.fclk = fclk;
        return got;
    endfunction

    function automatic string show(input outputs_t value);
        return $sformatf("trim_a %b trim_b %b fb_a %b cm_a %b rnd_a %b fb_b %b cm_b %b rnd_b %b sel_b %b latch_clk %b run %b done %b mode %b fclk %b",
                         value.trim_a, value.trim_b, value.fb_a, value.cm_a, value.rnd_a, value.fb_b, value.cm_b,
                         value.rnd_b, value.sel_b, value.latch_clk, value.run, value.done, value.mode, value.fclk);
    endfunction

    // fclk edges
    // fclk may change only at a clock edge, once, and never to X or Z. The second reset of each case clears it
    // between edges, so the watch ends before that.
    logic    watch_fclk;
    realtime clock_edge_at;
    realtime fclk_edge_at;
    int      fclk_faults;

    always @(fclk)
        if (watch_fclk) begin
            if ($isunknown(fclk) || $realtime != clock_edge_at || $realtime == fclk_edge_at) begin
                fclk_faults++;
                $display("FAIL fclk %b at %.3f us, last clock edge at %.3f us", fclk, $realtime / 1000.0,
                         clock_edge_at / 1000.0);
            end
            fclk_edge_at = $realtime;
        end

    task automatic clock(input logic level);
        clock_edge_at = $realtime;
        clk = level;
    endtask

    // Seeding
    // Cases 0 to 3 put the offsets at both ends of the trim range, 1.4 times beyond and at zero with sleep low,
    // cases 4 to 7 do the same in sleep mode, and the rest are drawn. Each case from 8 on takes its sleep edges
    // from the scenarios in turn.
    task automatic seed_case(input int number);
        for (int op = 0; op < 2; op++) begin
            for (int u = 0; u < 64; u++)
                unit_current[op][u] = 1.0 + UNIT_SIGMA * gauss();
            unit_mv[op] = between(STEP_LOW_MV, STEP_HIGH_MV) / 2.0;
            gain[op] = between(GAIN_LOW, GAIN_HIGH);
            offset_mv[op] = between(-OFFSET_SPAN_MV, OFFSET_SPAN_MV);
            slew_mv[op][0] = RAIL_MV / between(RECOVERY_FULL_LOW_US, RECOVERY_FULL_HIGH_US) * PERIOD_US;
            slew_mv[op][1] = RAIL_MV / between(RECOVERY_HALF_LOW_US, RECOVERY_HALF_HIGH_US) * PERIOD_US;
        end
        latch_offset_mv = between(-LATCH_OFFSET_MV, LATCH_OFFSET_MV);
        for (int op = 0; op < 2; op++)
            for (int code = 0; code < 64; code++)
                dac_mv[op][code] = unit_mv[op] * imbalance(op, code[5:0]);

        // 63 units is the end of the range in either direction.
        if (number < SPECIAL_CASES)
            case (number % 4)
                0: begin offset_mv[0] = -63.0 * unit_mv[0]; offset_mv[1] = 63.0 * unit_mv[1]; end
                1: begin offset_mv[0] = 63.0 * unit_mv[0]; offset_mv[1] = -63.0 * unit_mv[1]; end
                2: begin offset_mv[0] = -90.0 * unit_mv[0]; offset_mv[1] = 90.0 * unit_mv[1]; end
                default: begin offset_mv[0] = 0.0; offset_mv[1] = 0.0; end
            endcase
    endtask

    // Sleep edges of a case, as times from the first rising edge after the release of rst_n, in periods
    scenario_t scenario;
    logic      first_level;
    int        events;
    real       event_at[MAX_EVENTS];

    function automatic int drawn(input int low, input int high);
        return low + int'($floor((high - low + 1) * uniform()));
    endfunction

    // An edge that the logic sees at the end of period `seen`, at a drawn point of period seen - 2.
    task automatic edge_seen_in(input int seen);
        event_at[events] = seen - 2 + between(0.02, 0.98);
        events++;
    endtask

    task automatic plan_edges(input int number, input real release_at);
        int hold, done_first, done_second, seen;

        events = 0;
        if (number < SPECIAL_CASES) begin
            scenario = number < 4 ? NO_EDGE : SLEEP_THROUGHOUT;
        end else begin
            scenario = scenario_t'(number % SCENARIOS);
        end
        first_level = scenario == SLEEP_THROUGHOUT ? 1'b1 : scenario == NO_EDGE ? 1'b0 : uniform() < 0.5;

        done_first = SYNC_PERIODS + 2 * opamp_periods(first_level);
        case (scenario)
            DURING_RESET: begin
                event_at[0] = between(-2.9, release_at - 0.02);
                events = 1;
            end
            DURING_SEARCH_A:
                edge_seen_in(drawn(SYNC_PERIODS + 1, SYNC_PERIODS + 6 * bit_periods(first_level) - 1));
            DURING_SEARCH_B:
                edge_seen_in(SYNC_PERIODS + opamp_periods(first_level)
                             + drawn(0, 6 * bit_periods(first_level) - 1));
            IN_HOLD: begin
                hold = SYNC_PERIODS + 6 * bit_periods(first_level);
                if (uniform() < 0.5)
                    hold += opamp_periods(first_level);
                edge_seen_in(hold);
            end
            WHILE_RUNNING: begin
                // into the other mode and back, each while the filter runs
                seen = done_first + drawn(0, 20);
                edge_seen_in(seen);
                done_second = seen + 1 + 2 * opamp_periods(!first_level);
                edge_seen_in(done_second + drawn(0, 20));
            end
            WITHIN_SYNCHRONISER: begin
                event_at[0] = drawn(SYNC_PERIODS, done_first + 10) + between(0.02, 0.98);
                event_at[1] = event_at[0] + between(0.05, 1.95);
                events = 2;
            end
            default: ;
        endcase
    endtask

    // Run
    int failures;
    int failed_periods;
    int off_nearest;
    int off_nearest_logic;
    int details;
    int unfinished;
    int scenario_cases[SCENARIOS];

    task automatic note(input string line);
        if (details < DETAIL_LINES)
            $display("FAIL %s", line);
        details++;
    endtask

    // Advance time by `span`, toggling sleep at every planned edge on the way. t0 is the time of period 0.
    int next_event;

    task automatic advance(input realtime t0, input realtime span);
        realtime end_at;
        end_at = $realtime + span;
        while (next_event < events && t0 + event_at[next_event] * PERIOD < end_at) begin
            #(t0 + event_at[next_event] * PERIOD - $realtime);
            sleep = !sleep;
            next_event++;
        end
        #(end_at - $realtime);
    endtask

    task automatic run_case(input int number);
        outputs_t want, got;
        logic latch_clk_before;
        logic [5:0] final_seen[2];
        logic [5:0] nearest[2];
        int bad_periods;
        int period;
        real release_fraction;
        realtime t0;
        logic bad;

        seed_case(number);
        reference_search(0);
        reference_search(1);
        release_fraction = between(0.02, 0.98);
        plan_edges(number, -1.0 + release_fraction);
        scenario_cases[scenario]++;
        details = 0;
        bad_periods = 0;

        // Reset with the clock running, then a release at a drawn point of the period
        watch_fclk = 1'b0;
        rst_n = 1'b0;
        cmp = 1'b0;
        sleep = first_level;
        latch_clk_before = 1'b0;
        out_mv[0] = 0.0;
        out_mv[1] = 0.0;
        cal_start = -1;
        cal_mode = 1'b0;
        fall_period = -1;
        next_event = 0;
        t0 = $realtime + 3 * PERIOD;
        repeat (2) begin
            advance(t0, PERIOD / 2);
            clock(1'b1);
            advance(t0, PERIOD / 2);
            clock(1'b0);
        end
        advance(t0, PERIOD * release_fraction);
        rst_n = 1'b1;
        advance(t0, PERIOD * (1.0 - release_fraction));
        watch_fclk = 1'b1;
        fclk_edge_at = -1.0;

        period = 0;
        while (period <= PERIOD_LIMIT && (next_event < events || !running(period - AFTER_DONE))) begin
            sampled[period] = sleep;
            model_edge(period);
            clock(1'b1);
            #1ns;

            // The latch fires on the rising edge of latch_clk and holds its answer.
            if (latch_clk === 1'b1 && latch_clk_before !== 1'b1)
                cmp = sel_b ? out_mv[1] > latch_offset_mv : out_mv[0] > latch_offset_mv;
            latch_clk_before = latch_clk;

            want = expected(period);
            got = observed();
            bad = got !== want;
            if (bad) begin
                note($sformatf("case %0d period %0d: got      %s", number, period, show(got)));
                note($sformatf("case %0d period %0d: expected %s", number, period, show(want)));
            end

            advance(t0, PERIOD / 2 - 1ns);
            clock(1'b0);
            #1ns;
            if (fclk !== expected_fclk(period, 1'b0)) begin
                bad = 1'b1;
                note($sformatf("case %0d period %0d: fclk %b in the low half, expected %b", number, period, fclk,
                               expected_fclk(period, 1'b0)));
            end
            if (bad)
                bad_periods++;

            advance(t0, PERIOD / 2 - 1ns);
            out_mv[0] = step_opamp(0, out_mv[0], fb_a, cm_a, trim_a, rnd_a, mode);
            out_mv[1] = step_opamp(1, out_mv[1], fb_b, cm_b, trim_b, rnd_b, mode);
            period++;
        end
        watch_fclk = 1'b0;

        if (period > PERIOD_LIMIT) begin
            unfinished++;
            $display("FAIL case %0d: no finished calibration within %0d periods", number, PERIOD_LIMIT);
        end

        final_seen[0] = trim_a;
        final_seen[1] = trim_b;
        failed_periods += bad_periods;
        if (details > DETAIL_LINES)
            $display("FAIL case %0d: %0d more lines, %0d periods differ in all", number, details - DETAIL_LINES,
                     bad_periods);

        // Final codes against the nearest of each DAC's own levels; of two codes equally near, either will do.
        for (int op = 0; op < 2; op++) begin
            nearest[op] = nearest_code(op);
            if ($isunknown(final_seen[op])
                    || magnitude(input_mv(op, final_seen[op], 1'b0)) > magnitude(input_mv(op, nearest[op], 1'b0))) begin
                off_nearest++;
                if (final_seen[op] !== final_code[op])
                    off_nearest_logic++;
                $display("FAIL case %0d op-amp %s: final code %b, nearest %b (%0d)", number, op ? "B" : "A",
                         final_seen[op], nearest[op], nearest[op]);
                explain(op, final_seen[op], nearest[op]);
            end
        end
    endtask

    // Why a search left the nearest code: the residuals of both codes, and where the search's threshold between
    // them lies against the midpoint of the two DAC levels. A threshold moved by the DAC (its step against the
    // rounding unit) or by the latch (its offset over the op-amp's gain) past the offset ends the search on the
    // other code.
    task automatic explain(input int op, input logic [5:0] seen, input logic [5:0] nearest);
        logic [5:0] low, high;
        real step_units, midpoint_mv, dac_shift_mv, latch_shift_mv, distance_mv;
        logic dac_enough, latch_enough;
        string cause;
        if (seen !== final_code[op]) begin
            $display("  the logic left the latch's answers: the reference search with them ends on %0d", final_code[op]);
            return;
        end
        $display("  the logic followed the latch's answers: the reference search with them also ends on %0d", seen);
        $display("  residual %.4f mV at code %0d, %.4f mV at code %0d", input_mv(op, seen, 1'b0), seen,
                 input_mv(op, nearest, 1'b0), nearest);
        low = seen < nearest ? seen : nearest;
        high = seen < nearest ? nearest : seen;
        if (high != low + 6'd1) begin
            $display("  cause: the codes are not neighbours");
            return;
        end
        step_units = imbalance(op, high) - imbalance(op, low);
        midpoint_mv = (dac_mv[op][low] + dac_mv[op][high]) / 2.0;
        dac_shift_mv = dac_mv[op][high] - unit_mv[op] * unit_current[op][63] - midpoint_mv;
        latch_shift_mv = latch_offset_mv / gain[op];
        distance_mv = offset_mv[op] - midpoint_mv;
        dac_enough = distance_mv * dac_shift_mv > 0.0 && magnitude(distance_mv) < magnitude(dac_shift_mv);
        latch_enough = distance_mv * latch_shift_mv > 0.0 && magnitude(distance_mv) < magnitude(latch_shift_mv);
        if (dac_enough && latch_enough)
            cause = "the DAC or the latch, either alone";
        else if (dac_enough)
            cause = "the DAC alone";
        else if (latch_enough)
            cause = "the latch alone";
        else
            cause = "the DAC and the latch together";
        $display("  offset %.4f mV from the midpoint of codes %0d and %0d; threshold moved %.4f mV by the DAC (step %.3f units, rounding unit %.3f) and %.4f mV by the latch",
                 distance_mv, low, high, dac_shift_mv, step_units, unit_current[op][63], latch_shift_mv);
        $display("  cause: %s", cause);
    endtask

    initial begin
        int unsigned seed;

        if (!$value$plusargs("seed=%d", seed))
            seed = 20240611;
        state = seed;
        clk = 1'b0;
        rst_n = 1'b0;
        sleep = 1'b0;
        cmp = 1'b0;
        watch_fclk = 1'b0;
        failed_periods = 0;
        off_nearest = 0;
        off_nearest_logic = 0;
        fclk_faults = 0;
        unfinished = 0;
        restarts = 0;
        for (int k = 0; k < SCENARIOS; k++)
            scenario_cases[k] = 0;

        for (int number = 0; number < CASES; number++)
            run_case(number);

        // A search that follows its latch can still end a code off the nearest DAC level, where the latch's
        // offset or a DAC step moves its threshold past the offset. Those codes are printed but are no failure of
        // the logic, and the residual rows hold what they cost.
        failures = failed_periods + off_nearest_logic + fclk_faults + unfinished;
        $display("cases %0d, seed %0d", CASES, seed);
        $display("cases by sleep edges: none %0d, sleep throughout %0d, during reset %0d, during the search of A %0d, during the search of B %0d, in a hold period %0d, while running %0d, within the synchroniser %0d",
                 scenario_cases[NO_EDGE], scenario_cases[SLEEP_THROUGHOUT], scenario_cases[DURING_RESET],
                 scenario_cases[DURING_SEARCH_A], scenario_cases[DURING_SEARCH_B], scenario_cases[IN_HOLD],
                 scenario_cases[WHILE_RUNNING], scenario_cases[WITHIN_SYNCHRONISER]);
        $display("calibrations restarted by a sleep edge %0d", restarts);
        $display("periods differing %0d", failed_periods);
        $display("fclk edges off a clock edge, doubled or unknown %0d", fclk_faults);
        $display("cases without a finished calibration %0d", unfinished);
        $display("final codes off the nearest %0d, of which the logic left the latch's answers in %0d", off_nearest,
                 off_nearest_logic);
        $display("off_nearest_codes = %0d", off_nearest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
