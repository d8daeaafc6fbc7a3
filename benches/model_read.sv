// Read access of the timed model

`timescale 1ns / 1ps

module model_read;

    localparam real PERIOD = 10.0;
    localparam real LAUNCH = 1.0;
    localparam real SETTLED = 9.5;
    localparam int READS = 8;
    localparam int WAKE_LIMIT = 10;
    localparam logic [3:0] FIRST_ADDRESS = 4'd3;
    localparam logic [3:0] SECOND_ADDRESS = 4'd12;
    localparam logic [15:0] FIRST_WORD = 16'ha5c3;
    localparam logic [15:0] SECOND_WORD = 16'h5a3c;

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

    // Record the first and last RD change after the current read edge
    realtime read_edge = -1.0;
    realtime first_change, last_change;
    int changes = 0;

    always @(rd)
        if (read_edge >= 0.0) begin
            if (changes == 0)
                first_change = $realtime;
            last_change = $realtime;
            changes++;
        end

    int errors = 0;

    task automatic error(string message);
        errors++;
        $display("model_read: error: %s", message);
    endtask

    task automatic at(realtime when);
        if (when < $realtime)
            $fatal(1, "model_read: waits for %.3f ns at %.3f ns", when, $realtime);
        #(when - $realtime);
    endtask

    // Launch one nanosecond after the edge and return the edge that samples the inputs
    task automatic next_cycle(output realtime sampled);
        @(posedge clk);
        sampled = $realtime + PERIOD;
        #(LAUNCH);
    endtask

    initial begin
        realtime sampled, access, shortest;
        logic [15:0] expected;
        int waited;

        // Power up with PD high, then wake
        $display("model_read: power-up and wake");
        repeat (4)
            next_cycle(sampled);
        pd = 1'b0;
        waited = 0;
        while (ready !== 1'b1 && waited < WAKE_LIMIT) begin
            next_cycle(sampled);
            waited++;
        end
        if (ready !== 1'b1)
            $fatal(1, "model_read: READY = %b after %0d edges with PD low", ready, WAKE_LIMIT + 1);

        // Write the two words
        $display("model_read: write %h to word %0d and %h to word %0d",
                 FIRST_WORD, FIRST_ADDRESS, SECOND_WORD, SECOND_ADDRESS);
        we = 1'b1;
        wa = FIRST_ADDRESS;
        wd = FIRST_WORD;
        next_cycle(sampled);
        wa = SECOND_ADDRESS;
        wd = SECOND_WORD;
        next_cycle(sampled);
        we = 1'b0;
        wa = 4'd0;
        wd = 16'h0000;
        re = 1'b1;
        ra = FIRST_ADDRESS;

        // Read them alternately, back to back
        $display("model_read: %0d reads", READS);
        access = 0.0;
        shortest = 1.0e9;
        for (int i = 0; i < READS; i++) begin
            expected = (i % 2 == 0) ? FIRST_WORD : SECOND_WORD;
            at(sampled);
            read_edge = sampled;
            changes = 0;
            at(sampled + LAUNCH);
            if (i == READS - 1) begin
                re = 1'b0;
                ra = 4'd0;
            end else begin
                ra = (i % 2 == 0) ? SECOND_ADDRESS : FIRST_ADDRESS;
            end
            at(sampled + SETTLED);
            if (changes == 0) begin
                error($sformatf("read %0d at %.3f ns: RD did not change", i, sampled));
            end else if (rd !== expected) begin
                error($sformatf("read %0d at %.3f ns: RD = %h, expected %h", i, sampled, rd, expected));
            end else begin
                $display("model_read: read %0d at %.3f ns, RD %h, first change %.3f ns, last %.3f ns",
                         i, sampled, rd, first_change - sampled, last_change - sampled);
                if (last_change - sampled > access)
                    access = last_change - sampled;
                if (first_change - sampled < shortest)
                    shortest = first_change - sampled;
            end
            sampled += PERIOD;
        end
        read_edge = -1.0;

        if (errors != 0)
            $fatal(1, "model_read: %0d reads failed", errors);
        $display("model_access_ns = %.3f", access);
        $display("model_shortest_ns = %.3f", shortest);
        $finish;
    end

endmodule
