`timescale 1ns/1ps

module outifa_encoder_reset_tb;

  localparam int RESET_CYCLES = 5;
  localparam int RUN_CYCLES = 6;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [62:0] therm;
  logic [5:0]  code;

  int unknown_outputs = 0;
  int checks = 0;
  int seed = 7;

  outifa_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .code  (code)
  );

  always #2 clk = ~clk;

  task automatic count_unknown(input string phase);
    checks++;
    for (int position = 0; position < 6; position++)
      if (code[position] !== 1'b0 && code[position] !== 1'b1) begin
        unknown_outputs++;
        $display("unknown: code[%0d] is %b at %0t ps, %0s", position, code[position], $time, phase);
      end
  endtask

  initial begin
    // two edges with reset, inputs and state unknown
    repeat (2) @(posedge clk);
    @(negedge clk);

    // reset with unknown, floating and toggling inputs
    rst_n = 1'b0;
    therm = 'x;
    for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
      @(negedge clk);
      count_unknown("reset low");
      case (cycle % 4)
        0: therm = 'z;
        1: therm = {$random(seed), $random(seed)};
        2: for (int position = 0; position < 63; position++) therm[position] = $random(seed) % 2 ? 1'bx : 1'b1;
        3: therm = 'x;
      endcase
    end

    // release into clean codes
    rst_n = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES; cycle++) begin
      therm = ~({63{1'b1}} << (cycle * 11 % 64));
      @(negedge clk);
      count_unknown("after release");
    end

    $display("checked %0d cycles", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
