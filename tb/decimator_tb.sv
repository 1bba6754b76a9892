// Decimator testbench around the front-end model

`timescale 1ns / 1ps

`ifndef DECIMATOR_PARAMS
`define DECIMATOR_PARAMS "model/params_tt.txt"
`endif

module decimator_tb #(
    parameter int SEED = 1
);

  localparam real PI = 3.141592653589793;
  localparam real PERIOD_NS = 390.625;
  localparam real AMPLITUDE_V = 0.040;
  localparam real FREQUENCY_HZ = 1000.0;

  localparam int RATIO = 64;
  localparam int TAPS = 3 * (RATIO - 1) + 1;
  localparam int LATENCY = 3;
  localparam int HISTORY = 256;
  localparam longint WORD_MAX = 262143;
  localparam int SHOWN_FAILURES = 10;

  // Schedule in clock cycles
  localparam int RESET_CYCLES = 10;
  localparam int SEGMENT_WORDS = 1100;
  localparam int SECOND_RESET = RESET_CYCLES + SEGMENT_WORDS * RATIO + 23;
  localparam int SECOND_RESET_CYCLES = 7;
  localparam int ONES_START = SECOND_RESET + SECOND_RESET_CYCLES + SEGMENT_WORDS * RATIO;
  localparam int ZEROS_START = ONES_START + 6 * RATIO;
  localparam int STREAM_START = ZEROS_START + 6 * RATIO;
  localparam int LAST_CYCLE = STREAM_START + 6 * RATIO;

  logic               clk = 1'b0;
  logic               model_reset = 1'b1;
  logic               reset = 1'b1;
  logic               din = 1'bx;
  logic               model_bit;
  real                mic = 0.0;
  logic signed [18:0] dout;
  logic               dout_valid;

  int   weight      [TAPS];
  logic taken       [HISTORY];
  int   cycle = 0;
  int   edges = 0;
  int   bits_taken = 0;
  int   last_valid_edge = -1;
  bit   reset_applied = 1'b0;
  int   failures = 0;
  int   outputs = 0;
  int   unknown_bits = 0;

  // Name the model's parameter file by a macro, because Icarus can override a
  // string parameter only with a literal
  mic_frontend_model #(
      .PARAMS(`DECIMATOR_PARAMS),
      .SEED  (SEED)
  ) frontend (
      .clk  (clk),
      .reset(model_reset),
      .mic  (mic),
      .dout (model_bit)
  );

  decimator dut (
      .clk       (clk),
      .reset     (reset),
      .din       (din),
      .dout      (dout),
      .dout_valid(dout_valid)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // Build the sinc3 weights by counting the ways three frame offsets add up
  initial begin
    longint total;
    foreach (weight[k]) weight[k] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++)
        for (int c = 0; c < RATIO; c++)
          weight[a + b + c]++;
    total = 0;
    foreach (weight[k]) total += weight[k];
    if (total != 64 * 64 * 64 || weight[0] != 1 || weight[TAPS - 1] != 1) begin
      $display("decimator_tb: sinc3 weights sum to %0d", total);
      $fatal(1, "decimator_tb: bad reference weights");
    end
  end

  // Drive the stimulus on the falling edge, away from the sampling edge.
  // The decimator takes a bench copy of the model's bit, not the bit itself,
  // because the model may update it in the same time step as the clock edge.
  always @(negedge clk) begin
    logic in_reset;
    in_reset = cycle < RESET_CYCLES
        || (cycle >= SECOND_RESET && cycle < SECOND_RESET + SECOND_RESET_CYCLES);
    model_reset <= cycle < RESET_CYCLES;
    reset <= in_reset;
    mic <= AMPLITUDE_V * $sin(2.0 * PI * FREQUENCY_HZ * $realtime * 1.0e-9);
    if (in_reset) din <= 1'bx;
    else if (cycle >= ONES_START && cycle < ZEROS_START) din <= 1'b1;
    else if (cycle >= ZEROS_START && cycle < STREAM_START) din <= 1'b0;
    else din <= model_bit;

    // Report each segment, then the figures
    if (cycle == SECOND_RESET || cycle == ONES_START || cycle == STREAM_START)
      $display("decimator_tb: cycle %0d, %0d words compared, %0d failures, %0d unknown bits",
               cycle, outputs, failures, unknown_bits);
    if (cycle == LAST_CYCLE) begin
      $display("decimator_tb: done after %0d cycles", cycle);
      $display("failures = %0d", failures);
      $display("outputs = %0d", outputs);
      $display("unknown_bits = %0d", unknown_bits);
      $finish;
    end
    cycle++;
  end

  // Record each bit that the decimator takes
  always @(posedge clk) begin
    if (reset === 1'b1) begin
      reset_applied = 1'b1;
      bits_taken = 0;
      last_valid_edge = -1;
    end else if (reset_applied) begin
      taken[bits_taken%HISTORY] = din;
      bits_taken++;
    end
    edges++;
  end

  // Sum the window that ends at bit last, clipped as the word is
  task automatic reference(input int last, output bit known, output longint expected);
    known = 1'b1;
    expected = 0;
    for (int k = 0; k < TAPS; k++) begin
      logic value;
      value = taken[(last-k)%HISTORY];
      if (value === 1'b1) expected += weight[k];
      else if (value === 1'b0) expected -= weight[k];
      else known = 1'b0;
    end
    if (expected > WORD_MAX) expected = WORD_MAX;
  endtask

  // Check the outputs between sampling edges
  always @(negedge clk) begin
    if (reset_applied) begin
      for (int i = 0; i < 19; i++) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) unknown_bits++;
      if (dout_valid !== 1'b0 && dout_valid !== 1'b1) unknown_bits++;
    end
    if (reset_applied && dout_valid === 1'b1) begin
      int     last;
      bit     known;
      longint expected;

      // Check the word rate
      if (last_valid_edge >= 0 && edges - last_valid_edge != RATIO) begin
        failures++;
        $display("decimator_tb: valid %0d cycles after the one before", edges - last_valid_edge);
      end
      last_valid_edge = edges;

      // Compare once the window holds only bits taken since reset
      last = bits_taken - 1 - LATENCY;
      if (last - (TAPS - 1) >= 0) begin
        reference(last, known, expected);
        outputs++;
        if (!known || longint'(dout) != expected) begin
          failures++;
          if (failures <= SHOWN_FAILURES)
            $display("decimator_tb: cycle %0d word %0d, expected %0d", cycle, dout, expected);
        end
      end
    end
  end

endmodule
