// Offset calibration of the two biquad op-amps, A then B, by successive approximation, and the switching clock of
// the phase generator. After the release of rst_n, and again after every change of the synchronised sleep level,
// both op-amps are trimmed from code 100000, MSB first. Each bit has one unity-gain reset period (two in sleep mode,
// where the half-biased first stage is slower to leave a rail), 16 open-loop periods and one in which the latch
// fires, and a hold period at the final code follows bit 0. Then run and done rise, and fclk carries clk, or clk/6
// in sleep mode, through a gate that keeps it low whenever run is low.

module rb_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sleep,
    input  logic       cmp,
    output logic [5:0] trim_a,
    output logic [5:0] trim_b,
    output logic       rnd_a,
    output logic       rnd_b,
    output logic       fb_a,
    output logic       cm_a,
    output logic       fb_b,
    output logic       cm_b,
    output logic       sel_b,
    output logic       latch_clk,
    output logic       run,
    output logic       done,
    output logic       mode,
    output logic       fclk
);

    localparam logic [4:0] OPEN_PHASES = 5'd16;
    localparam logic [5:0] MID_CODE = 6'b100000;
    localparam logic [1:0] HALF_DIVIDE = 2'd2;

    typedef enum logic [1:0] {
        START,
        TRIM_A,
        TRIM_B,
        FINISHED
    } stage_t;

    // State
    logic [1:0] release_sync;
    logic       rst_sync_n;
    logic [1:0] sleep_sync;
    logic       sleep_level;
    stage_t     stage, stage_next;
    logic [4:0] phase, phase_next;
    logic [5:0] trial, trial_next;
    logic [5:0] trim_a_next, trim_b_next;
    logic       mode_next;

    // Registered switch controls
    logic fb_a_next, cm_a_next, rnd_a_next;
    logic fb_b_next, cm_b_next, rnd_b_next;
    logic sel_b_next, latch_clk_next, done_next;

    // Switching clock
    logic       run_last;
    logic       gate, gate_request;
    logic       divided, divided_next;
    logic [1:0] count, count_next;
    logic       select;

    // Periods of a bit in each mode
    function automatic logic [4:0] first_open(input logic sleep_mode);
        return sleep_mode ? 5'd2 : 5'd1;
    endfunction

    function automatic logic [4:0] last_phase(input logic sleep_mode);
        return first_open(sleep_mode) + OPEN_PHASES;
    endfunction

    // Sequencer
    // trial is a one-hot pointer to the bit under test; zero marks the hold period.
    always_comb begin
        stage_next  = stage;
        phase_next  = phase;
        trial_next  = trial;
        trim_a_next = trim_a;
        trim_b_next = trim_b;
        mode_next   = mode;

        // A new sleep level restarts the whole calibration at that level, as a reset release does.
        if (stage == START || sleep_level != mode) begin
            stage_next  = TRIM_A;
            phase_next  = '0;
            trial_next  = MID_CODE;
            trim_a_next = MID_CODE;
            trim_b_next = MID_CODE;
            mode_next   = sleep_level;
        end else if (stage == TRIM_A || stage == TRIM_B) begin
            if (trial == '0) begin
                if (stage == TRIM_A)
                    stage_next = TRIM_B;
                else
                    stage_next = FINISHED;
                phase_next = '0;
                trial_next = MID_CODE;
            end else if (phase == last_phase(mode)) begin
                // cmp high: output above vcm, so the code is still too low
                if (stage == TRIM_A)
                    trim_a_next = (trim_a & ~trial) | (cmp ? trial : '0) | (trial >> 1);
                else
                    trim_b_next = (trim_b & ~trial) | (cmp ? trial : '0) | (trial >> 1);
                phase_next = '0;
                trial_next = trial >> 1;
            end else begin
                phase_next = phase + 5'd1;
            end
        end
    end

    // Output decode from the next state
    always_comb begin
        logic open_loop;

        open_loop = (trial_next != '0) && (phase_next >= first_open(mode_next));

        fb_a_next      = 1'b1;
        cm_a_next      = 1'b0;
        rnd_a_next     = 1'b0;
        fb_b_next      = 1'b1;
        cm_b_next      = 1'b0;
        rnd_b_next     = 1'b0;
        sel_b_next     = 1'b0;
        latch_clk_next = 1'b0;
        done_next      = 1'b0;

        case (stage_next)
            TRIM_A: begin
                fb_a_next      = !open_loop;
                cm_a_next      = open_loop;
                rnd_a_next     = open_loop;
                latch_clk_next = open_loop && (phase_next == last_phase(mode_next));
            end

            TRIM_B: begin
                fb_b_next      = !open_loop;
                cm_b_next      = open_loop;
                rnd_b_next     = open_loop;
                sel_b_next     = 1'b1;
                latch_clk_next = open_loop && (phase_next == last_phase(mode_next));
            end

            FINISHED: begin
                fb_a_next = 1'b0;
                fb_b_next = 1'b0;
                done_next = 1'b1;
            end

            default: ;
        endcase
    end

    // Synchronisers
    // rst_n and sleep come from off chip with no relation to clk, so each reaches the rest of the logic two edges
    // later, when a metastable first flop has had a whole period to settle. Both chains leave reset together.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_sync <= '0;
            sleep_sync   <= '0;
        end else begin
            release_sync <= {release_sync[0], 1'b1};
            sleep_sync   <= {sleep_sync[0], sleep};
        end
    end

    assign rst_sync_n  = release_sync[1];
    assign sleep_level = sleep_sync[1];

    // Registers
    // cmp needs no synchroniser: the latch resolves within nanoseconds of the latch_clk edge,
    // a whole clock period before it is sampled here.
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            stage     <= START;
            phase     <= '0;
            trial     <= MID_CODE;
            trim_a    <= MID_CODE;
            trim_b    <= MID_CODE;
            fb_a      <= 1'b1;
            cm_a      <= 1'b0;
            rnd_a     <= 1'b0;
            fb_b      <= 1'b1;
            cm_b      <= 1'b0;
            rnd_b     <= 1'b0;
            sel_b     <= 1'b0;
            latch_clk <= 1'b0;
            run       <= 1'b0;
            done      <= 1'b0;
            mode      <= 1'b0;
            run_last  <= 1'b0;
            divided   <= 1'b0;
            count     <= '0;
            select    <= 1'b0;
        end else begin
            stage     <= stage_next;
            phase     <= phase_next;
            trial     <= trial_next;
            trim_a    <= trim_a_next;
            trim_b    <= trim_b_next;
            fb_a      <= fb_a_next;
            cm_a      <= cm_a_next;
            rnd_a     <= rnd_a_next;
            fb_b      <= fb_b_next;
            cm_b      <= cm_b_next;
            rnd_b     <= rnd_b_next;
            sel_b     <= sel_b_next;
            latch_clk <= latch_clk_next;
            run       <= done_next;
            done      <= done_next;
            mode      <= mode_next;
            run_last  <= run;
            divided   <= divided_next;
            count     <= count_next;
            if (!gate && !gate_request)
                select <= mode;
        end
    end

    // Divide by 6
    // The divider is cleared while run is low and starts high on the edge that raises run, so the first edge of
    // fclk comes with run. On the edge that lowers run it holds, so that no fclk edge coincides with the fall of
    // run, and it is cleared one period later.
    always_comb begin
        divided_next = divided;
        count_next   = count;

        if (!select || (!run && !done_next)) begin
            divided_next = 1'b0;
            count_next   = '0;
        end else if (!run) begin
            divided_next = 1'b1;
            count_next   = '0;
        end else if (done_next) begin
            if (count == HALF_DIVIDE) begin
                divided_next = !divided;
                count_next   = '0;
            end else begin
                count_next = count + 2'd1;
            end
        end
    end

    // Gate
    // The gate opens on the falling edge before run rises and closes on the falling edge one period after run
    // falls, so the phase generator sees its last falling edge with its enable low. It changes only while clk is
    // low and the divider is low, and select changes only while the gate is closed, so fclk has no runt pulse.
    assign gate_request = done_next || run || run_last;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            gate <= 1'b0;
        else
            gate <= gate_request;
    end

    // clk passes the kit's integrated clock gate, whose latch takes the gate level while clk is low, so a skew
    // between clk at the gate flop and at the clock gate cannot cut a pulse, and OpenSTA times the gate against
    // clk through the cell's own setup and hold arcs. Outside synthesis a model of the cell stands in for it. The
    // AND with gate itself keeps fclk low while reset holds clk and the cell's latch unknown.
    logic gated_clk;

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (gate),
        .GCLK (gated_clk)
    );
`else
    logic gate_latched;

    always_latch
        if (!clk)
            gate_latched = gate;

    assign gated_clk = clk && gate_latched;
`endif

    assign fclk = gate && (select ? divided : gated_clk);

endmodule
