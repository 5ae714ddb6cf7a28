// Cycle testbench of rb_cal with a comparator model of the op-amp under test
module tb_rb_cal;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 30518ns;
    localparam int MAX_TOGGLES = 8;

    int target_a;
    int target_b;
    int period_limit;
    int periods_after_done;
    int toggles;
    int toggle_period[MAX_TOGGLES];

    logic       clk;
    logic       rst_n;
    logic       sleep;
    logic       cmp;
    logic [5:0] trim_a, trim_b;
    logic       rnd_a, rnd_b, fb_a, cm_a, fb_b, cm_b, sel_b, latch_clk, run, done, mode, fclk;

    rb_cal dut (.*);

    // One line a period: the outputs just after the rising edge, and fclk in the high and in the low half
    logic fclk_high;

    task automatic show(input string label, input int index);
        $display("%s %0d %b %b %b %b %b %b %b %b %b %b %b %b %b %b%b", label, index, done, run, latch_clk,
                 sel_b, cm_b, fb_b, cm_a, fb_a, rnd_b, rnd_a, trim_b, trim_a, mode, fclk_high, fclk);
    endtask

    // Every change of fclk up to the second reset, with the period, the half of it and the time since that half
    // began. The second reset clears fclk between clock edges.
    int   period_index;
    logic half_index;
    time  half_start;
    logic watch_fclk;

    always @(fclk)
        if (watch_fclk)
            $display("FCLK %0d %0d %0d %b", period_index, half_index, $time - half_start, fclk);

    task automatic clock_high();
        period_index++;
        half_index = 1'b0;
        half_start = $time;
        clk = 1'b1;
        #1ns fclk_high = fclk;
    endtask

    task automatic clock_low();
        half_index = 1'b1;
        half_start = $time;
        clk = 1'b0;
        #1ns;
    endtask

    // Comparator model
    // The latch fires on the rising edge of latch_clk and holds its answer. The op-amp output is
    // above vcm (answer 1) while the trial code is at or below the op-amp's target code.
    logic latch_clk_seen;

    task automatic fire_latch();
        if (latch_clk === 1'b1 && latch_clk_seen === 1'b0)
            cmp = sel_b ? (int'(trim_b) <= target_b) : (int'(trim_a) <= target_a);
        latch_clk_seen = latch_clk;
    endtask

    initial begin
        int edges;
        int done_since;
        int last_toggle;
        int applied;
        int level;
        int level_or_period;

        if (!$value$plusargs("target_a=%d", target_a) || !$value$plusargs("target_b=%d", target_b)) begin
            $display("ERROR targets not given");
            $finish;
        end
        if (!$value$plusargs("period_limit=%d", period_limit))
            period_limit = 1000;
        if (!$value$plusargs("sleep=%d", level))
            level = 0;
        sleep = level[0];
        toggles = 0;
        last_toggle = -1;
        for (int k = 0; k < MAX_TOGGLES; k++)
            if ($value$plusargs($sformatf("toggle%0d=%%d", k), level_or_period)) begin
                toggle_period[toggles] = level_or_period;
                last_toggle = level_or_period;
                toggles++;
            end
        periods_after_done = 8;

        clk            = 1'b0;
        cmp            = 1'b0;
        latch_clk_seen = 1'b0;
        fclk_high      = 1'b0;
        watch_fclk     = 1'b1;
        period_index   = -4;
        half_index     = 1'b1;
        half_start     = 0;

        // Asynchronous reset before any clock edge
        rst_n = 1'b0;
        #1ns;
        fclk_high = fclk;
        show("RESET", 0);

        for (int k = 1; k <= 3; k++) begin
            #(PERIOD / 2 - 1ns) clock_high();
            #(PERIOD / 2 - 1ns) clock_low();
            show("RESET", k);
        end
        rst_n = 1'b1;

        // Calibration, one line a period; sleep toggles a quarter period into the periods given
        edges      = 0;
        done_since = -1;
        applied    = 0;
        #(PERIOD / 2 - 1ns);
        while (edges < period_limit + 1) begin
            clock_high();
            edges++;
            if (applied < toggles && toggle_period[applied] == edges - 1) begin
                #(PERIOD / 4 - 1ns) sleep = !sleep;
                applied++;
                #(PERIOD / 4) clock_low();
            end else begin
                #(PERIOD / 2 - 1ns) clock_low();
            end
            show("PERIOD", edges - 1);
            fire_latch();
            if (done !== 1'b1)
                done_since = -1;
            else if (done_since < 0)
                done_since = edges - 1;
            if (applied == toggles && done_since > last_toggle + 2 && edges - 1 >= done_since + periods_after_done)
                break;
            #(PERIOD / 2 - 1ns);
        end

        if (edges >= period_limit + 1) begin
            $display("TIMEOUT no done within %0d periods", period_limit);
            $finish;
        end

        // Reset again, away from a clock edge
        watch_fclk = 1'b0;
        #(PERIOD / 4 - 1ns) rst_n = 1'b0;
        #1ns;
        fclk_high = fclk;
        show("ASYNC", 0);
        #(PERIOD / 4 - 1ns) clock_high();
        #(PERIOD / 2 - 1ns) clock_low();
        show("ASYNC", 1);

        $display("END");
        $finish;
    end

endmodule
