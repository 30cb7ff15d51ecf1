// Reslume chip model
//
// The sequencer RTL, the clock enable of the clock generator and the
// real-number modulator, wired as in the top-level netlist. The enable is set
// by pd and lets a release through only while CLK is low, so the first
// sequencer edge after pd falls is the next CLK rising edge.
module reslume_chip (
    input  logic clk,
    input  logic pd,
    input  real  vin,
    output logic dout,
    output logic ready
);

    logic enable;
    logic clk_seq;
    logic bias_en, preset, presetb, run, int_rst, zero, zerob;

    // clock enable latch
    always_latch begin
        if (pd)        enable = 1'b0;
        else if (!clk) enable = 1'b1;
    end

    assign clk_seq = clk & enable;

    reslume_sequencer sequencer (
        .clk    (clk_seq),
        .pd     (pd),
        .bias_en(bias_en),
        .preset (preset),
        .presetb(presetb),
        .run    (run),
        .int_rst(int_rst),
        .zero   (zero),
        .zerob  (zerob),
        .ready  (ready)
    );

    // phases run only while the generator is started
    reslume_model modulator (
        .clk    (clk & run),
        .run    (run),
        .int_rst(int_rst),
        .vin    (vin),
        .dout   (dout)
    );

endmodule
