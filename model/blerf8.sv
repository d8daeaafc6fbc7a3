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

    // Published windows at the pins
    localparam real PUBLISHED_SETUP_NS = 0.4;
    localparam real PUBLISHED_PD_SETUP_NS = 0.45;
    localparam real PUBLISHED_HOLD_NS = 0.0;
    localparam int RESET_EDGES = 3;

    // Inputs reach the model 2 ps late and are sampled 1 ps after the edge, so that a change
    // at the edge itself is not seen by that edge, as a hold of 0 ns allows.
    localparam real INPUT_DELAY = 0.002;
    localparam real SAMPLE_NS = 0.001;
    localparam real TIME_TOLERANCE = 0.0005;

    // Check the parameter set
`ifdef BLERF8_MISSING_DEFINES
    $error("blerf8: some timing defines are missing. Give every BLERF8_* timing define or none, and make sure blerf8_corners.svh holds a set for the selected corner.");
`else
    if (RD_MIN_NS <= SAMPLE_NS || RD_MAX_NS < RD_MIN_NS) begin : bad_read_delays
        $error("blerf8: RD_MIN_NS must be above 0.001 ns and at most RD_MAX_NS");
    end
    if (READY_NS <= SAMPLE_NS || CLAMP_NS <= SAMPLE_NS) begin : bad_sequencer_delays
        $error("blerf8: READY_NS and CLAMP_NS must be above 0.001 ns");
    end
    if (SETUP_NS + HOLD_NS < 0.0 || PD_SETUP_NS + PD_HOLD_NS < 0.0) begin : bad_windows
        $error("blerf8: a setup and hold window has negative width");
    end
    if (SETUP_NS > PUBLISHED_SETUP_NS || HOLD_NS > PUBLISHED_HOLD_NS) begin : outside_published
        $error("blerf8: the corner's input setup or hold lies outside the published 0.4 ns setup and 0 ns hold");
    end
    if (PD_SETUP_NS > PUBLISHED_PD_SETUP_NS || PD_HOLD_NS > PUBLISHED_HOLD_NS) begin : pd_outside_published
        $error("blerf8: the corner's PD setup or hold lies outside the published 0.45 ns setup and 0 ns hold");
    end
