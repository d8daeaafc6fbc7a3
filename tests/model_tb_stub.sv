// Stand-in model with known read timing and deliberate read faults

`timescale 1ns / 1ps

// Choose the case with MODEL_STUB (1 to 5)
`ifndef MODEL_STUB
`define MODEL_STUB 1
`endif

module blerf8 (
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

    localparam int FAULTY_READ = 3;

    logic [15:0] words [0:15];
    int reads = 0;

    initial begin
        RD = 16'h0000;
        READY = 1'b0;
    end

    always @(posedge CLK) begin : step
        bit slow;
        real first, last;
        logic [15:0] data;

        if (WE && READY)
            words[WA] = WD;

        if (RE && READY) begin
            data = words[RA];

            // Alternate fast and slow reads, odd reads slow in case 1 and even reads in case 2
            slow = (reads % 2 == 1) ^ (`MODEL_STUB == 2);
            first = slow ? 1.5 : 1.0;
            last = slow ? 3.0 : 2.0;

            // Flip a bit, leave RD unknown or leave it unchanged on one read (cases 3, 4 and 5)
            if (reads == FAULTY_READ && `MODEL_STUB == 3)
                data = data ^ 16'h0100;
            if (reads == FAULTY_READ && `MODEL_STUB == 4)
                data = 'x;
            if (!(reads == FAULTY_READ && `MODEL_STUB == 5)) begin
                RD <= #(first) 'x;
                RD <= #(last) data;
            end
            reads++;
        end

        READY <= #(0.5) !PD;
    end

endmodule
