// Chip model at a DC input with the density bench's clock and PD release
`timescale 1ns / 1ps

module agreement_tb;

    localparam real PERIOD = 1953.125;
    localparam real FIRST_RISE = 1000.0;
    // PD crosses mid-supply halfway along its 5 ns ramp from 1010 ns
    localparam real PD_FALL = 1012.5;
    localparam real FULL_SCALE = 0.5;

    logic clk = 1'b0;
    logic pd;
    real  vin;
    real  input_fs;
    int   cycles;
    logic dout, ready;

    reslume_chip chip (.clk(clk), .pd(pd), .vin(vin), .dout(dout), .ready(ready));

    initial begin
        #(FIRST_RISE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial begin
        int ones = 0;

        if (!$value$plusargs("input_fs=%f", input_fs) || !$value$plusargs("cycles=%d", cycles)) begin
            $display("ERROR: +input_fs and +cycles are needed");
            $finish;
        end
        vin = input_fs * FULL_SCALE;
        #1 pd = 1'b1;
        #(PD_FALL - 1) pd = 1'b0;

        // READY within twenty periods, then DOUT read at the rising edges after it
        fork
            @(posedge ready);
            #(20 * PERIOD);
        join_any
        disable fork;
        if (ready !== 1'b1) begin
            $display("ERROR: no READY");
            $finish;
        end
        $display("ready_us = %0.4f", $realtime / 1000.0);
        repeat (cycles) begin
            @(posedge clk);
            if (dout === 1'b1) ones++;
            else if (dout !== 1'b0) begin
                $display("ERROR: DOUT unknown at %0.1f ns", $realtime);
                $finish;
            end
        end
        $display("ones = %0d", ones);
        $finish;
    end

endmodule
