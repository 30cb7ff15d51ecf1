`timescale 1ns/1fs

// Testbench of the real-number model: sine or DC input, bitstream to a file
module reslume_model_tb;

    localparam real PERIOD_NS = 1953.125;
    localparam real PI = 3.14159265358979;

    logic clk = 1'b0;
    logic run = 1'b1;
    logic int_rst = 1'b1;
    real vin = 0.0;
    logic dout;

    real amplitude, offset;
    integer tone_cycles, record, settle, reset_cycles;
    string bits_path;
    integer bits_file;
    integer cycle, written;

    reslume_model dut (.clk, .run, .int_rst, .vin, .dout);

    always #(PERIOD_NS / 2.0) clk = ~clk;

    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "plusarg +amplitude missing");
        if (!$value$plusargs("dc=%f", offset)) $fatal(1, "plusarg +dc missing");
        if (!$value$plusargs("tone_cycles=%d", tone_cycles)) $fatal(1, "plusarg +tone_cycles missing");
        if (!$value$plusargs("record=%d", record)) $fatal(1, "plusarg +record missing");
        if (!$value$plusargs("settle=%d", settle)) $fatal(1, "plusarg +settle missing");
        if (!$value$plusargs("reset_cycles=%d", reset_cycles)) $fatal(1, "plusarg +reset_cycles missing");
        if (!$value$plusargs("bits=%s", bits_path)) $fatal(1, "plusarg +bits missing");
        bits_file = $fopen(bits_path, "w");
        if (bits_file == 0) $fatal(1, "cannot write %s", bits_path);
        cycle = -reset_cycles;
        written = 0;
    end

    // Cycle 0 starts at the rising edge that releases the reset. The bit
    // decided at the falling edge of cycle n is read at rising edge n + 1.
    always @(posedge clk) begin
        if (cycle > settle && written < record) begin
            $fwrite(bits_file, "%b", dout);
            written = written + 1;
            if (written % 64 == 0) $fwrite(bits_file, "\n");
        end
        if (written == record) begin
            $fwrite(bits_file, "\n");
            $fclose(bits_file);
            $finish;
        end
        if (cycle == 0) int_rst <= 1'b0;
        vin <= offset + amplitude * $sin(2.0 * PI * tone_cycles * (cycle - settle) / record);
        cycle = cycle + 1;
    end

endmodule
