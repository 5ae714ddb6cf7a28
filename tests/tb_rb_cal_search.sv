// Self-checking bench of rb_cal against behavioural op-amps, trim DACs and latch
module tb_rb_cal_search;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 30518ns;
    localparam int CASES = 200;
    localparam int SYNC_PERIODS = 2;
    localparam int BIT_PERIODS = 18;
    localparam int OPAMP_PERIODS = 6 * BIT_PERIODS + 1;
    localparam int DONE_PERIOD = SYNC_PERIODS + 2 * OPAMP_PERIODS;
    localparam int AFTER_DONE = 8;
    localparam int DETAIL_LINES = 12;
    localparam logic [5:0] MID_CODE = 6'b100000;

    // Analog ranges
    localparam real UNIT_SIGMA = 0.035;
    localparam real STEP_LOW_MV = 0.26;
    localparam real STEP_HIGH_MV = 0.36;
    localparam real OFFSET_SPAN_MV = 12.5;
    localparam real LATCH_OFFSET_MV = 15.0;
    localparam real GAIN_LOW = 300.0;
    localparam real GAIN_HIGH = 700.0;
    localparam real RAIL_MV = 900.0;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim_a, trim_b;
    logic       rnd_a, rnd_b, fb_a, cm_a, fb_b, cm_b, sel_b, latch_clk, run, done;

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

    // One period of an op-amp with its switches as the logic set them
    function automatic real step_opamp(input int op, input real out, input logic fb, input logic cm,
                                       input logic [5:0] code, input logic rounding);
        if (fb)
            return input_mv(op, code, rounding);
        if (cm)
            return clip(out + gain[op] / 16.0 * input_mv(op, code, rounding));
        return out;
    endfunction

    // Latch answer for a trial code when the sequence is right: a reset period, then 16 open-loop periods.
    function automatic logic answer(input int op, input logic [5:0] code);
        real out;
        out = step_opamp(op, 0.0, 1'b1, 1'b0, code, 1'b0);
        for (int p = 0; p < 16; p++)
            out = step_opamp(op, out, 1'b0, 1'b1, code, 1'b1);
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
    } outputs_t;

    function automatic outputs_t expected(input int period);
        outputs_t want;
        int local_period, op, bit_number, phase;
        logic open_loop;

        want = '0;
        want.trim_a = MID_CODE;
        want.trim_b = MID_CODE;
        want.fb_a = 1'b1;
        want.fb_b = 1'b1;
        if (period < SYNC_PERIODS)
            return want;

        if (period >= DONE_PERIOD) begin
            want.trim_a = final_code[0];
            want.trim_b = final_code[1];
            want.fb_a = 1'b0;
            want.fb_b = 1'b0;
            want.run = 1'b1;
            want.done = 1'b1;
            return want;
        end

        local_period = period - SYNC_PERIODS;
        op = local_period / OPAMP_PERIODS;
        local_period = local_period % OPAMP_PERIODS;
        if (op == 1) begin
            want.trim_a = final_code[0];
            want.sel_b = 1'b1;
        end

        if (local_period == 6 * BIT_PERIODS) begin
            if (op == 0)
                want.trim_a = final_code[0];
            else
                want.trim_b = final_code[1];
            return want;
        end

        bit_number = local_period / BIT_PERIODS;
        phase = local_period % BIT_PERIODS;
        open_loop = phase != 0;
        want.latch_clk = phase == BIT_PERIODS - 1;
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
        return got;
    endfunction

    function automatic string show(input outputs_t value);
        return $sformatf("trim_a %b trim_b %b fb_a %b cm_a %b rnd_a %b fb_b %b cm_b %b rnd_b %b sel_b %b latch_clk %b run %b done %b",
                         value.trim_a, value.trim_b, value.fb_a, value.cm_a, value.rnd_a, value.fb_b, value.cm_b,
                         value.rnd_b, value.sel_b, value.latch_clk, value.run, value.done);
    endfunction

    // Seeding
    // The first cases put the offsets at both ends of the trim range and beyond, the rest are drawn.
    task automatic seed_case(input int number);
        for (int op = 0; op < 2; op++) begin
            for (int u = 0; u < 64; u++)
                unit_current[op][u] = 1.0 + UNIT_SIGMA * gauss();
            unit_mv[op] = between(STEP_LOW_MV, STEP_HIGH_MV) / 2.0;
            gain[op] = between(GAIN_LOW, GAIN_HIGH);
            offset_mv[op] = between(-OFFSET_SPAN_MV, OFFSET_SPAN_MV);
        end
        latch_offset_mv = between(-LATCH_OFFSET_MV, LATCH_OFFSET_MV);
        for (int op = 0; op < 2; op++)
            for (int code = 0; code < 64; code++)
                dac_mv[op][code] = unit_mv[op] * imbalance(op, code[5:0]);

        // 63 units is the end of the range in either direction.
        case (number)
            0: begin offset_mv[0] = -63.0 * unit_mv[0]; offset_mv[1] = 63.0 * unit_mv[1]; end
            1: begin offset_mv[0] = 63.0 * unit_mv[0]; offset_mv[1] = -63.0 * unit_mv[1]; end
            2: begin offset_mv[0] = -90.0 * unit_mv[0]; offset_mv[1] = 90.0 * unit_mv[1]; end
            3: begin offset_mv[0] = 0.0; offset_mv[1] = 0.0; end
            default: ;
        endcase
    endtask

    // Run
    int failures;
    int failed_periods;
    int off_nearest;
    int off_nearest_logic;
    int details;

    task automatic note(input string line);
        if (details < DETAIL_LINES)
            $display("FAIL %s", line);
        details++;
    endtask

    task automatic run_case(input int number);
        outputs_t want, got;
        logic latch_clk_before;
        logic [5:0] final_seen[2];
        logic [5:0] nearest[2];
        int bad_periods;
        real release_fraction;

        seed_case(number);
        reference_search(0);
        reference_search(1);
        details = 0;
        bad_periods = 0;

        // Reset with the clock running, then a release at a drawn point of the period
        rst_n = 1'b0;
        cmp = 1'b0;
        latch_clk_before = 1'b0;
        out_mv[0] = 0.0;
        out_mv[1] = 0.0;
        repeat (2) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        release_fraction = between(0.02, 0.98);
        #(PERIOD * release_fraction) rst_n = 1'b1;
        #(PERIOD * (1.0 - release_fraction));

        for (int period = 0; period <= DONE_PERIOD + AFTER_DONE; period++) begin
            clk = 1'b1;
            #1ns;

            // The latch fires on the rising edge of latch_clk and holds its answer.
            if (latch_clk === 1'b1 && latch_clk_before !== 1'b1)
                cmp = sel_b ? out_mv[1] > latch_offset_mv : out_mv[0] > latch_offset_mv;
            latch_clk_before = latch_clk;

            want = expected(period);
            got = observed();
            if (got !== want) begin
                bad_periods++;
                note($sformatf("case %0d period %0d: got      %s", number, period, show(got)));
                note($sformatf("case %0d period %0d: expected %s", number, period, show(want)));
            end

            #(PERIOD / 2 - 1ns) clk = 1'b0;
            #(PERIOD / 2);
            out_mv[0] = step_opamp(0, out_mv[0], fb_a, cm_a, trim_a, rnd_a);
            out_mv[1] = step_opamp(1, out_mv[1], fb_b, cm_b, trim_b, rnd_b);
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
        cmp = 1'b0;
        failed_periods = 0;
        off_nearest = 0;
        off_nearest_logic = 0;

        for (int number = 0; number < CASES; number++)
            run_case(number);

        // A search that follows its latch can still end a code off the nearest DAC level, where the latch's
        // offset or a DAC step moves its threshold past the offset. Those codes are printed but are no failure of
        // the logic, and the residual rows hold what they cost.
        failures = failed_periods + off_nearest_logic;
        $display("cases %0d, seed %0d", CASES, seed);
        $display("periods differing %0d", failed_periods);
        $display("final codes off the nearest %0d, of which the logic left the latch's answers in %0d", off_nearest,
                 off_nearest_logic);
        $display("off_nearest_codes = %0d", off_nearest);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
