// blerf8 timed model

`timescale 1ns / 1ps

// Take the corner set from the generated file unless the command line gives one
`ifndef BLERF8_RD_MAX_NS
`ifdef BLERF8_RD_MIN_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_READY_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_CLAMP_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_SETUP_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_HOLD_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_PD_SETUP_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_PD_HOLD_NS
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_SLEEP_UA
`define BLERF8_PARTIAL_DEFINES
`endif
`ifdef BLERF8_CORNER
`define BLERF8_PARTIAL_DEFINES
`endif
`ifndef BLERF8_PARTIAL_DEFINES
`include "blerf8_corners.svh"
`endif
`endif

// Fill every missing value with a placeholder so the module parses, then stop in elaboration
`ifndef BLERF8_RD_MIN_NS
`define BLERF8_RD_MIN_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_RD_MAX_NS
`define BLERF8_RD_MAX_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_READY_NS
`define BLERF8_READY_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_CLAMP_NS
`define BLERF8_CLAMP_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_SETUP_NS
`define BLERF8_SETUP_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_HOLD_NS
`define BLERF8_HOLD_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_PD_SETUP_NS
`define BLERF8_PD_SETUP_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_PD_HOLD_NS
`define BLERF8_PD_HOLD_NS 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_SLEEP_UA
`define BLERF8_SLEEP_UA 0.0
`define BLERF8_MISSING_DEFINES
`endif
`ifndef BLERF8_CORNER
`define BLERF8_CORNER "none"
`define BLERF8_MISSING_DEFINES
`endif

module blerf8 #(
    parameter real RD_MIN_NS = `BLERF8_RD_MIN_NS,
    parameter real RD_MAX_NS = `BLERF8_RD_MAX_NS,
    parameter real READY_NS = `BLERF8_READY_NS,
    parameter real CLAMP_NS = `BLERF8_CLAMP_NS,
    parameter real SETUP_NS = `BLERF8_SETUP_NS,
    parameter real HOLD_NS = `BLERF8_HOLD_NS,
    parameter real PD_SETUP_NS = `BLERF8_PD_SETUP_NS,
    parameter real PD_HOLD_NS = `BLERF8_PD_HOLD_NS,
    parameter real SLEEP_UA = `BLERF8_SLEEP_UA,
    parameter CORNER = `BLERF8_CORNER
) (
`ifdef USE_POWER_PINS
    inout  wire         VDD,
    inout  wire         VSS,
`endif
    input  wire         CLK,
    input  wire  [3:0]  WA,
    input  wire  [15:0] WD,
    input  wire         WE,
    input  wire  [3:0]  RA,
    input  wire         RE,
    input  wire         PD,
    output logic [15:0] RD,
    output logic        READY
);

    // Check the parameter set
`ifdef BLERF8_MISSING_DEFINES
    $error("blerf8: some timing defines are missing. Give every BLERF8_* timing define or none, and make sure blerf8_corners.svh holds a set for the selected corner.");
`else
    if (RD_MIN_NS <= 0.0 || RD_MAX_NS < RD_MIN_NS) begin : bad_read_delays
        $error("blerf8: RD_MIN_NS must be above 0 and at most RD_MAX_NS");
    end
    if (READY_NS <= 0.0 || CLAMP_NS <= 0.0) begin : bad_sequencer_delays
        $error("blerf8: READY_NS and CLAMP_NS must be above 0");
    end
    if (SETUP_NS + HOLD_NS < 0.0 || PD_SETUP_NS + PD_HOLD_NS < 0.0) begin : bad_windows
        $error("blerf8: a setup and hold window has negative width");
    end
    if (HOLD_NS > RD_MIN_NS) begin : bad_hold
        $error("blerf8: HOLD_NS must not exceed RD_MIN_NS");
    end
