// Timed model power-up reset testbench

`timescale 1ns / 1ps

module model_tb_reset;

    localparam real PERIOD = 10.0;
    localparam real MARGIN = 0.05;

    logic clk = 1'b0;

    // PD never high, PD high for two edges only, and an access before the reset is met
    logic        never_pd = 1'b0, short_pd = 1'b1, early_pd = 1'b1;
    logic        never_we = 1'b0, short_we = 1'b0, early_we = 1'b0;
    logic        never_re = 1'b0, short_re = 1'b0, early_re = 1'b0;
    logic [3:0]  never_wa = 4'd0, short_wa = 4'd0, early_wa = 4'd0;
    logic [3:0]  never_ra = 4'd0, short_ra = 4'd0, early_ra = 4'd0;
    logic [15:0] never_wd = 16'h0000, short_wd = 16'h0000, early_wd = 16'h0000;
    wire  [15:0] never_rd, short_rd, early_rd;
    wire         never_ready, short_ready, early_ready;

    blerf8 never (.CLK(clk), .WA(never_wa), .WD(never_wd), .WE(never_we), .RA(never_ra), .RE(never_re),
                  .PD(never_pd), .RD(never_rd), .READY(never_ready));
    blerf8 short (.CLK(clk), .WA(short_wa), .WD(short_wd), .WE(short_we), .RA(short_ra), .RE(short_re),
                  .PD(short_pd), .RD(short_rd), .READY(short_ready));
    blerf8 early (.CLK(clk), .WA(early_wa), .WD(early_wd), .WE(early_we), .RA(early_ra), .RE(early_re),
                  .PD(early_pd), .RD(early_rd), .READY(early_ready));

    // Rise at every multiple of the period
    initial begin
        #(PERIOD);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    int model_failures = 0;

    task automatic at(realtime when);
        if (when < $realtime - 0.0005)
            $fatal(1, "model_tb_reset: waits for %.3f ns at %.3f ns", when, $realtime);
        #(when - $realtime);
    endtask

    task automatic check(string name, realtime when, logic [15:0] value, logic [15:0] expected);
        if (value !== expected) begin
            model_failures++;
            $display("  %s = %h at %.3f ns, expected %h", name, value, when, expected);
        end
    endtask

    // Compare one instance's outputs at one time
    localparam int NEVER = 0;
    localparam int SHORT = 1;
    localparam int EARLY = 2;

    task automatic expect_outputs(realtime when, int which, logic [15:0] rd, logic ready);
        at(when);
        if (which == NEVER) begin
            check("never RD", when, never_rd, rd);
            check("never READY", when, never_ready, ready);
        end else if (which == SHORT) begin
            check("short RD", when, short_rd, rd);
            check("short READY", when, short_ready, ready);
        end else begin
            check("early RD", when, early_rd, rd);
            check("early READY", when, early_ready, ready);
        end
    endtask

    // Stimulus of each instance, inputs changing one nanosecond after an edge
    initial begin
        #(3.0 * PERIOD + 1.0);
        never_we = 1'b1;
        never_wa = 4'd2;
        never_wd = 16'h2222;
        #(PERIOD);
        never_we = 1'b0;
        never_re = 1'b1;
        never_ra = 4'd2;
        #(PERIOD);
        never_re = 1'b0;
        #(PERIOD);
        never_pd = 1'b1;
        #(3.0 * PERIOD);
        never_pd = 1'b0;
        #(2.0 * PERIOD);
        never_re = 1'b1;
        #(PERIOD);
        never_re = 1'b0;
        never_we = 1'b1;
        never_wa = 4'd3;
        never_wd = 16'h3333;
        #(PERIOD);
        never_we = 1'b0;
        never_re = 1'b1;
        never_ra = 4'd3;
        #(PERIOD);
        never_re = 1'b0;
    end

    initial begin
        #(2.0 * PERIOD + 1.0);
        short_pd = 1'b0;
        #(2.0 * PERIOD);
        short_we = 1'b1;
        short_wa = 4'd4;
        short_wd = 16'h4444;
        #(PERIOD);
        short_we = 1'b0;
        short_re = 1'b1;
        short_ra = 4'd4;
        #(PERIOD);
        short_re = 1'b0;
    end

    initial begin
        #(1.0);
        early_re = 1'b1;
        early_ra = 4'd1;
        #(PERIOD);
        early_re = 1'b0;
        #(3.0 * PERIOD);
        early_pd = 1'b0;
        #(2.0 * PERIOD);
        early_we = 1'b1;
        early_wa = 4'd1;
        early_wd = 16'h1111;
        #(PERIOD);
        early_we = 1'b0;
        early_re = 1'b1;
        early_ra = 4'd1;
        #(PERIOD);
        early_re = 1'b0;
    end

    // Checks of each instance, in time order within each
    initial begin
        for (int i = 1; i <= 8; i++)
            expect_outputs(i * PERIOD + PERIOD / 2.0, NEVER, 'x, 1'bx);
        expect_outputs(9.0 * PERIOD + 0.5 - MARGIN, NEVER, 'x, 1'bx);
        expect_outputs(9.0 * PERIOD + 0.5 + MARGIN, NEVER, 'x, 1'b0);
        expect_outputs(9.0 * PERIOD + 1.5 + MARGIN, NEVER, 'x, 1'b0);
        expect_outputs(11.0 * PERIOD + 0.5 + MARGIN, NEVER, 'x, 1'b1);
        expect_outputs(12.0 * PERIOD + 3.0 + MARGIN, NEVER, 'x, 1'b1);
        expect_outputs(14.0 * PERIOD + 3.0 - MARGIN, NEVER, 'x, 1'b1);
        expect_outputs(14.0 * PERIOD + 3.0 + MARGIN, NEVER, 16'h3333, 1'b1);
    end

    initial begin
        for (int i = 1; i <= 9; i++)
            expect_outputs(i * PERIOD + 9.5, SHORT, 'x, 1'bx);
    end

    initial begin
        expect_outputs(3.0 * PERIOD + 0.5 - MARGIN, EARLY, 'x, 1'bx);
        expect_outputs(3.0 * PERIOD + 0.5 + MARGIN, EARLY, 'x, 1'b0);
        expect_outputs(3.0 * PERIOD + 1.5 + MARGIN, EARLY, 'x, 1'b0);
        expect_outputs(4.0 * PERIOD + 1.5 + MARGIN, EARLY, 'x, 1'b0);
        expect_outputs(6.0 * PERIOD + 0.5 + MARGIN, EARLY, 'x, 1'b1);
        expect_outputs(8.0 * PERIOD + 3.0 - MARGIN, EARLY, 'x, 1'b1);
        expect_outputs(8.0 * PERIOD + 3.0 + MARGIN, EARLY, 16'h1111, 1'b1);
    end

    // One warning from each instance, and the words written before the reset unknown
    initial begin
        $display("model_tb_reset: PD never high until 70 ns, PD high for two edges only, and a read before the reset is met");
        at(16.0 * PERIOD);
        check("never word 2", $realtime, never.words[2], 'x);
        check("short word 4", $realtime, short.words[4], 'x);
        check("never warnings", $realtime, never.warning_count, 1);
        check("short warnings", $realtime, short.warning_count, 1);
        check("early warnings", $realtime, early.warning_count, 1);
        check("violations", $realtime, never.violation_count + short.violation_count + early.violation_count, 0);
        $display("model_failures = %0d", model_failures);
        if (model_failures != 0)
            $fatal(1, "model_tb_reset: %0d checks failed", model_failures);
        $finish;
    end

endmodule