`endif

    // Storage and sequencer flip-flops
    logic [15:0] words [0:15];
    logic p1, p2, clamp, wordline_enable, bias_on;

    real sleep_current_ua = SLEEP_UA;
    bit sleep_current_known = 1'b0;
    int violation_count = 0;
    int warning_count = 0;

    // Delayed inputs, Z taken as X, and their change times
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
    // The XOR with 0 turns a Z into X, so a floating input is never stored or returned as Z.
    always begin
        write_address <= #(INPUT_DELAY) WA ^ 4'h0;
        @(WA);
    end
    always begin
        write_data <= #(INPUT_DELAY) WD ^ 16'h0000;
        @(WD);
    end
    always begin
        write_enable <= #(INPUT_DELAY) WE ^ 1'b0;
        @(WE);
    end
    always begin
        read_address <= #(INPUT_DELAY) RA ^ 4'h0;
        @(RA);
    end
    always begin
        read_enable <= #(INPUT_DELAY) RE ^ 1'b0;
        @(RE);
    end
    always begin
        power_down <= #(INPUT_DELAY) PD ^ 1'b0;
        @(PD);
    end

    // Record when each input moved, and the write address before its last move
    always @(write_address) begin
        write_address_before = write_address_held;
        write_address_held = write_address;
        write_address_changed_before = write_address_changed;
        write_address_changed = $realtime - INPUT_DELAY;
    end
    always @(write_data) write_data_changed = $realtime - INPUT_DELAY;
    always @(write_enable) write_enable_changed = $realtime - INPUT_DELAY;
    always @(read_address) read_address_changed = $realtime - INPUT_DELAY;
    always @(read_enable) read_enable_changed = $realtime - INPUT_DELAY;
    always @(power_down) power_down_changed = $realtime - INPUT_DELAY;

    // State of the current edge
    string instance_name;
    realtime edge_time;
    logic ready_seen, enable_seen;
    logic ready_next, clamp_next, bias_next;
    realtime rd_unknown_from;
    bit power_down_failed, releasing, reset_edge, steps_running;

    // Power-up reset and RD without data
    int reset_count = 0;
    bit reset_met, reset_warned, rd_void, asleep_reported;

    initial begin
        instance_name = $sformatf("%m");
        RD = 'x;
        READY = 'x;
    end

    function automatic logic merge(logic a, logic b);
        return (a === b) ? a : 1'bx;
    endfunction

    // Test a recorded change against the published window of the current edge
    function automatic bit inside_window(realtime changed, real setup);
        return changed > edge_time - setup + TIME_TOLERANCE;
    endfunction

    // Inputs may change at the edge, so every change inside the window is a setup violation
    task automatic report(string name, realtime changed);
        violation_count++;
        $display("%s: setup violation on %s, changed at %.3f ns, CLK rise at %.3f ns",
                 instance_name, name, changed, edge_time);
    endtask

    task automatic warn_reset(string cause);
        if (reset_warned)
            return;
        reset_warned = 1'b1;
        warning_count++;
        $display("%s: warning: power-up reset not met at the CLK rise at %.3f ns (%s). READY and RD stay unknown until PD is sampled high at %0d rising edges in a row.",
                 instance_name, edge_time, cause, RESET_EDGES);
    endtask

    // Words that a write may have reached
    function automatic logic [15:0] reachable(logic [3:0] address, bit address_failed);
        if ($isunknown(address))
            return 16'hffff;
        if (!address_failed)
            return 16'h0001 << address;
        if ($isunknown(write_address_before) || inside_window(write_address_changed_before, PUBLISHED_SETUP_NS))
            return 16'hffff;
        return (16'h0001 << address) | (16'h0001 << write_address_before);
    endfunction

    task automatic unknown_words(logic [15:0] reached);
        for (int word = 0; word < 16; word++)
            if (reached[word])
                words[word] = 'x;
    endtask

    // Sleep current and its known flag, since a real cannot hold X
    task automatic update_current;
        if (bias_on === 1'bx) begin
            sleep_current_ua = SLEEP_UA;
            if (sleep_current_known && reset_met) begin
                warning_count++;
                $display("%s: warning: sleep current unknown from %.3f ns, the bias state is unknown",
                         instance_name, $realtime);
            end
            sleep_current_known = 1'b0;
        end else begin
            sleep_current_ua = (bias_on === 1'b1) ? SLEEP_UA : 0.0;
            sleep_current_known = 1'b1;
        end
        if (bias_on === 1'b1 && !asleep_reported) begin
            asleep_reported = 1'b1;
            $display("%s: asleep at %.3f ns, corner %s, sleep current %g uA",
                     instance_name, $realtime, CORNER, SLEEP_UA);
        end
    endtask

    // Step p1, p2 and the next outputs from one PD sample
    task automatic step_sequencer(logic sample);
        ready_next = !sample && !p1;
        clamp_next = p1 || (sample && p2);
        bias_next = sample && p1 && p2;
        releasing = (clamp !== 1'b0 && clamp_next === 1'b0) || (clamp === 1'b1 && clamp_next === 1'bx);
        p2 = p1;
        p1 = sample;
    endtask

    // Make RD unknown after a delay, and note the earliest such time of this edge
    task automatic flag_rd(real delay);
        if ($realtime + delay < rd_unknown_from)
            rd_unknown_from = $realtime + delay;
        RD <= #(delay) 'x;
    endtask

    // Count the PD samples of the power-up reset
    task automatic count_reset(logic sample, logic issued);
        if (reset_met)
            return;
        reset_count = (sample === 1'b1) ? reset_count + 1 : 0;
        if (issued !== 1'b0)
            warn_reset("an access");
        else if (sample === 1'b0)
            warn_reset("PD low");
        if (reset_count >= RESET_EDGES) begin
            reset_met = 1'b1;
            reset_edge = 1'b1;
        end
    endtask

    // Sample PD, unknown if it moved inside its window, and step the sequencer
    task automatic sample_power_down;
        logic sample;
        sample = power_down;
        if (inside_window(power_down_changed, PUBLISHED_PD_SETUP_NS)) begin
            report("PD", power_down_changed);
            power_down_failed = 1'b1;
            sample = 1'bx;
            flag_rd(RD_MIN_NS - SAMPLE_NS);
            flag_rd(RD_MAX_NS - SAMPLE_NS);
        end
        count_reset(sample, write_enable || read_enable);
        step_sequencer(sample);
    endtask

    // Sample the access inputs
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
        if (inside_window(write_enable_changed, PUBLISHED_SETUP_NS)) begin
            report("WE", write_enable_changed);
            writing = 1'bx;
        end
        if (inside_window(read_enable_changed, PUBLISHED_SETUP_NS)) begin
            report("RE", read_enable_changed);
            reading = 1'bx;
        end
        if (writing !== 1'b0 && inside_window(write_address_changed, PUBLISHED_SETUP_NS)) begin
            report("WA", write_address_changed);
            address_failed = 1'b1;
        end
        if (writing !== 1'b0 && inside_window(write_data_changed, PUBLISHED_SETUP_NS)) begin
            report("WD", write_data_changed);
            data_failed = 1'b1;
        end
        if (reading !== 1'b0 && inside_window(read_address_changed, PUBLISHED_SETUP_NS)) begin
            report("RA", read_address_changed);
            read_failed = 1'b1;
        end
        if (writing === 1'b0 && reading === 1'b0)
            return;

        // Take RD out of service for any access that may have been refused
        accepted = ready_seen && enable_seen;
        if (reading !== 1'b0 || accepted !== 1'b1)
            flag_rd(RD_MIN_NS - SAMPLE_NS);
        if (accepted !== 1'b1)
            rd_void = 1'b1;
        else if (reading === 1'b1)
            rd_void = 1'b0;
        if (accepted === 1'b0)
            return;

        reached = (writing !== 1'b0) ? reachable(write_address, address_failed) : 16'h0000;

        if (reading !== 1'b0) begin
            if (accepted === 1'b1 && reading === 1'b1 && !read_failed && !power_down_failed
                    && !$isunknown(read_address) && !reached[read_address])
                data = words[read_address];
            else
                data = 'x;
            RD <= #(RD_MAX_NS - SAMPLE_NS) data;
        end

        if (writing !== 1'b0) begin
            if (accepted === 1'b1 && writing === 1'b1 && !address_failed && !data_failed
                    && !$isunknown(write_address))
                words[write_address] = write_data;
            else
                unknown_words(reached);
        end
    endtask

    // Drive READY, bias_on and the sleep current, READY unknown until the reset is met
    task automatic update_outputs;
        READY = reset_met ? ready_next : 1'bx;
        bias_on = bias_next;
        update_current();
    endtask

    // Leave RD without data when the clamp may have released the read latches
    task automatic release_clamp;
        if (releasing && reset_met) begin
            RD <= 'x;
            rd_void = 1'b1;
        end
    endtask

    // Clamp RD when the clamp comes on, and on the edge that meets the reset, unless RD holds no data
    task automatic update_clamp;
        logic clamp_before;
        clamp_before = clamp;
        clamp = clamp_next;
        if (!reset_met)
            return;
        if (clamp === 1'bx)
            RD <= 'x;
        else if (clamp === 1'b1 && (clamp_before !== 1'b1 || reset_edge))
            RD <= (rd_void || $realtime >= rd_unknown_from - TIME_TOLERANCE) ? 16'hxxxx : 16'h0000;
    endtask

    // Steps of each edge
    localparam int STEPS = 4;
    localparam int STEP_SAMPLE = 0;
    localparam int STEP_OUTPUTS = 1;
    localparam int STEP_RELEASE = 2;
    localparam int STEP_CLAMP = 3;

    real step_offset [0:STEPS-1];
    int step_order [0:STEPS-1];

    // Sort the steps by offset from the edge, keeping ties in list order
    initial begin : order_steps
        step_offset[STEP_SAMPLE] = SAMPLE_NS;
        step_offset[STEP_OUTPUTS] = READY_NS;
        step_offset[STEP_RELEASE] = (READY_NS < CLAMP_NS) ? READY_NS : CLAMP_NS;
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
    end

    // Make everything that an unknown edge may have clocked unknown
    int unknown_edges = 0;

    task automatic unknown_edge;
        logic sample, clamp_phantom, bias_phantom;
        unknown_edges++;
        warning_count++;
        $display("%s: warning: unknown CLK edge at %.3f ns, RD and READY unknown", instance_name, $realtime);
        sample = power_down;

        // Keep a flip-flop only where a real edge would not change it
        if (steps_running) begin
            p1 = 1'bx;
            p2 = 1'bx;
            clamp = 1'bx;
            bias_on = 1'bx;
        end else begin
            clamp_phantom = p1 || (sample && p2);
            bias_phantom = sample && p1 && p2;
            p2 = merge(p2, p1);
            p1 = merge(p1, sample);
            clamp = merge(clamp, clamp_phantom);
            bias_on = merge(bias_on, bias_phantom);
        end
        update_current();
        READY = 1'bx;

        // Override any read still on its way as well
        RD = 'x;
        RD <= #(RD_MAX_NS) 'x;
        if (reset_met)
            rd_void = 1'b1;
        else
            reset_count = 0;
        if (write_enable !== 1'b0)
            unknown_words(reachable(write_address, 1'b0));
    endtask

    // Classify each CLK change, Z taken as X
    logic clock_level;
    event clock_rise;

    // Take the level at time 0 once more after the initialisers, and ignore unknown edges at time 0
    initial begin
        clock_level = CLK ^ 1'b0;
        #0 clock_level = CLK ^ 1'b0;
    end

    always @(CLK) begin : clock_watch
        logic level;
        level = CLK ^ 1'b0;
        if (level !== clock_level) begin
            if (clock_level === 1'b0 && level === 1'b1)
                -> clock_rise;
            else if (clock_level !== 1'b1 && level !== 1'b0 && $realtime > 0.0)
                unknown_edge();
            if (clock_level === 1'b1 && level === 1'b0)
                wordline_enable = READY;
            else if (clock_level !== 1'b0 && level !== 1'b1)
                wordline_enable = merge(wordline_enable, READY);
            clock_level = level;
        end
    end

    // Run the steps of a rising edge at their offsets, and stop after an unknown edge
    always @(clock_rise) begin : edge_steps
        real elapsed;
        int unknown_before;

        edge_time = $realtime;
        ready_seen = READY;
        enable_seen = wordline_enable;
        power_down_failed = 1'b0;
        reset_edge = 1'b0;
        rd_unknown_from = 1.0e12;
        unknown_before = unknown_edges;
        steps_running = 1'b1;

        elapsed = 0.0;
        for (int i = 0; i < STEPS; i++) begin
            #(step_offset[step_order[i]] - elapsed);
            elapsed = step_offset[step_order[i]];
            if (unknown_edges != unknown_before)
                break;
            case (step_order[i])
                STEP_SAMPLE: begin
                    sample_power_down();
                    access();
                end
                STEP_OUTPUTS: update_outputs();
                STEP_RELEASE: release_clamp();
                STEP_CLAMP: update_clamp();
            endcase
        end
        steps_running = 1'b0;
    end

endmodule
