// Reset test of the sequencer: no output may be unknown while pd is high or after
`timescale 1ns / 1ps

module sequencer_reset_tb;

    localparam real PERIOD = 1953.125;

    logic clk = 1'b0;
    logic pd;
    logic bias_en, preset, presetb, run, int_rst, zero, zerob, ready;
    int   unknown = 0;
    int   samples = 0;

    reslume_sequencer dut (
        .clk(clk), .pd(pd), .bias_en(bias_en), .preset(preset), .presetb(presetb),
        .run(run), .int_rst(int_rst), .zero(zero), .zerob(zerob), .ready(ready)
    );

    // The flip-flops power up unknown and pd is undriven for the first
    // nanoseconds, as at power-on. The clock runs in power-down, as the bench
    // clock does.
    initial forever begin
        #(PERIOD / 2) clk = ~clk;
    end

    task automatic sample(input string when);
        logic [7:0] outputs;
        outputs = {bias_en, preset, presetb, run, int_rst, zero, zerob, ready};
        samples++;
        foreach (outputs[bit_index])
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknown++;
                $display("UNKNOWN at %0.1f ns (%s): outputs %b", $realtime, when, outputs);
            end
    endtask

    initial begin
        #5 pd = 1'b1;
        #1 sample("pd raised");

        // while pd is high, across clock edges
        repeat (16) #(PERIOD / 8) sample("pd high");

        // after the release, every eighth of a period for ten periods
        pd = 1'b0;
        repeat (80) #(PERIOD / 8) sample("after release");

        // pd again, then a short pulse
        pd = 1'b1;
        repeat (8) #(PERIOD / 8) sample("pd high again");
        pd = 1'b0;
        #(3 * PERIOD + 0.3 * PERIOD);
        pd = 1'b1;
        #10 sample("short pd pulse");
        pd = 1'b0;
        repeat (80) #(PERIOD / 8) sample("after the short pulse");

        $display("samples = %0d", samples);
        $display("reset_unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
