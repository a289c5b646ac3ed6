`timescale 1ns/1ps

module outifa_encoder (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [62:0] therm,
  output logic [5:0]  code
);

  logic [62:0] sampled;
  logic [64:0] padded;
  logic [64:0] corrected;
  logic [5:0]  gray;
  logic [5:0]  binary;

  always_ff @(posedge clk) begin
    if (!rst_n) sampled <= '0;
    else        sampled <= therm;
  end

  // majority of each bit and its neighbours
  assign padded = {1'b0, sampled, 1'b1};
  assign corrected[0] = 1'b1;
  assign corrected[64] = 1'b0;

  for (genvar k = 1; k < 64; k++) begin : g_vote
    assign corrected[k] = padded[k-1] & padded[k] | padded[k-1] & padded[k+1] | padded[k] & padded[k+1];
  end

  // top of the ones, in gray code
  // A bubble that survives the vote leaves a second top. Two tops d codes apart, ORed in
  // gray code, decode to within d - 1 of one of them, where binary can be 31 off. Counting
  // the ones would be more forgiving, but its adder tree is too deep for 4 ns at the slow corner.
  // masked rather than behind an if, so that an unknown bit reaches the output in simulation
  always_comb begin
    gray = '0;
    for (int k = 1; k < 64; k++)
      gray |= {6{corrected[k] & ~corrected[k+1]}} & 6'(k ^ (k >> 1));
  end

  for (genvar b = 0; b < 6; b++) begin : g_binary
    assign binary[b] = ^gray[5:b];
  end

  always_ff @(posedge clk) begin
    if (!rst_n) code <= '0;
    else        code <= binary;
  end

endmodule
