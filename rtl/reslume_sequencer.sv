// Power-up sequencer
//
// The sequencer brings the modulator out of power-down in a fixed order. The
// bias is enabled as soon as pd falls, and the OTA outputs are preset until
// the phase generator starts on the second clock edge. One period later the
// integrators leave reset, and READY rises on the fourth edge. pd resets every
// flip-flop asynchronously, so READY falls at once and any pd pulse restarts
// the whole sequence.
module reslume_sequencer (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic preset,
    output logic presetb,
    output logic run,
    output logic int_rst,
    output logic zero,
    output logic zerob,
    output logic ready
);

    // stage[0] only resynchronises the reset release
    logic [3:0] stage;

    always_ff @(posedge clk or posedge pd) begin
        if (pd) stage <= 4'b0000;
        else    stage <= {stage[2:0], 1'b1};
    end

    assign bias_en = ~pd;
    assign run     = stage[1];
    assign preset  = ~pd & ~stage[1];
    assign presetb = ~preset;
    assign int_rst = ~stage[2];
    assign zero    = stage[1] & ~stage[2];
    assign zerob   = ~zero;
    assign ready   = stage[3];

endmodule
