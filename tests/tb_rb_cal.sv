// Cycle testbench of rb_cal with a comparator model of the op-amp under test
module tb_rb_cal;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 30518ns;

    int target_a;
    int target_b;
    int period_limit;
    int periods_after_done;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim_a, trim_b;
    logic       rnd_a, rnd_b, fb_a, cm_a, fb_b, cm_b, sel_b, latch_clk, run, done;

    rb_cal dut (.*);

    task automatic show(input string label, input int index);
        $display("%s %0d %b %b %b %b %b %b %b %b %b %b %b %b", label, index, done, run, latch_clk,
                 sel_b, cm_b, fb_b, cm_a, fb_a, rnd_b, rnd_a, trim_b, trim_a);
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
        int done_at;

        if (!$value$plusargs("target_a=%d", target_a) || !$value$plusargs("target_b=%d", target_b)) begin
            $display("ERROR targets not given");
            $finish;
        end
        if (!$value$plusargs("period_limit=%d", period_limit))
            period_limit = 256;
        periods_after_done = 8;

        clk            = 1'b0;
        cmp            = 1'b0;
        latch_clk_seen = 1'b0;

        // Asynchronous reset before any clock edge
        rst_n = 1'b0;
        #1ns;
        show("RESET", 0);

        for (int k = 1; k <= 3; k++) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            show("RESET", k);
        end
        rst_n = 1'b1;

        // Calibration, one line a period
        edges   = 0;
        done_at = -1;
        while (edges < period_limit + 1 && (done_at < 0 || edges - 1 < done_at + periods_after_done)) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            edges++;
            show("PERIOD", edges - 1);
            fire_latch();
            if (done === 1'b1 && done_at < 0)
                done_at = edges - 1;
        end

        if (done_at < 0) begin
            $display("TIMEOUT no done within %0d periods", period_limit);
            $finish;
        end

        // Reset again, away from a clock edge
        #(PERIOD / 4) rst_n = 1'b0;
        #1ns;
        show("ASYNC", 0);
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        show("ASYNC", 1);

        $display("END");
        $finish;
    end

endmodule
