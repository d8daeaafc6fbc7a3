// Timed model testbench

`timescale 1ns / 1ps

module model_tb;

    localparam real PERIOD = 10.0;
    localparam real LAUNCH = 1.0;
    localparam real MARGIN = 0.05;

    // Round parameter sets, the second with the corner's windows at the published ones and a clamp slower than RD_MIN
`ifdef MODEL_TB_LATE_SET
    localparam real CLAMP = 1.5;
    localparam real SETUP = 0.4;
    localparam real HOLD = 0.0;
    localparam real PD_SETUP = 0.45;
    localparam real PD_HOLD = 0.0;
`else
    localparam real CLAMP = 0.7;
    localparam real SETUP = 0.3;
    localparam real HOLD = -0.1;
    localparam real PD_SETUP = 0.2;
    localparam real PD_HOLD = -0.1;
`endif

    // Input changes around the published windows, 0.4 ns and for PD 0.45 ns before the edge to the edge
    localparam real SETUP_INSIDE = -0.35;
    localparam real SETUP_BOUND = -0.4;
    localparam real CLOSE_INSIDE = -0.05;
    localparam real AT_EDGE = 0.0;
    localparam real PD_SETUP_INSIDE = -0.42;
    localparam real PD_SETUP_BOUND = -0.45;

    // First change of RD after a refused access on the clamp edge, and the release of the clamp
    localparam real FIRST_X = (CLAMP < 1.0) ? CLAMP : 1.0;
    localparam real RELEASE = (CLAMP < 0.5) ? CLAMP : 0.5;

    logic        clk = 1'b0;
    logic [3:0]  wa = 4'd0, ra = 4'd0;
    logic [15:0] wd = 16'h0000;
    logic        we = 1'b0, re = 1'b0, pd = 1'b1;
    wire  [15:0] rd;
    wire         ready;

    // CLK pin, which a case may hold at X or Z for a moment
    logic        clock_x = 1'b0, clock_z = 1'b0;
    wire         clock_pin = clock_x ? 1'bx : clock_z ? 1'bz : clk;

    blerf8 dut (
        .CLK(clock_pin),
        .WA(wa),
        .WD(wd),
        .WE(we),
        .RA(ra),
        .RE(re),
        .PD(pd),
        .RD(rd),
        .READY(ready)
    );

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
    int case_failures;
    int case_violations;
    int case_warnings;
    string case_name;
    logic [15:0] expected_words [0:15];

    function automatic logic [15:0] pattern(int index);
        return 16'h0f0f ^ (16'h1111 * index[15:0]);
    endfunction

    // Wait until an absolute time, which must not lie behind
    task automatic at(realtime when);
        if (when < $realtime - 0.0005)
            $fatal(1, "model_tb: %s waits for %.3f ns at %.3f ns", case_name, when, $realtime);
        #(when - $realtime);
    endtask

    // Next edge whose inputs can still be launched one nanosecond after the edge before it
    function automatic realtime upcoming();
        return PERIOD * $ceil(($realtime + PERIOD - LAUNCH) / PERIOD);
    endfunction

    // Count and print a failed check
    task automatic fail(string message);
        case_failures++;
        model_failures++;
        $display("  %s", message);
    endtask

    // Open and close a case, checking the violations it reported
    task automatic begin_case(string name);
        case_name = name;
        case_failures = 0;
        case_violations = dut.violation_count;
        case_warnings = dut.warning_count;
        $display("model_tb: %s", name);
    endtask

    task automatic end_case(int violations, int warnings);
        if (dut.violation_count - case_violations != violations)
            fail($sformatf("%0d timing violations reported, expected %0d",
                           dut.violation_count - case_violations, violations));
        if (dut.warning_count - case_warnings != warnings)
            fail($sformatf("%0d warnings printed, expected %0d", dut.warning_count - case_warnings, warnings));
        $display("model_tb: %s: %s", case_name, (case_failures == 0) ? "pass" : "FAIL");
    endtask

    // Compare an output at an absolute time
    task automatic expect_rd(realtime when, logic [15:0] expected);
        at(when);
        if (rd !== expected)
            fail($sformatf("RD = %h at %.3f ns, expected %h", rd, when, expected));
    endtask

    task automatic expect_ready(realtime when, logic expected);
        at(when);
        if (ready !== expected)
            fail($sformatf("READY = %b at %.3f ns, expected %b", ready, when, expected));
    endtask

    task automatic expect_current(realtime when, real expected, bit known);
        at(when);
        if (dut.sleep_current_ua > expected + 1.0e-9 || dut.sleep_current_ua < expected - 1.0e-9
                || dut.sleep_current_known != known)
            fail($sformatf("sleep_current_ua = %g, known %b at %.3f ns, expected %g, known %b",
                           dut.sleep_current_ua, dut.sleep_current_known, when, expected, known));
    endtask

    // Launch an access for the next edge and return that edge
    task automatic launch(output realtime rise, input logic write, input logic [3:0] write_address,
                          input logic [15:0] write_data, input logic read, input logic [3:0] read_address);
        rise = upcoming();
        at(rise - PERIOD + LAUNCH);
        we = write;
        wa = write_address;
        wd = write_data;
        re = read;
        ra = read_address;
    endtask

    // Return the access inputs to idle one nanosecond after the edge
    task automatic release_inputs(realtime rise);
        at(rise + LAUNCH);
        we = 1'b0;
        re = 1'b0;
        wa = 4'd0;
        wd = 16'h0000;
        ra = 4'd0;
    endtask

    // Write or read one word on the next free edge
    task automatic write_word(logic [3:0] address, logic [15:0] data);
        realtime rise;
        launch(rise, 1'b1, address, data, 1'b0, 4'd0);
        release_inputs(rise);
        expected_words[address] = data;
    endtask

    task automatic read_back(logic [3:0] address, logic [15:0] expected);
        realtime rise;
        launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, address);
        release_inputs(rise);
        expect_rd(rise + PERIOD - LAUNCH, expected);
    endtask

    // Set PD for the next edge and return that edge
    task automatic set_power_down(output realtime rise, input logic level);
        rise = upcoming();
        at(rise - PERIOD + LAUNCH);
        pd = level;
    endtask

    // Move RA from 10 to 11 at an offset from the read edge
    task automatic read_moved(logic read, real offset, logic [15:0] expected);
        realtime rise;
        launch(rise, 1'b0, 4'd0, 16'h0000, read, 4'd10);
        at(rise + offset);
        ra = 4'd11;
        release_inputs(rise);
        expect_rd(rise + 3.0 + MARGIN, expected);
        expect_rd(rise + PERIOD - LAUNCH, expected);
    endtask

    // Lower PD after the given edge, wait for READY and read word 10
    task automatic wake_and_read(realtime after);
        realtime exit;
        at(after + LAUNCH);
        set_power_down(exit, 1'b0);
        at(exit + PERIOD + LAUNCH);
        read_back(4'd10, 16'h6666);
    endtask

    // Sleep long enough to flush the sequencer, then wake and wait for READY
    task automatic sleep_and_wake(int cycles);
        realtime entry, exit;
        set_power_down(entry, 1'b1);
        at(entry + cycles * PERIOD - PERIOD + LAUNCH);
        set_power_down(exit, 1'b0);
        at(exit + PERIOD + LAUNCH);
    endtask

    initial begin
        realtime rise, entry, exit, refused, reentry;

        for (int i = 0; i < 16; i++)
            expected_words[i] = 'x;

        // Check the parameter set the bench was written for
        if (dut.RD_MIN_NS != 1.0 || dut.RD_MAX_NS != 3.0 || dut.READY_NS != 0.5 || dut.CLAMP_NS != CLAMP
                || dut.SETUP_NS != SETUP || dut.HOLD_NS != HOLD || dut.PD_SETUP_NS != PD_SETUP
                || dut.PD_HOLD_NS != PD_HOLD || dut.SLEEP_UA != 1.5)
            $fatal(1, "model_tb: the model was compiled with other values than the round set of this bench");
        $display("model_tb: round set with CLAMP %.2f ns, corner windows %.2f/%.2f ns and PD %.2f/%.2f ns",
                 CLAMP, SETUP, HOLD, PD_SETUP, PD_HOLD);

        // Power up with PD high, READY and RD unknown until PD has been sampled high 3 times
        begin_case("power-up with PD high");
        expect_ready(5.0, 1'bx);
        expect_rd(5.0, 'x);
        expect_ready(10.6, 1'bx);
        expect_rd(2.0 * PERIOD + CLAMP + MARGIN, 'x);
        expect_current(25.0, 1.5, 1'b0);
        expect_ready(3.0 * PERIOD + 0.5 - MARGIN, 1'bx);
        expect_ready(3.0 * PERIOD + 0.5 + MARGIN, 1'b0);
        expect_rd(3.0 * PERIOD + CLAMP - MARGIN, 'x);
        expect_rd(3.0 * PERIOD + CLAMP + MARGIN, 16'h0000);
        expect_current(35.0, 1.5, 1'b1);
        end_case(0, 0);

        // Read while asleep after power-up
        begin_case("read before READY after power-up");
        launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd2);
        expect_rd(rise + 1.0 - MARGIN, 16'h0000);
        release_inputs(rise);
        expect_rd(rise + 1.0 + MARGIN, 'x);
        expect_rd(rise + 3.0 + MARGIN, 'x);
        expect_rd(rise + 2.0 * PERIOD - LAUNCH, 'x);
        end_case(0, 0);

        // Wake from power-up
        begin_case("wake-up takes two edges");
        set_power_down(exit, 1'b0);
        expect_current(exit + 0.4, 1.5, 1'b1);
        expect_current(exit + 0.6, 0.0, 1'b1);
        expect_ready(exit + PERIOD + 0.5 - MARGIN, 1'b0);
        expect_ready(exit + PERIOD + 0.5 + MARGIN, 1'b1);
        expect_rd(exit + PERIOD + 1.0, 'x);
        for (int i = 0; i < 16; i++)
            write_word(i[3:0], pattern(i));
        end_case(0, 0);

        // Bounds of the X interval of a read
        begin_case("RD unknown from RD_MIN to RD_MAX");
        read_back(4'd2, pattern(2));
        launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd1);
        expect_rd(rise + 1.0 - MARGIN, pattern(2));
        release_inputs(rise);
        expect_rd(rise + 1.0 + MARGIN, 'x);
        expect_rd(rise + 3.0 - MARGIN, 'x);
        expect_rd(rise + 3.0 + MARGIN, pattern(1));
        expect_rd(rise + PERIOD - MARGIN, pattern(1));
        expect_rd(rise + 2.0 * PERIOD - MARGIN, pattern(1));
        end_case(0, 0);

        // Writes and idle cycles leave RD alone
        begin_case("RD holds the last word read");
        read_back(4'd7, pattern(7));
        launch(rise, 1'b1, 4'd7, 16'h7007, 1'b0, 4'd0);
        release_inputs(rise);
        expected_words[7] = 16'h7007;
        expect_rd(rise + 1.5, pattern(7));
        expect_rd(rise + 3.5, pattern(7));
        expect_rd(rise + PERIOD + 3.5, pattern(7));
        expect_rd(rise + 2.0 * PERIOD + 3.5, pattern(7));
        read_back(4'd7, 16'h7007);
        end_case(0, 0);

        // Same word written and read in one cycle
        begin_case("read and write of one word");
        launch(rise, 1'b1, 4'd5, 16'hbeef, 1'b1, 4'd5);
        release_inputs(rise);
        expected_words[5] = 16'hbeef;
        expect_rd(rise + 1.0 + MARGIN, 'x);
        expect_rd(rise + 3.0 + MARGIN, 'x);
        expect_rd(rise + 2.0 * PERIOD - MARGIN, 'x);
        read_back(4'd5, 16'hbeef);
        end_case(0, 0);

        // Different words written and read in one cycle
        begin_case("read and write of different words");
        launch(rise, 1'b1, 4'd6, 16'hcafe, 1'b1, 4'd7);
        release_inputs(rise);
        expected_words[6] = 16'hcafe;
        expect_rd(rise + 3.0 + MARGIN, expected_words[7]);
        read_back(4'd6, 16'hcafe);
        end_case(0, 0);

        // Read and write on the entry edge, then the clamp
        begin_case("accesses on the entry edge");
        launch(entry, 1'b1, 4'd9, 16'h9999, 1'b1, 4'd8);
        pd = 1'b1;
        expect_ready(entry + 0.5 - MARGIN, 1'b1);
        expect_ready(entry + 0.5 + MARGIN, 1'b0);
        expect_rd(entry + 1.0 - MARGIN, 16'hcafe);
        release_inputs(entry);
        expect_rd(entry + 3.0 + MARGIN, pattern(8));
        expect_rd(entry + PERIOD + CLAMP - MARGIN, pattern(8));
        expect_rd(entry + PERIOD + CLAMP + MARGIN, 16'h0000);
        expected_words[9] = 16'h9999;
        at(entry + 3.0 * PERIOD + LAUNCH);
        set_power_down(exit, 1'b0);
        at(exit + PERIOD + LAUNCH);
        read_back(4'd9, 16'h9999);
        end_case(0, 0);

        // The clamp holds RD at 0 through a sleep, and its release leaves RD without data
        begin_case("RD unknown from the wake to the first read");
        read_back(4'd3, pattern(3));
        set_power_down(entry, 1'b1);
        for (int i = 1; i <= 6; i++) begin
            expect_rd(entry + i * PERIOD + PERIOD / 2.0, 16'h0000);
            expect_ready(entry + i * PERIOD + PERIOD / 2.0, 1'b0);
        end
        set_power_down(exit, 1'b0);
        expect_rd(exit + PERIOD / 2.0, 16'h0000);
        expect_rd(exit + PERIOD + RELEASE - MARGIN, 16'h0000);
        expect_rd(exit + PERIOD + RELEASE + MARGIN, 'x);
        expect_ready(exit + PERIOD + PERIOD / 2.0, 1'b1);
        expect_rd(exit + 2.0 * PERIOD - MARGIN, 'x);
        write_word(4'd12, 16'hc0c0);
        expect_rd($realtime + PERIOD / 2.0, 'x);
        launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd3);
        release_inputs(rise);
        expect_rd(rise + 3.0 - MARGIN, 'x);
        expect_rd(rise + 3.0 + MARGIN, pattern(3));
        end_case(0, 0);

        // Write issued on the clamp edge, the first with READY low
        begin_case("write while READY is low");
        read_back(4'd3, pattern(3));
        set_power_down(entry, 1'b1);
        at(entry + LAUNCH);
        launch(rise, 1'b1, 4'd3, 16'hdead, 1'b0, 4'd0);
        if (rise != entry + PERIOD)
            fail($sformatf("write launched for %.3f ns, expected %.3f ns", rise, entry + PERIOD));
        expect_rd(rise + FIRST_X - MARGIN, pattern(3));
        if (FIRST_X + MARGIN < LAUNCH)
            expect_rd(rise + FIRST_X + MARGIN, 'x);
        release_inputs(rise);
        expect_rd(rise + 1.0 + MARGIN, 'x);
        if (CLAMP > 1.0)
            expect_rd(rise + CLAMP + MARGIN, 'x);
        expect_rd(rise + PERIOD - MARGIN, 'x);
        at(rise + 2.0 * PERIOD + LAUNCH);
        set_power_down(exit, 1'b0);
        expect_rd(exit + PERIOD + PERIOD / 2.0, 'x);
        read_back(4'd3, pattern(3));
        end_case(0, 0);

        // Read refused on the clamp edge, then a wake and a sleep without a read
        begin_case("RD unknown after a refused read until the next accepted read");
        read_back(4'd3, pattern(3));
        set_power_down(entry, 1'b1);
        at(entry + LAUNCH);
        launch(refused, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd3);
        expect_rd(refused + FIRST_X - MARGIN, pattern(3));
        if (FIRST_X + MARGIN < LAUNCH)
            expect_rd(refused + FIRST_X + MARGIN, 'x);
        release_inputs(refused);
        expect_rd(refused + 1.0 + MARGIN, 'x);
        expect_ready(refused + PERIOD / 2.0, 1'b0);
        expect_rd(refused + PERIOD + PERIOD / 2.0, 'x);
        set_power_down(exit, 1'b0);
        expect_ready(exit + PERIOD + 0.5 + MARGIN, 1'b1);
        expect_rd(exit + PERIOD + LAUNCH, 'x);
        set_power_down(reentry, 1'b1);
        if (reentry != exit + 2.0 * PERIOD)
            fail($sformatf("PD rose again for %.3f ns, expected %.3f ns", reentry, exit + 2.0 * PERIOD));
        expect_rd(reentry + PERIOD + CLAMP - MARGIN, 'x);
        expect_rd(reentry + PERIOD + CLAMP + MARGIN, 'x);
        expect_rd(reentry + 2.0 * PERIOD + LAUNCH, 'x);
        set_power_down(exit, 1'b0);
        at(exit + PERIOD + LAUNCH);
        launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd3);
        release_inputs(rise);
        expect_rd(rise + 3.0 - MARGIN, 'x);
        expect_rd(rise + 3.0 + MARGIN, pattern(3));
        end_case(0, 0);

        // Sleep current follows bias_on
        begin_case("sleep current");
        expect_current($realtime + 0.5, 0.0, 1'b1);
        set_power_down(entry, 1'b1);
        expect_current(entry + PERIOD / 2.0, 0.0, 1'b1);
        expect_current(entry + PERIOD + PERIOD / 2.0, 0.0, 1'b1);
        expect_current(entry + 2.0 * PERIOD + PERIOD / 2.0, 1.5, 1'b1);
        expect_current(entry + 4.0 * PERIOD + PERIOD / 2.0, 1.5, 1'b1);
        set_power_down(exit, 1'b0);
        expect_current(exit - PERIOD / 2.0, 1.5, 1'b1);
        expect_current(exit + PERIOD / 2.0, 0.0, 1'b1);
        expect_current(exit + 2.0 * PERIOD + PERIOD / 2.0, 0.0, 1'b1);
        end_case(0, 0);

        // Every word survives a sleep
        begin_case("data kept through a sleep");
        write_word(4'd0, 16'h0001);
        write_word(4'd15, 16'h8000);
        sleep_and_wake(10);
        for (int i = 0; i < 16; i++)
            read_back(i[3:0], expected_words[i]);
        end_case(0, 0);

        // READY is !PD && !p1 at each edge, so it stays low from the entry edge n to the
        // edge after the exit edge m, one cycle longer than the pulse: 2, 3 and 4 cycles
        for (int length = 1; length <= 3; length++) begin
            if (length == 1)
                begin_case("PD pulse of 1 cycle holds READY low for 2 cycles");
            else
                begin_case($sformatf("PD pulse of %0d cycles holds READY low for %0d cycles", length, length + 1));
            set_power_down(entry, 1'b1);
            expect_ready(entry + 0.5 - MARGIN, 1'b1);
            expect_ready(entry + 0.5 + MARGIN, 1'b0);
            at(entry + (length - 1) * PERIOD + LAUNCH);
            set_power_down(exit, 1'b0);
            if (exit != entry + length * PERIOD)
                fail($sformatf("PD fell for %.3f ns, expected %.3f ns", exit, entry + length * PERIOD));
            at(exit + LAUNCH);
            launch(refused, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd4);
            if (refused != entry + (length + 1) * PERIOD)
                fail($sformatf("last refused read at %.3f ns, expected %.3f ns",
                               refused, entry + (length + 1) * PERIOD));
            expect_ready(refused + 0.5 - MARGIN, 1'b0);
            expect_ready(refused + 0.5 + MARGIN, 1'b1);
            launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, 4'd4);
            expect_rd(refused + 3.0 + MARGIN, 'x);
            release_inputs(rise);
            if (rise != entry + (length + 2) * PERIOD)
                fail($sformatf("first accepted read at %.3f ns, expected %.3f ns",
                               rise, entry + (length + 2) * PERIOD));
            expect_rd(rise + 3.0 + MARGIN, expected_words[4]);
            end_case(0, 0);
        end

        // PD rises again on the edge after it was first seen low
        begin_case("re-entry one edge after PD falls");
        read_back(4'd4, expected_words[4]);
        set_power_down(entry, 1'b1);
        expect_ready(entry + PERIOD / 2.0, 1'b0);
        expect_rd(entry + PERIOD + PERIOD / 2.0, 16'h0000);
        at(entry + 2.0 * PERIOD + LAUNCH);
        set_power_down(exit, 1'b0);
        at(exit + LAUNCH);
        set_power_down(rise, 1'b1);
        if (rise != entry + 4.0 * PERIOD)
            fail($sformatf("PD rose again for %.3f ns, expected %.3f ns", rise, entry + 4.0 * PERIOD));
        for (int i = 3; i <= 5; i++) begin
            expect_ready(entry + i * PERIOD + PERIOD / 2.0, 1'b0);
            expect_rd(entry + i * PERIOD + PERIOD / 2.0, 16'h0000);
        end
        at(rise + 2.0 * PERIOD + LAUNCH);
        set_power_down(exit, 1'b0);
        expect_current(rise + 2.0 * PERIOD + PERIOD / 2.0, 1.5, 1'b1);
        expect_ready(exit + PERIOD + 0.5 - MARGIN, 1'b0);
        expect_ready(exit + PERIOD + 0.5 + MARGIN, 1'b1);
        read_back(4'd4, expected_words[4]);
        end_case(0, 0);

        // Published window on WA, wider than the corner's own setup
        begin_case("setup and hold of WA");
        write_word(4'd10, 16'h1010);
        write_word(4'd11, 16'h1111);
        launch(rise, 1'b1, 4'd10, 16'h7777, 1'b0, 4'd0);
        at(rise + SETUP_INSIDE);
        wa = 4'd11;
        release_inputs(rise);
        read_back(4'd10, 'x);
        read_back(4'd11, 'x);
        write_word(4'd10, 16'h1010);
        write_word(4'd11, 16'h1111);
        launch(rise, 1'b1, 4'd10, 16'h7777, 1'b0, 4'd0);
        at(rise + SETUP_BOUND);
        wa = 4'd11;
        release_inputs(rise);
        read_back(4'd10, 16'h1010);
        read_back(4'd11, 16'h7777);
        launch(rise, 1'b1, 4'd10, 16'h7878, 1'b0, 4'd0);
        at(rise + AT_EDGE);
        wa = 4'd11;
        release_inputs(rise);
        read_back(4'd10, 16'h7878);
        read_back(4'd11, 16'h7777);
        launch(rise, 1'b1, 4'd10, 16'h7979, 1'b0, 4'd0);
        at(rise + CLOSE_INSIDE);
        wa = 4'd11;
        release_inputs(rise);
        read_back(4'd10, 'x);
        read_back(4'd11, 'x);
        launch(rise, 1'b0, 4'd12, 16'h7a7a, 1'b0, 4'd0);
        at(rise + SETUP_INSIDE);
        wa = 4'd13;
        release_inputs(rise);
        read_back(4'd12, expected_words[12]);
        read_back(4'd13, pattern(13));
        end_case(2, 0);

        // Published window on WD
        begin_case("setup and hold of WD");
        write_word(4'd11, 16'h1111);
        launch(rise, 1'b1, 4'd10, 16'h2222, 1'b0, 4'd0);
        at(rise + SETUP_INSIDE);
        wd = 16'h3333;
        release_inputs(rise);
        read_back(4'd10, 'x);
        read_back(4'd11, 16'h1111);
        launch(rise, 1'b1, 4'd10, 16'h2222, 1'b0, 4'd0);
        at(rise + SETUP_BOUND);
        wd = 16'h3333;
        release_inputs(rise);
        read_back(4'd10, 16'h3333);
        launch(rise, 1'b1, 4'd10, 16'h4444, 1'b0, 4'd0);
        at(rise + AT_EDGE);
        wd = 16'h5555;
        release_inputs(rise);
        read_back(4'd10, 16'h4444);
        launch(rise, 1'b1, 4'd10, 16'h4444, 1'b0, 4'd0);
        at(rise + CLOSE_INSIDE);
        wd = 16'h5555;
        release_inputs(rise);
        read_back(4'd10, 'x);
        end_case(2, 0);

        // Published window on RA
        begin_case("setup and hold of RA");
        write_word(4'd10, 16'h6666);
        write_word(4'd11, 16'h6767);
        read_moved(1'b1, SETUP_INSIDE, 'x);
        read_moved(1'b1, SETUP_BOUND, 16'h6767);
        read_moved(1'b1, AT_EDGE, 16'h6666);
        read_moved(1'b1, CLOSE_INSIDE, 'x);
        read_back(4'd10, 16'h6666);
        read_moved(1'b0, SETUP_INSIDE, 16'h6666);
        end_case(2, 0);

        // Published window on PD, each violation followed by a flush through an unknown bias state
        begin_case("setup and hold of PD");
        rise = upcoming();
        at(rise + PD_SETUP_INSIDE);
        pd = 1'b1;
        expect_ready(rise + 0.5 + MARGIN, 1'bx);
        expect_rd(rise + 1.0 + MARGIN, 'x);
        expect_ready(rise + PERIOD + 0.5 + MARGIN, 1'b0);
        expect_rd(rise + 2.0 * PERIOD + CLAMP - MARGIN, 'x);
        expect_rd(rise + 2.0 * PERIOD + CLAMP + MARGIN, 16'h0000);
        wake_and_read(rise + 3.0 * PERIOD);

        rise = upcoming();
        at(rise + PD_SETUP_BOUND);
        pd = 1'b1;
        expect_ready(rise + 0.5 - MARGIN, 1'b1);
        expect_ready(rise + 0.5 + MARGIN, 1'b0);
        expect_rd(rise + 1.0 + MARGIN, 16'h6666);
        wake_and_read(rise + 3.0 * PERIOD);

        rise = upcoming();
        at(rise + AT_EDGE);
        pd = 1'b1;
        expect_ready(rise + 0.5 + MARGIN, 1'b1);
        expect_rd(rise + 1.0 + MARGIN, 16'h6666);
        expect_ready(rise + PERIOD + 0.5 - MARGIN, 1'b1);
        expect_ready(rise + PERIOD + 0.5 + MARGIN, 1'b0);
        wake_and_read(rise + 4.0 * PERIOD);

        rise = upcoming();
        at(rise + CLOSE_INSIDE);
        pd = 1'b1;
        expect_ready(rise + 0.5 + MARGIN, 1'bx);
        expect_rd(rise + 1.0 + MARGIN, 'x);
        wake_and_read(rise + 3.0 * PERIOD);
        end_case(2, 2);

        // PD inside its window on the entry edge leaves bias_on unknown two edges later
        begin_case("sleep current unknown while the bias state is unknown");
        rise = upcoming();
        at(rise + CLOSE_INSIDE);
        pd = 1'b1;
        expect_current(rise + PERIOD / 2.0, 0.0, 1'b1);
        expect_current(rise + PERIOD + PERIOD / 2.0, 0.0, 1'b1);
        expect_current(rise + 2.0 * PERIOD + 0.5 - MARGIN, 0.0, 1'b1);
        expect_current(rise + 2.0 * PERIOD + 0.5 + MARGIN, 1.5, 1'b0);
        expect_current(rise + 3.0 * PERIOD + 0.5 + MARGIN, 1.5, 1'b1);
        wake_and_read(rise + 4.0 * PERIOD);
        end_case(1, 1);

        // Z on a data, address or enable pin is stored and read as X
        begin_case("Z on the inputs taken as X");
        write_word(4'd7, 16'hzzzz);
        read_back(4'd7, 16'hxxxx);
        write_word(4'd8, 16'h00zz);
        read_back(4'd8, 16'h00xx);
        write_word(4'd6, 16'h6161);
        launch(rise, 1'b0, 4'd0, 16'h0000, 1'b1, 4'hz);
        release_inputs(rise);
        expect_rd(rise + 3.0 + MARGIN, 'x);
        read_back(4'd6, 16'h6161);
        launch(rise, 1'bz, 4'd9, 16'h9999, 1'b0, 4'd0);
        release_inputs(rise);
        read_back(4'd9, 'x);
        read_back(4'd6, 16'h6161);
        end_case(0, 0);

        // CLK through X or Z between its edges, with a write held, without one, and with WE and WA unknown
        begin_case("unknown CLK edges");
        write_word(4'd5, 16'h5555);
        write_word(4'd6, 16'h6666);
        read_back(4'd6, 16'h6666);
        launch(rise, 1'b1, 4'd5, 16'h1234, 1'b0, 4'd0);
        at(rise + 7.0);
        clock_x = 1'b1;
        expect_rd(rise + 7.0 + MARGIN, 'x);
        expect_ready(rise + 7.0 + MARGIN, 1'bx);
        at(rise + 7.5);
        clock_x = 1'b0;
        release_inputs(rise + 7.0);
        expect_ready(rise + PERIOD + 0.5 - MARGIN, 1'bx);
        expect_ready(rise + PERIOD + 0.5 + MARGIN, 1'b1);
        expect_rd(rise + PERIOD + PERIOD / 2.0, 'x);
        read_back(4'd6, 16'h6666);
        read_back(4'd5, 'x);
        rise = upcoming() - PERIOD;
        at(rise + 7.0);
        clock_z = 1'b1;
        expect_rd(rise + 7.0 + MARGIN, 'x);
        expect_ready(rise + 7.0 + MARGIN, 1'bx);
        at(rise + 7.5);
        clock_z = 1'b0;
        read_back(4'd6, 16'h6666);
        read_back(4'd5, 'x);
        rise = upcoming() - PERIOD;
        at(rise + LAUNCH);
        we = 1'bx;
        wa = 4'hz;
        at(rise + 2.0);
        clock_x = 1'b1;
        at(rise + 2.5);
        clock_x = 1'b0;
        expect_ready(rise + 2.5 + MARGIN, 1'bx);
        release_inputs(rise + 2.0);
        read_back(4'd0, 'x);
        read_back(4'd15, 'x);
        read_back(4'd6, 'x);
        end_case(0, 3);

        $display("model_failures = %0d", model_failures);
        if (model_failures != 0)
            $fatal(1, "model_tb: %0d checks failed", model_failures);
        $finish;
    end

endmodule
