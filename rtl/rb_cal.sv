// Offset calibration of the two biquad op-amps, A then B, by successive approximation.
// Reset is asserted at once and released through a two-flop synchroniser, and the first edge after that starts
// the search. Each of the six trim bits takes 18 clock periods: one in unity gain with the trial code applied,
// 16 open loop, and one in which the latch fires while the op-amp is still open loop. The latch answer is
// registered at the end of that period, a hold period at the final code follows bit 0, and run and done are
// asserted 220 to 221 periods after the release of rst_n.

module rb_cal (
    input  logic       clk,
    input  logic       rst_n,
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
    output logic       done
);

    localparam logic [4:0] LAST_PHASE = 5'd17;
    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [1:0] {
        START,
        TRIM_A,
        TRIM_B,
        FINISHED
    } stage_t;

    // State
    logic [1:0] release_sync;
    logic       rst_sync_n;
    stage_t     stage, stage_next;
    logic [4:0] phase, phase_next;
    logic [5:0] trial, trial_next;
    logic [5:0] trim_a_next, trim_b_next;

    // Registered switch controls
    logic fb_a_next, cm_a_next, rnd_a_next;
    logic fb_b_next, cm_b_next, rnd_b_next;
    logic sel_b_next, latch_clk_next, done_next;

    // Sequencer
    // trial is a one-hot pointer to the bit under test; zero marks the hold period.
    always_comb begin
        stage_next  = stage;
        phase_next  = phase;
        trial_next  = trial;
        trim_a_next = trim_a;
        trim_b_next = trim_b;

        case (stage)
            START: begin
                stage_next = TRIM_A;
                phase_next = '0;
                trial_next = MID_CODE;
            end

            TRIM_A, TRIM_B: begin
                if (trial == '0) begin
                    if (stage == TRIM_A)
                        stage_next = TRIM_B;
                    else
                        stage_next = FINISHED;
                    phase_next = '0;
                    trial_next = MID_CODE;
                end else if (phase == LAST_PHASE) begin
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

            default: ;
        endcase
    end

    // Output decode from the next state
    always_comb begin
        logic open_loop;

        open_loop = (trial_next != '0) && (phase_next != '0);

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
                latch_clk_next = open_loop && (phase_next == LAST_PHASE);
            end

            TRIM_B: begin
                fb_b_next      = !open_loop;
                cm_b_next      = open_loop;
                rnd_b_next     = open_loop;
                sel_b_next     = 1'b1;
                latch_clk_next = open_loop && (phase_next == LAST_PHASE);
            end

            FINISHED: begin
                fb_a_next = 1'b0;
                fb_b_next = 1'b0;
                done_next = 1'b1;
            end

            default: ;
        endcase
    end

    // Reset synchroniser
    // rst_n comes from off chip with no relation to clk, so its release reaches the rest of the logic two
    // edges later, when a metastable first flop has had a whole period to settle.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_sync <= '0;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign rst_sync_n = release_sync[1];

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
        end
    end

endmodule
