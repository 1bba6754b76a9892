// Sinc3 decimator by 64

// The word is two's complement, but its port is declared without 'signed',
// which the stock flow's netlist reader refuses on a port.
module decimator (
    input  logic        clk,
    input  logic        reset,
    input  logic        din,
    output logic [18:0] dout,
    output logic        dout_valid
);

  // Every register is 20 bits wide and wraps. A word spans -2^18 to +2^18, which
  // 20 bits hold exactly, so the integrators' wraps cancel in the combs.
  localparam int WIDTH = 20;
  localparam logic signed [WIDTH-1:0] WORD_MAX = 20'sd262143;

  logic        [5:0]       phase;
  logic signed [WIDTH-1:0] step;
  logic signed [WIDTH-1:0] integrator1, integrator2, integrator3;
  logic signed [WIDTH-1:0] delay1, delay2, delay3;
  logic signed [WIDTH-1:0] difference1, difference2, difference3;

  // Map 1 to +1 and 0 to -1
  assign step = {{(WIDTH - 1) {~din}}, 1'b1};

  // Integrate at the bit rate
  always_ff @(posedge clk) begin
    if (reset) begin
      integrator1 <= '0;
      integrator2 <= '0;
      integrator3 <= '0;
    end else begin
      integrator1 <= integrator1 + step;
      integrator2 <= integrator2 + integrator1;
      integrator3 <= integrator3 + integrator2;
    end
  end

  // Count the bits of a frame
  always_ff @(posedge clk) begin
    if (reset) phase <= '0;
    else phase <= phase + 6'd1;
  end

  // Differentiate at the word rate
  assign difference1 = integrator3 - delay1;
  assign difference2 = difference1 - delay2;
  assign difference3 = difference2 - delay3;

  // Clip a frame of all ones, +2^18, which is the one word that 19 bits can't hold
  always_ff @(posedge clk) begin
    if (reset) begin
      delay1     <= '0;
      delay2     <= '0;
      delay3     <= '0;
      dout       <= '0;
      dout_valid <= 1'b0;
    end else begin
      dout_valid <= &phase;
      if (&phase) begin
        delay1 <= integrator3;
        delay2 <= difference1;
        delay3 <= difference2;
        dout   <= (difference3 > WORD_MAX) ? WORD_MAX[18:0] : difference3[18:0];
      end
    end
  end

endmodule
