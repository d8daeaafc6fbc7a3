// blerf8 power-down sequencer

module blerf8_sequencer (
    input  logic        CLK,
    input  logic        PD,
    input  logic [15:0] RDL,
    output logic [15:0] RD,
    output logic        READY,
    output logic        CLAMP,
    output logic        WLE,
    output logic        WLOFF,
    output logic        HOFF,
    output logic        BIASON
);

    logic pd_1, pd_2;

    // Sample PD and its history
    always_ff @(posedge CLK) begin
        pd_1 <= PD;
        pd_2 <= pd_1;
    end

    // Rising-edge outputs
    always_ff @(posedge CLK) begin
        READY  <= !PD && !pd_1;
        CLAMP  <= pd_1 || (PD && pd_2);
        BIASON <= PD && pd_1 && pd_2;
    end

    // Falling-edge outputs
    always_ff @(negedge CLK) begin
        WLE  <= READY;
        HOFF <= pd_1 && pd_2;
    end

    assign WLOFF = !WLE;

    // Gate read data with kit NOR cells, RD = RDL and not CLAMP
    // RDL drives the cell's input inverter, so it must never sit between the
    // rails while asleep. The read latch's output pull-down, gated by CLAMP from
    // VDD, holds RDL at 0 then, and the NOR's two PMOS in series are both off.
    for (genvar i = 0; i < 16; i++) begin : gate
        (* keep *)
        sg13g2_nor2b_1 clamp_gate (
            .Y(RD[i]),
            .A(CLAMP),
            .B_N(RDL[i])
        );
    end

endmodule
