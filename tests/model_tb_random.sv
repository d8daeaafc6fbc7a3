// Long random run of the timed model

`timescale 1ns / 1ps

module model_tb_random;

    localparam real PERIOD = 10.0;
    localparam real LAUNCH = 1.0;
    localparam real SETTLED = 9.0;
    localparam int FLUSH = 4;
    localparam int REPORT_LIMIT = 20;
    localparam int PROGRESS = 20000;

    logic        clk = 1'b0;
    logic [3:0]  wa = 4'd0, ra = 4'd0;
    logic [15:0] wd = 16'h0000;
    logic        we = 1'b0, re = 1'b0, pd = 1'b1;
    wire  [15:0] rd;
    wire         ready;

    blerf8 dut (
        .CLK(clk),
        .WA(wa),
        .WD(wd),
        .WE(we),
        .RA(ra),
        .RE(re),
        .PD(pd),
        .RD(rd),
        .READY(ready)
    );

    initial begin
        #(PERIOD);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    integer seed, state;
    int cycles;
    int reads = 0, writes = 0, sleeps = 0, refused = 0, conflicts = 0, mismatches = 0;

    // Reference state, with RD already clamped when the power-up flush ends
    logic [15:0] words [0:15];
    logic [15:0] rd_expected = 16'h0000;
    bit rd_void = 1'b0;
    logic pd_0 = 1'b1, pd_1 = 1'b1, pd_2 = 1'b1;

    task automatic at(realtime when);
        if (when < $realtime)
            $fatal(1, "model_tb_random: waits for %.3f ns at %.3f ns", when, $realtime);
        #(when - $realtime);
    endtask

    function automatic int pick(int low, int high);
        return low + ($unsigned($random(state)) % (high - low + 1));
    endfunction

    task automatic mismatch(string message);
        mismatches++;
        if (mismatches <= REPORT_LIMIT)
            $display("  mismatch: %s", message);
    endtask

    initial begin
        realtime rise;
        int awake_left, asleep_left;
        logic clamp_before, clamp_now, accepted, issued;
        logic [15:0] rd_during;

        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "model_tb_random: give the seed as +seed=N");
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "model_tb_random: give the run length as +cycles=N");
        $display("model_tb_random: seed %0d, %0d cycles", seed, cycles);
        state = seed;

        for (int i = 0; i < 16; i++)
            words[i] = 'x;
        awake_left = 0;
        asleep_left = FLUSH;
        clamp_now = 1'b1;

        for (int cycle = 1; cycle <= cycles; cycle++) begin
            rise = cycle * PERIOD;

            // Draw PD and the accesses for this edge
            at(rise - LAUNCH);
            if (asleep_left > 0) begin
                pd = 1'b1;
                asleep_left--;
                if (asleep_left == 0)
                    awake_left = pick(1, 40);
            end else begin
                pd = 1'b0;
                awake_left--;
                if (awake_left == 0) begin
                    asleep_left = pick(1, 20);
                    sleeps++;
                end
            end
            if (cycle <= FLUSH) begin
                we = 1'b0;
                re = 1'b0;
            end else if (pd) begin
                we = (pick(0, 7) == 0);
                re = (pick(0, 7) == 0);
            end else begin
                we = pick(0, 1);
                re = pick(0, 1);
            end
            wa = pick(0, 15);
            ra = (pick(0, 7) == 0) ? wa : pick(0, 15);
            wd = pick(0, 65535);

            // Step the reference sequencer from the PD samples
            accepted = !pd_0 && !pd_1;
            pd_2 = pd_1;
            pd_1 = pd_0;
            pd_0 = pd;
            clamp_before = clamp_now;
            clamp_now = pd_1 || (pd_0 && pd_2);
            issued = we || re;

            // Expected RD between RD_MIN and RD_MAX, and after RD_MAX
            // RD carries no data from a refused access or the clamp's release to the next accepted read.
            if (clamp_before && !clamp_now) begin
                rd_expected = 'x;
                rd_void = 1'b1;
            end
            if (issued && !accepted) begin
                refused++;
                rd_expected = 'x;
                rd_void = 1'b1;
            end else if (clamp_now && !clamp_before) begin
                rd_expected = rd_void ? 16'hxxxx : 16'h0000;
            end
            rd_during = ((accepted && re) || (issued && !accepted)) ? 16'hxxxx : rd_expected;
            if (accepted && re) begin
                reads++;
                rd_void = 1'b0;
                if (we && wa == ra) begin
                    conflicts++;
                    rd_expected = 'x;
                end else begin
                    rd_expected = words[ra];
                end
            end
            if (accepted && we) begin
                writes++;
                words[wa] = wd;
            end

            // Compare after the edge
            if (cycle > FLUSH) begin
                at(rise + (dut.RD_MIN_NS + dut.RD_MAX_NS) / 2.0);
                if (rd !== rd_during)
                    mismatch($sformatf("RD = %h at %.3f ns, expected %h", rd, $realtime, rd_during));
                at(rise + SETTLED);
                if (rd !== rd_expected)
                    mismatch($sformatf("RD = %h at %.3f ns, expected %h", rd, $realtime, rd_expected));
                if (ready !== (!pd_0 && !pd_1))
                    mismatch($sformatf("READY = %b at %.3f ns, expected %b", ready, $realtime, !pd_0 && !pd_1));
                if (dut.sleep_current_ua != ((pd_0 && pd_1 && pd_2) ? dut.SLEEP_UA : 0.0) || !dut.sleep_current_known)
                    mismatch($sformatf("sleep_current_ua = %g, known %b at %.3f ns",
                                       dut.sleep_current_ua, dut.sleep_current_known, $realtime));
            end

            if (cycle % PROGRESS == 0)
                $display("model_tb_random: %0d cycles, %0d mismatches", cycle, mismatches);
        end

        $display("model_tb_random: seed %0d, %0d cycles, %0d reads checked (%0d with a write to the same word), %0d writes, %0d sleeps, %0d refused accesses",
                 seed, cycles, reads, conflicts, writes, sleeps, refused);
        if (dut.warning_count != 0 || dut.violation_count != 0)
            mismatch($sformatf("%0d warnings and %0d timing violations printed", dut.warning_count, dut.violation_count));
        $display("model_random_mismatches = %0d", mismatches);
        if (mismatches != 0)
            $fatal(1, "model_tb_random: %0d mismatches", mismatches);
        $finish;
    end

endmodule
