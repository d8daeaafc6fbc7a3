// Sequencer testbench

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real HALF = 5.0;
    localparam real SETTLE = 4.0;
    localparam real LAUNCH = 0.5;
    localparam int HISTORY = 4096;
    localparam int REPORT_LIMIT = 20;

    logic        clk = 1'b0;
    logic        pd = 1'b1;
    logic [15:0] rdl = 16'hffff;
    wire  [15:0] rd;
    wire         ready, clamp, wle, wloff, hoff, biason;

    blerf8_sequencer dut (
        .CLK(clk),
        .PD(pd),
        .RDL(rdl),
        .RD(rd),
        .READY(ready),
        .CLAMP(clamp),
        .WLE(wle),
        .WLOFF(wloff),
        .HOFF(hoff),
        .BIASON(biason)
    );

    int failures = 0;
    int checks = 0;
    int unknown_outputs = -1;
    int rises = 0;
    logic samples [0:HISTORY-1];
    bit guard_rd = 1'b0;

    always #(HALF) clk = !clk;

    // Record PD at every rising edge
    always @(posedge clk) begin
        rises = rises + 1;
        samples[rises] = pd;
    end

    function automatic logic sample(int k);
        return (k >= 1) ? samples[k] : 1'bx;
    endfunction

    task automatic compare(string phase, string name, logic [15:0] expected, logic [15:0] actual);
        if ((^expected) === 1'bx)
            return;
        checks++;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("  mismatch at %0t ps, rise %0d %s: %s = %0h, expected %0h",
                         $time, rises, phase, name, actual, expected);
        end
    endtask

    // Check every output against the reference model
    task automatic check(bit high);
        logic s0, s1, s2;
        logic ready_expected, clamp_expected, biason_expected, wle_expected, hoff_expected;
        string phase;

        s0 = sample(rises);
        s1 = sample(rises - 1);
        s2 = sample(rises - 2);
        phase = high ? "high" : "low";

        ready_expected = !s0 && !s1;
        clamp_expected = s1 || (s0 && s2);
        biason_expected = s0 && s1 && s2;

        // Take the falling-edge outputs from the previous rise in the high phase
        if (high) begin
            wle_expected = !s1 && !s2;
            hoff_expected = s1 && s2;
        end else begin
            wle_expected = !s0 && !s1;
            hoff_expected = s0 && s1;
        end

        compare(phase, "READY", ready_expected, ready);
        compare(phase, "CLAMP", clamp_expected, clamp);
        compare(phase, "BIASON", biason_expected, biason);
        compare(phase, "WLE", wle_expected, wle);
        compare(phase, "HOFF", hoff_expected, hoff);
        compare(phase, "WLOFF", !wle_expected, wloff);
        compare(phase, "RD", rdl & {16{!clamp_expected}}, rd);

        // Hold RD low while READY is low once the clamp has acted
        if (guard_rd && ready === 1'b0 && rd !== 16'h0000) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("  mismatch at %0t ps, rise %0d %s: RD = %h while READY is low",
                         $time, rises, phase, rd);
        end
    endtask

    always @(posedge clk) begin
        #(SETTLE) check(1'b1);
    end

    always @(negedge clk) begin
        #(SETTLE) check(1'b0);
    end

    // Count unknown outputs after power-up
    task automatic count_unknowns;
        logic [21:0] outputs;
        outputs = {rd, ready, clamp, wle, wloff, hoff, biason};
        unknown_outputs = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown_outputs++;
    endtask

    // Apply PD and RDL after the next rising edge
    task automatic step(logic pd_value, logic [15:0] rdl_value, int cycles = 1);
        repeat (cycles) begin
            @(posedge clk);
            #(LAUNCH);
            pd = pd_value;
            rdl = rdl_value;
        end
    endtask

    task automatic wake(int cycles);
        step(1'b0, 16'h0000, cycles);
    endtask

    task automatic pulse(int length);
        $display("sequencer_tb: PD pulse of %0d cycles", length);
        step(1'b1, 16'h0000, length);
        wake(6);
    endtask

    // Read word and check it through the entry cycle
    task automatic read_on_entry(logic [15:0] word);
        $display("sequencer_tb: read on the entry edge");
        step(1'b1, 16'h0000);
        @(posedge clk);
        #(LAUNCH);
        rdl = word;
        #(SETTLE);
        if (rd !== word) begin
            failures++;
            $display("  mismatch at %0t ps: RD = %h in the entry cycle, expected %h", $time, rd, word);
        end
        @(posedge clk);
        #(SETTLE);
        if (rd !== 16'h0000) begin
            failures++;
            $display("  mismatch at %0t ps: RD = %h after the clamp edge, expected 0000", $time, rd);
        end
    endtask

    initial begin
`ifdef GATE
        $display("sequencer_tb: gate-level netlist");
`else
        $display("sequencer_tb: RTL");
`endif

        // Power up with PD high from an unknown state
        $display("sequencer_tb: power-up with PD high");
        repeat (3) @(posedge clk);
        #(SETTLE);
        count_unknowns();
        step(1'b1, 16'hffff, 2);

        // Wake and read a few words
        $display("sequencer_tb: wake and read");
        wake(2);
        step(1'b0, 16'ha5c3);
        step(1'b0, 16'h5a3c);
        step(1'b0, 16'hffff);
        wake(3);

        // Pulse PD for 1, 2 and 3 cycles
        pulse(1);
        pulse(2);
        pulse(3);

        // Sleep for a long time
        $display("sequencer_tb: long sleep");
        step(1'b1, 16'h0000, 40);
        wake(6);

        // Re-enter sleep one edge after PD falls
        $display("sequencer_tb: re-entry at m+1");
        step(1'b1, 16'hffff, 3);
        guard_rd = 1'b1;
        step(1'b1, 16'hffff, 4);
        step(1'b0, 16'hffff);
        step(1'b1, 16'hffff, 6);
        guard_rd = 1'b0;
        wake(6);

        // Drive PD 1, 0, 1 from awake
        $display("sequencer_tb: PD 1, 0, 1 from awake");
        step(1'b1, 16'h0000);
        step(1'b0, 16'hffff);
        step(1'b1, 16'hffff);
        guard_rd = 1'b1;
        step(1'b1, 16'hffff, 5);
        guard_rd = 1'b0;
        wake(6);

        read_on_entry(16'hc3a5);
        step(1'b1, 16'h0000, 4);
        wake(6);

        // Report the result
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("sequencer_tb: %0d checks over %0d rising edges, %0d failed", checks, rises, failures);
        $finish;
    end

endmodule
