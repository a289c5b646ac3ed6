`timescale 1ns/1ps

// Icarus under d_cosim (ivlng) passes at most 32 bits of a port, so the
// thermometer code enters as two words. XSPICE lists each port from its
// most significant bit: dclk rst_n t62 ... t0 in, code5 ... code0 out.
module outifa_encoder_cosim (
  input  logic         clk,
  input  logic         rst_n,
  input  logic [62:32] therm_high,
  input  logic [31:0]  therm_low,
  output logic [5:0]   code
);

  outifa_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .therm ({therm_high, therm_low}),
    .code  (code)
  );

endmodule
