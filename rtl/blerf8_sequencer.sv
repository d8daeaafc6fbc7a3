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
    logic clamp_n;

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

    assign WLOFF   = !WLE;
    assign clamp_n = !CLAMP;

    // Gate read data with kit AND cells
    // The clamp goes to input B because its NMOS sits at VSS, so a read-latch
    // output left between the rails while asleep draws no crowbar current.
    for (genvar i = 0; i < 16; i++) begin : gate
        (* keep *)
        sg13g2_and2_2 clamp_gate (
            .X(RD[i]),
            .A(RDL[i]),
            .B(clamp_n)
        );
    end

endmodule
