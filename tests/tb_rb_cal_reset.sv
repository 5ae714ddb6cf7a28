// Reset test of rb_cal: no output may be X or Z while rst_n is low, whatever clk and cmp do
module tb_rb_cal_reset;

    timeunit 1ns;
    timeprecision 1ps;

    localparam time PERIOD = 30518ns;

    logic       clk;
    logic       rst_n;
    logic       cmp;
    logic [5:0] trim_a, trim_b;
    logic       rnd_a, rnd_b, fb_a, cm_a, fb_b, cm_b, sel_b, latch_clk, run, done;

    rb_cal dut (.*);

    wire [21:0] outputs = {done, run, latch_clk, sel_b, cm_b, fb_b, cm_a, fb_a, rnd_b, rnd_a, trim_b, trim_a};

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
            $display("UNKNOWN %0d output bits %s: done run latch_clk sel_b cm_b fb_b cm_a fb_a rnd_b rnd_a %b trim_b %b trim_a %b",
                     count, when, outputs[21:12], trim_b, trim_a);
        unknowns += count;
    endtask

    // clk and cmp step through X, Z, 0 and 1 while reset is held.
    task automatic stir(input string when);
        logic [3:0] levels;
        levels = 4'bxz01;
        for (int k = 0; k < 4; k++) begin
            for (int m = 0; m < 4; m++) begin
                clk = levels[k];
                cmp = levels[m];
                #(PERIOD / 8);
                check($sformatf("%s, clk %b cmp %b", when, clk, cmp));
            end
        end
        clk = 1'bx;
        cmp = 1'bx;
        #(PERIOD / 2);
        check($sformatf("%s, clk and cmp unknown", when));
    endtask

    initial begin
        unknowns = 0;
        checks = 0;

        // Power-up: reset low from the start, clk and cmp unknown
        clk = 1'bx;
        cmp = 1'bx;
        rst_n = 1'b0;
        #1ns;
        check("at power-up");
        stir("at power-up");

        // Release and run into the search with an unknown latch answer, so the trim codes go unknown, then
        // assert reset between clock edges with clk and cmp unknown.
        clk = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        repeat (40) begin
            #(PERIOD / 4) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 4);
        end
        if (!$isunknown(trim_a))
            $display("NOTE trim_a %b is known after 40 periods with cmp unknown", trim_a);
        #(PERIOD / 8);
        clk = 1'bx;
        rst_n = 1'b0;
        #1ns;
        check("at once after reset during the search");
        stir("after reset during the search");

        $display("checks %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
