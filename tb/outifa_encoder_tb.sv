`timescale 1ns/1ps

module outifa_encoder_tb;

  localparam int RANDOM_PAIRS = 4000;
  localparam int REPORTED = 20;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [62:0] therm = '0;
  logic [5:0]  code;

  int failures = 0;
  int checks = 0;
  int seed = 63;

  logic [62:0] held_word = '0;
  logic        held_reset = 1'b1;
  string       held_label = "power-up";

  outifa_encoder encoder (
    .clk   (clk),
    .rst_n (rst_n),
    .therm (therm),
    .code  (code)
  );

  always #2 clk = ~clk;

  // reference model

  function automatic logic [62:0] level(input int count);
    return ~({63{1'b1}} << count);
  endfunction

  function automatic logic [62:0] flip(input logic [62:0] word, input int position);
    return word ^ (63'd1 << position);
  endfunction

  // each bit follows at least two of itself and its neighbours, reading ones below bit 0 and zeros above bit 62
  function automatic logic [62:0] restored(input logic [62:0] word);
    logic [62:0] below, above;
    below = {word[61:0], 1'b1};
    above = {1'b0, word[62:1]};
    return word & below | word & above | below & above;
  endfunction

  // bit k is set when count k is a top, with a one under it and a zero at it
  function automatic logic [63:0] tops(input logic [62:0] word);
    logic [64:0] extended;
    extended = {1'b0, restored(word), 1'b1};
    return extended[63:0] & ~extended[64:1];
  endfunction

  function automatic int spread(input logic [62:0] word);
    logic [63:0] found;
    int lowest, highest;
    found = tops(word);
    lowest = 64;
    highest = -1;
    for (int count = 0; count <= 63; count++)
      if (found[count]) begin
        if (count < lowest) lowest = count;
        highest = count;
      end
    return highest - lowest;
  endfunction

  // A code the vote restores has one top, and the encoder must give exactly that count.
  // Tops d codes apart may decode anywhere within d - 1 of one of them.
  function automatic logic acceptable(input logic [62:0] word, input int value);
    logic [63:0] found;
    int allowance;
    found = tops(word);
    allowance = spread(word) - 1;
    if (allowance < 0) allowance = 0;
    acceptable = 1'b0;
    for (int count = 0; count <= 63; count++)
      if (found[count] && value - count <= allowance && count - value <= allowance) acceptable = 1'b1;
  endfunction

  // one dclk cycle: inputs change on the falling edge, the code is read on the next one
  task automatic step(input logic [62:0] word, input logic reset, input logic exact, input string label);
    logic pass;
    rst_n = !reset;
    therm = word;
    @(negedge clk);
    checks++;

    if ($isunknown(code)) pass = 1'b0;
    else if (reset || held_reset) pass = code == 6'd0;
    else pass = acceptable(held_word, code);

    if (!pass) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch: %0s%0s gives code %0d (therm %h, tops spread %0d)", held_label,
                 reset ? " with reset" : "", code, held_word, spread(held_word));
    end

    // clean codes and single bubbles must restore to one top, so they are checked exactly
    if (exact && spread(word) != 0) begin
      failures++;
      $display("reference: %0s does not restore to a clean code", label);
    end

    held_word = word;
    held_reset = reset;
    if (reset) held_label = "reset";
    else held_label = label;
  endtask

  task automatic pair(input int count, input int low, input int high, input logic reset);
    step(flip(flip(level(count), low), high), reset, 1'b0, $sformatf("%0d with bits %0d and %0d flipped", count, low, high));
  endtask

  initial begin
    int count, low, high;
    logic reset;

    @(negedge clk);

    // reset from an unknown state
    repeat (3) step(level(63), 1'b1, 1'b0, "reset");

    // clean codes, up and down
    for (count = 0; count <= 63; count++) step(level(count), 1'b0, 1'b1, $sformatf("clean %0d", count));
    for (count = 63; count >= 0; count--) step(level(count), 1'b0, 1'b1, $sformatf("clean %0d", count));

    // every single bubble
    for (count = 0; count <= 63; count++)
      for (low = 0; low < 63; low++)
        step(flip(level(count), low), 1'b0, 1'b1, $sformatf("%0d with bit %0d flipped", count, low));

    // double bubbles up to three bits apart, at every position
    for (count = 0; count <= 63; count++)
      for (int distance = 1; distance <= 3; distance++)
        for (low = 0; low + distance < 63; low++)
          pair(count, low, low + distance, 1'b0);

    // double bubbles further apart within four bits of the top
    for (count = 0; count <= 63; count++)
      for (low = count - 4; low <= count + 4; low++)
        for (high = low + 4; high <= count + 4; high++)
          if (low >= 0 && high < 63) pair(count, low, high, 1'b0);

    // seeded double bubbles anywhere, with resets of one to three cycles in the record
    for (int index = 0; index < RANDOM_PAIRS; index++) begin
      count = $unsigned($random(seed)) % 64;
      low = $unsigned($random(seed)) % 63;
      high = (low + 1 + $unsigned($random(seed)) % 62) % 63;
      reset = index >= 97 && index % 97 <= index / 97 % 3;
      pair(count, low < high ? low : high, low < high ? high : low, reset);
    end

    // reset in a ramp, released for one cycle between pulses
    for (count = 0; count <= 63; count++)
      step(flip(level(count), count % 63), count % 9 == 4 || count % 9 == 6 || count % 9 == 7, 1'b1,
           $sformatf("%0d with bit %0d flipped", count, count % 63));
    step(level(40), 1'b0, 1'b1, "clean 40");
    step(level(41), 1'b0, 1'b1, "clean 41");

    $display("checked %0d cycles", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
