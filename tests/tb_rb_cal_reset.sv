// Reset test of rb_cal: no output may be X or Z while rst_n is low, whatever clk, sleep and cmp do
module tb_rb_cal_reset;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 30518ns;

    logic       clk;
    logic       rst_n;
    logic       sleep;
    logic       cmp;
    logic [5:0] trim_a, trim_b;
    logic       rnd_a, rnd_b, fb_a, cm_a, fb_b, cm_b, sel_b, latch_clk, run, done, mode, fclk;

    rb_cal dut (.*);

    wire [23:0] outputs = {fclk, mode, done, run, latch_clk, sel_b, cm_b, fb_b, cm_a, fb_a, rnd_b, rnd_a, trim_b,
                           trim_a};

    int unknowns;
    int checks;

    // Every X or Z output bit counts once a check.
    task automatic check(input string when);
        int count;
        count = 0;
        for (int k = 0; k < $bits(outputs); k++)
            if ($isunknown(outputs[k]))
                count++;
        checks++;
        if (count != 0)
            $display("UNKNOWN %0d output bits %s: fclk mode done run latch_clk sel_b cm_b fb_b cm_a fb_a rnd_b rnd_a %b trim_b %b trim_a %b",
                     count, when, outputs[23:12], trim_b, trim_a);
        unknowns += count;
    endtask

    // clk, sleep and cmp step through X, Z, 0 and 1 while reset is held.
    task automatic stir(input string when);
        logic [3:0] levels;
        levels = 4'bxz01;
        for (int k = 0; k < 4; k++) begin
            for (int n = 0; n < 4; n++) begin
                for (int m = 0; m < 4; m++) begin
                    clk = levels[k];
                    sleep = levels[n];
                    cmp = levels[m];
                    #(PERIOD / 8);
                    check($sformatf("%s, clk %b sleep %b cmp %b", when, clk, sleep, cmp));
                end
            end
        end
        clk = 1'bx;
        sleep = 1'bx;
        cmp = 1'bx;
        #(PERIOD / 2);
        check($sformatf("%s, clk, sleep and cmp unknown", when));
    endtask

    task automatic run_periods(input int count);
        repeat (count) begin
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 4);
        end
    endtask

    task automatic release_and_run(input logic sleep_level, input int count);
        clk = 1'b0;
        sleep = sleep_level;
        #(PERIOD / 4) rst_n = 1'b1;
        run_periods(count);
    endtask

    task automatic reset_between_edges();
        #(PERIOD / 2);
        clk = 1'bx;
        rst_n = 1'b0;
        #1ns;
    endtask

    initial begin
        unknowns = 0;
        checks = 0;

        // Power-up: reset low from the start, clk, sleep and cmp unknown
        clk = 1'bx;
        sleep = 1'bx;
        cmp = 1'bx;
        rst_n = 1'b0;
        #1ns;
        check("at power-up");
        stir("at power-up");

        // Release and run into the search with an unknown latch answer, so the trim codes go unknown, then
        // assert reset between clock edges with clk unknown.
        release_and_run(1'b0, 40);
        if (!$isunknown(trim_a))
            $display("NOTE trim_a %b is known after 40 periods with cmp unknown", trim_a);
        reset_between_edges();
        check("at once after reset during the search");
        stir("after reset during the search");

        // The same with sleep unknown at the release, so the mode goes unknown.
        release_and_run(1'bx, 40);
        if (!$isunknown(mode))
            $display("NOTE mode %b is known after 40 periods with sleep unknown", mode);
        reset_between_edges();
        check("at once after reset with the mode unknown");
        stir("after reset with the mode unknown");

        // Release in sleep mode and run the filter, then assert reset while fclk is high.
        cmp = 1'b0;
        release_and_run(1'b1, 240);
        for (int k = 0; k < 6 && fclk !== 1'b1; k++)
            run_periods(1);
        if (fclk !== 1'b1 || run !== 1'b1)
            $display("NOTE fclk %b and run %b before the reset in sleep mode", fclk, run);
        reset_between_edges();
        check("at once after reset with fclk high in sleep mode");
        stir("after reset in sleep mode");

        $display("checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
