// Self-checking sequencer testbench around the chip model
`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 1953.125;
    localparam int  CYCLES = 256;
    localparam real FULL_SCALE = 0.5;

    logic clk = 1'b0;
    logic pd;
    real  vin = 0.0;
    logic dout, ready;
    int   failures = 0;

    reslume_chip chip (.clk(clk), .pd(pd), .vin(vin), .dout(dout), .ready(ready));

    // bench clock, rising edges at k * PERIOD
    initial begin
        #(PERIOD / 2);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2);
            clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    // rising edges counted since the last pd release, and the edge of each step
    int  edges = 0;
    int  run_edge, release_edge, ready_edge;
    real pd_fall, run_time, ready_time;
    always @(posedge clk) edges <= edges + 1;
    always @(posedge chip.run)     begin run_edge = edges; run_time = $realtime; end
    always @(negedge chip.int_rst) release_edge = edges;
    always @(posedge ready)        begin ready_edge = edges; ready_time = $realtime; end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic check_reset_values(input string when);
        if (ready !== 1'b0)                  fail({when, ": READY not low"});
        if (chip.bias_en !== 1'b0)           fail({when, ": bias enable not low"});
        if (chip.run !== 1'b0)               fail({when, ": phases running"});
        if (chip.int_rst !== 1'b1)           fail({when, ": integrators out of reset"});
        if (chip.preset !== 1'b0)            fail({when, ": preset active in power-down"});
        if (chip.zero !== 1'b0)              fail({when, ": outputs shorted in power-down"});
        if (dout !== 1'b0)                   fail({when, ": DOUT not low"});
    endtask

    // READY only with the integrators out of reset and the phases running
    always @(posedge clk or posedge ready) begin
        #0.01;
        if (ready === 1'b1 && (chip.int_rst !== 1'b0 || chip.run !== 1'b1))
            fail("READY high with the integrators in reset or the phases stopped");
    end

    // Release pd, then follow the steps to READY and check each against the
    // rising edges that follow the release. The sequence is given ten periods.
    task automatic release_and_follow(input string what);
        pd = 1'b0;
        pd_fall = $realtime;
        edges = 0;
        run_edge = -1;
        release_edge = -1;
        ready_edge = -1;
        #0.01;
        if (chip.bias_en !== 1'b1) fail({what, ": bias not enabled with the release"});
        if (chip.preset !== 1'b1)  fail({what, ": preset not active after the release"});

        // preset until the phases start, outputs shorted for the period after
        for (int step = 0; step < 10 && ready !== 1'b1; step++) begin
            @(posedge clk);
            #0.01;
            if (chip.preset !== (chip.run !== 1'b1))
                fail({what, ": preset not the inverse of the phases running"});
            if (chip.zero !== (chip.run === 1'b1 && chip.int_rst === 1'b1))
                fail({what, ": outputs shorted outside the first running period"});
            if (chip.presetb !== ~chip.preset || chip.zerob !== ~chip.zero)
                fail({what, ": complementary outputs not complementary"});
        end

        if (run_edge != 2)
            fail($sformatf("%s: phases start on edge %0d after the release, not 2", what, run_edge));
        if (release_edge != 3)
            fail($sformatf("%s: reset released on edge %0d, not 3", what, release_edge));
        if (ready_edge != 4)
            fail($sformatf("%s: READY on edge %0d, not 4", what, ready_edge));
        if (run_edge >= 0 && run_time - pd_fall < PERIOD / 2)
            fail($sformatf("%s: phases start %0.1f ns after the release, under half a period", what,
                           run_time - pd_fall));
        if (ready_edge >= 0 && ready_time - pd_fall > 5 * PERIOD)
            fail($sformatf("%s: READY %0.1f ns after the release, over five periods", what,
                           ready_time - pd_fall));
    endtask

    // release at an offset from a CLK rising edge
    task automatic power_up(input real offset);
        @(posedge clk);
        #(PERIOD + offset);
        check_reset_values("power-down");
        release_and_follow($sformatf("release %0.1f ns after a rising edge", offset));
    endtask

    // ones density over the cycles after READY, DOUT read at CLK rising edges
    task automatic check_density(input real input_fs);
        int  ones = 0;
        real density;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            if (dout === 1'b1) ones++;
            else if (dout !== 1'b0) fail("DOUT unknown after READY");
        end
        density = real'(ones) / CYCLES;
        $display("input %0.2f FS: ones density %0.4f", input_fs, density);
        if (density - (1 + input_fs) / 2 > 0.01 || (1 + input_fs) / 2 - density > 0.01)
            fail($sformatf("ones density %0.4f at %0.2f FS", density, input_fs));
    endtask

    real offsets[] = '{10.0, -3.0, 0.25 * PERIOD, PERIOD / 2 - 1.0, PERIOD / 2 + 1.0, 0.75 * PERIOD, PERIOD - 0.5};

    // pd is driven high after time zero, as the system does at power-on
    initial begin
        #1;
        pd = 1'b1;
        #1;
        check_reset_values("start");

        // releases at several phases of CLK, alternating input signs
        foreach (offsets[index]) begin
            vin = (index % 2 ? -0.5 : 0.5) * FULL_SCALE;
            power_up(offsets[index]);
            check_density(index % 2 ? -0.5 : 0.5);

            // READY falls with pd
            #(PERIOD / 3);
            pd = 1'b1;
            #0.01;
            check_reset_values("pd raised after READY");
        end

        // a 1 us pd pulse restarts the whole sequence
        vin = 0.5 * FULL_SCALE;
        power_up(10.0);
        #(PERIOD / 4);
        pd = 1'b1;
        #0.01;
        check_reset_values("pd pulse");
        #1000;
        release_and_follow("after a 1 us pd pulse");
        check_density(0.5);

        $display("bench_failures = %0d", failures);
        $finish;
    end

    // a hung sequence ends the run by cycle count
    initial begin
        repeat (20000) @(posedge clk);
        fail("sequence hung");
        $display("bench_failures = %0d", failures);
        $finish;
    end

endmodule
