// Power-up sequencer
//
// The sequencer brings the modulator out of power-down in a fixed order:
// the bias is enabled as soon as pd falls, then the phase generator starts,
// the integrators leave reset and ready rises. pd resets every flip-flop
// asynchronously, and its release passes a two-stage synchroniser before a
// three-bit Johnson count of clk rising edges steps through the outputs.
module reslume_sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic run,
    output logic int_rst,
    output logic int_rstb,
    output logic ready
);

    logic [1:0] sync;
    logic [2:0] phase;

    // reset release
    always_ff @(posedge clk or posedge pd) begin
        if (pd) sync <= 2'b00;
        else    sync <= {sync[0], 1'b1};
    end

    // Johnson count 000, 001, 011, 111, 110, 100, held at 100
    // The phase stays 000 until sync[1] rises, so only bit 0 needs the gate.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) phase <= 3'b000;
        else    phase <= {phase[2] | phase[1], phase[0], sync[1] & ~phase[2]};
    end

    // outputs at counts 3, 4 and 5
    assign bias_en  = ~pd;
    assign run      = phase[2];
    assign int_rstb = phase[2] & ~phase[0];
    assign int_rst  = ~int_rstb;
    assign ready    = phase[2] & ~phase[1];

endmodule
