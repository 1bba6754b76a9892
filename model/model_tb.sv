// Testbench of the real-number model

`timescale 1ns / 1ps

`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif
`ifndef MODEL_SEED
`define MODEL_SEED 1
`endif

// Icarus cannot pass a string parameter down by name, so the file and seed come as macros
module model_tb;

    localparam real PERIOD_NS = 390.625;
    localparam real PI = 3.14159265358979;

    logic clk = 0;
    logic reset = 1;
    real mic = 0.0;
    logic dout;

    mic_frontend_model #(.PARAMS(`MODEL_PARAMS), .SEED(`MODEL_SEED)) dut (
        .clk(clk), .reset(reset), .mic(mic), .dout(dout));

    always #(PERIOD_NS / 2) clk = ~clk;

    initial begin
        real amplitude, frequency, onset;
        int cycles, settle, fd;
        string path;
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 1e3;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 65536;
        if (!$value$plusargs("settle=%d", settle)) settle = 1024;
        if (!$value$plusargs("onset=%f", onset)) onset = 0.0;
        if (!$value$plusargs("out=%s", path)) $fatal(1, "model_tb: give +out=FILE");
        fd = $fopen(path, "w");
        if (fd == 0) $fatal(1, "model_tb: cannot write %s", path);

        // Hold reset for two cycles
        repeat (2) @(negedge clk);
        reset = 0;

        // Drive MIC between clock edges and record each bit after its edge. The tone
        // starts at step onset, which need not be a whole step, and MIC is quiet before.
        for (int n = 0; n < settle + cycles; n++) begin
            mic = n >= onset ? amplitude * $sin(2.0 * PI * frequency * (n - onset) * PERIOD_NS * 1e-9) : 0.0;
            @(posedge clk);
            @(negedge clk);
            if (n >= settle) $fwrite(fd, "%b", dout);
        end
        $fwrite(fd, "\n");
        $fclose(fd);
        $finish;
    end

endmodule