`endif

    // Sample point of each input group
    // A negative hold closes the window before the edge. The inputs are then delayed by
    // the hold so the edge samples the value the latch holds, not the one after the window.
    localparam real ACCESS_INPUT_DELAY = (HOLD_NS < 0.0) ? -HOLD_NS : 0.0;
    localparam real ACCESS_WINDOW_CLOSE = (HOLD_NS > 0.0) ? HOLD_NS : 0.0;
    localparam real PD_INPUT_DELAY = (PD_HOLD_NS < 0.0) ? -PD_HOLD_NS : 0.0;
    localparam real PD_WINDOW_CLOSE = (PD_HOLD_NS > 0.0) ? PD_HOLD_NS : 0.0;
    localparam real TIME_TOLERANCE = 0.0005;

    // Storage and sequencer flip-flops
    logic [15:0] words [0:15];
    logic p1, p2, clamp, wordline_enable, bias_on;

    real sleep_current_ua = 0.0;
    int violation_count = 0;

    // Delayed inputs and their change times
    logic [3:0]  write_address, read_address;
    logic [15:0] write_data;
    logic        write_enable, read_enable, power_down;

    logic [3:0] write_address_held, write_address_before;
    realtime write_address_changed = -1.0e9;
    realtime write_address_changed_before = -1.0e9;
    realtime write_data_changed = -1.0e9;
    realtime write_enable_changed = -1.0e9;
    realtime read_address_changed = -1.0e9;
    realtime read_enable_changed = -1.0e9;
    realtime power_down_changed = -1.0e9;

    // Copy each input once at time 0 as well, since a value set by an initialiser makes no event
    always begin
        write_address <= #(ACCESS_INPUT_DELAY) WA;
        @(WA);
    end
    always begin
        write_data <= #(ACCESS_INPUT_DELAY) WD;
        @(WD);
    end
    always begin
        write_enable <= #(ACCESS_INPUT_DELAY) WE;
        @(WE);
    end
    always begin
        read_address <= #(ACCESS_INPUT_DELAY) RA;
        @(RA);
    end
    always begin
        read_enable <= #(ACCESS_INPUT_DELAY) RE;
        @(RE);
    end
    always begin
        power_down <= #(PD_INPUT_DELAY) PD;
        @(PD);
    end

    // Record when each input moved, and the write address before its last move
    always @(write_address) begin
        write_address_before = write_address_held;
        write_address_held = write_address;
        write_address_changed_before = write_address_changed;
        write_address_changed = $realtime - ACCESS_INPUT_DELAY;
    end
    always @(write_data) write_data_changed = $realtime - ACCESS_INPUT_DELAY;
    always @(write_enable) write_enable_changed = $realtime - ACCESS_INPUT_DELAY;
    always @(read_address) read_address_changed = $realtime - ACCESS_INPUT_DELAY;
    always @(read_enable) read_enable_changed = $realtime - ACCESS_INPUT_DELAY;
    always @(power_down) power_down_changed = $realtime - PD_INPUT_DELAY;

    // State of the current edge
    string instance_name;
    realtime edge_time;
    logic ready_seen, enable_seen;
    logic p1_before, p2_before;
    logic ready_next, clamp_next, bias_next;
    realtime rd_unknown_from;
    bit power_down_failed, asleep_reported;

    initial begin
        instance_name = $sformatf("%m");
        RD = 'x;
        READY = 'x;
    end

    // Test a recorded change against the window of the current edge
    function automatic bit inside_window(realtime changed, real setup);
        return changed > edge_time - setup + TIME_TOLERANCE;
    endfunction

    // Name the side of the window that the change lies nearer to
    task automatic report(string name, realtime changed, real setup, real hold);
        string side;
        if (changed < edge_time + (hold - setup) / 2.0)
            side = "setup";
        else
            side = "hold";
        violation_count++;
        $display("%s: %s violation on %s, changed at %.3f ns, CLK rise at %.3f ns",
                 instance_name, side, name, changed, edge_time);
    endtask

    // Words that a write may have reached
    function automatic logic [15:0] reachable(logic [3:0] address, bit address_failed);
        if ($isunknown(address))
            return 16'hffff;
        if (!address_failed)
            return 16'h0001 << address;
        if ($isunknown(write_address_before) || inside_window(write_address_changed_before, SETUP_NS))
            return 16'hffff;
        return (16'h0001 << address) | (16'h0001 << write_address_before);
    endfunction

    // Step p1, p2 and the next outputs from one PD sample
    task automatic step_sequencer(logic sample);
        ready_next = !sample && !p1_before;
        clamp_next = p1_before || (sample && p2_before);
        bias_next = sample && p1_before && p2_before;
        p1 = sample;
        p2 = p1_before;
    endtask

    // Drive READY, bias_on and the sleep current
    task automatic update_outputs;
        READY = ready_next;
        bias_on = bias_next;
        sleep_current_ua = (bias_on === 1'b1) ? SLEEP_UA : 0.0;
        if (bias_on === 1'b1 && !asleep_reported) begin
            asleep_reported = 1'b1;
            $display("%s: asleep at %.3f ns, corner %s, sleep current %g uA",
                     instance_name, $realtime, CORNER, SLEEP_UA);
        end
    endtask

    // Clamp RD when the clamp rises, unless this edge has already made RD unknown
    task automatic update_clamp;
        logic clamp_before;
        clamp_before = clamp;
        clamp = clamp_next;
        if (clamp === 1'bx)
            RD <= 'x;
        else if (clamp === 1'b1 && clamp_before !== 1'b1 && $realtime < rd_unknown_from - TIME_TOLERANCE)
            RD <= '0;
    endtask

    // Make RD unknown after a delay, and note the earliest such time of this edge
    task automatic flag_rd(real delay);
        if ($realtime + delay < rd_unknown_from)
            rd_unknown_from = $realtime + delay;
        RD <= #(delay) 'x;
    endtask

    // Treat PD as unknown at this edge if it moved inside its window
    task automatic check_power_down;
        real rd_first, rd_last;
        if (!inside_window(power_down_changed, PD_SETUP_NS))
            return;
        report("PD", power_down_changed, PD_SETUP_NS, PD_HOLD_NS);
        power_down_failed = 1'b1;
        step_sequencer(1'bx);
        if (READY_NS < PD_WINDOW_CLOSE)
            update_outputs();
        if (CLAMP_NS < PD_WINDOW_CLOSE)
            update_clamp();
        rd_first = (RD_MIN_NS > PD_WINDOW_CLOSE) ? RD_MIN_NS - PD_WINDOW_CLOSE : 0.0;
        rd_last = (RD_MAX_NS > PD_WINDOW_CLOSE) ? RD_MAX_NS - PD_WINDOW_CLOSE : 0.0;
        flag_rd(rd_first);
        flag_rd(rd_last);
    endtask

    // Sample the access inputs at the close of their window
    task automatic access;
        logic writing, reading, accepted;
        bit address_failed, data_failed, read_failed;
        logic [15:0] reached, data;

        address_failed = 1'b0;
        data_failed = 1'b0;
        read_failed = 1'b0;

        // Check the enables always, addresses and data only where their port is used
        writing = write_enable;
        reading = read_enable;
        if (inside_window(write_enable_changed, SETUP_NS)) begin
            report("WE", write_enable_changed, SETUP_NS, HOLD_NS);
            writing = 1'bx;
        end
        if (inside_window(read_enable_changed, SETUP_NS)) begin
            report("RE", read_enable_changed, SETUP_NS, HOLD_NS);
            reading = 1'bx;
        end
        if (writing !== 1'b0 && inside_window(write_address_changed, SETUP_NS)) begin
            report("WA", write_address_changed, SETUP_NS, HOLD_NS);
            address_failed = 1'b1;
        end
        if (writing !== 1'b0 && inside_window(write_data_changed, SETUP_NS)) begin
            report("WD", write_data_changed, SETUP_NS, HOLD_NS);
            data_failed = 1'b1;
        end
        if (reading !== 1'b0 && inside_window(read_address_changed, SETUP_NS)) begin
            report("RA", read_address_changed, SETUP_NS, HOLD_NS);
            read_failed = 1'b1;
        end
        if (writing === 1'b0 && reading === 1'b0)
            return;

        // Flag RD for a read, and for any access that may have been refused
        accepted = ready_seen && enable_seen;
        if (reading !== 1'b0 || accepted !== 1'b1)
            flag_rd(RD_MIN_NS - ACCESS_WINDOW_CLOSE);
        if (accepted === 1'b0)
            return;

        reached = (writing !== 1'b0) ? reachable(write_address, address_failed) : 16'h0000;

        if (reading !== 1'b0) begin
            if (accepted === 1'b1 && reading === 1'b1 && !read_failed && !power_down_failed
                    && !$isunknown(read_address) && !reached[read_address])
                data = words[read_address];
            else
                data = 'x;
            RD <= #(RD_MAX_NS - ACCESS_WINDOW_CLOSE) data;
        end

        if (writing !== 1'b0) begin
            if (accepted === 1'b1 && writing === 1'b1 && !address_failed && !data_failed
                    && !$isunknown(write_address))
                words[write_address] = write_data;
            else
                for (int word = 0; word < 16; word++)
                    if (reached[word])
                        words[word] = 'x;
        end
    endtask

    // Steps of each edge
    localparam int STEPS = 4;
    localparam int STEP_POWER_DOWN = 0;
    localparam int STEP_ACCESS = 1;
    localparam int STEP_OUTPUTS = 2;
    localparam int STEP_CLAMP = 3;

    real step_offset [0:STEPS-1];
    int step_order [0:STEPS-1];

    // Sort the steps by offset from the edge, keeping ties in list order
    task automatic order_steps;
        step_offset[STEP_POWER_DOWN] = PD_WINDOW_CLOSE;
        step_offset[STEP_ACCESS] = ACCESS_WINDOW_CLOSE;
        step_offset[STEP_OUTPUTS] = READY_NS;
        step_offset[STEP_CLAMP] = CLAMP_NS;
        for (int i = 0; i < STEPS; i++) begin
            int j;
            j = i;
            while (j > 0 && step_offset[step_order[j-1]] > step_offset[i]) begin
                step_order[j] = step_order[j-1];
                j--;
            end
            step_order[j] = i;
        end
    endtask

    // Step the sequencer at the edge, then run the other steps at their offsets
    always @(posedge CLK) begin : edge_steps
        real elapsed;

        edge_time = $realtime;
        ready_seen = READY;
        enable_seen = wordline_enable;
        power_down_failed = 1'b0;
        rd_unknown_from = 1.0e12;
        p1_before = p1;
        p2_before = p2;
        step_sequencer(power_down);
        order_steps();

        elapsed = 0.0;
        for (int i = 0; i < STEPS; i++) begin
            #(step_offset[step_order[i]] - elapsed);
            elapsed = step_offset[step_order[i]];
            case (step_order[i])
                STEP_POWER_DOWN: check_power_down();
                STEP_ACCESS: access();
                STEP_OUTPUTS: update_outputs();
                STEP_CLAMP: update_clamp();
            endcase
        end
    end

    always @(negedge CLK)
        wordline_enable = READY;

endmodule
