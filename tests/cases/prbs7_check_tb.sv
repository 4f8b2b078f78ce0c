// Testbench of prbs7_check: known answer from 0x7F, lock at any rotation, one error per bad symbol.
`timescale 1ns / 1ps
module prbs7_check_tb;

  localparam int Period = 127;
  // x^7 + x^6 + 1 from the all-ones state, worked by hand (as in tests/test_measure_prbs.py)
  localparam logic [27:0] FirstBits = 28'b0000001000001100001010001111;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [31:0] word = '0;
  logic restart = 1'b0, hold = 1'b0, clear = 1'b0;
  logic [15:0] skip = '0;
  logic locked, full_locked, compare;
  logic [31:0] received, expected, symbols, errors;
  logic [4:0] word_errors;
  int failures = 0;

  always #5 clk = ~clk;

  prbs7_check dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .word_i        (word),
    .restart_i     (restart),
    .hold_i        (hold),
    .clear_i       (clear),
    .skip_i        (skip),
    .locked_o      (locked),
    .full_locked_o (full_locked),
    .compare_o     (compare),
    .received_o    (received),
    .expected_o    (expected),
    .word_errors_o (word_errors),
    .symbols_o     (symbols),
    .errors_o      (errors)
  );

  // PATTERN
  // Symbol k is Gray(bit 2k, bit 2k+1), the MSB in word bit 2k+1.
  logic [1:0] pattern [Period];
  initial begin
    logic [6:0] state;
    logic bits [2*Period];
    state = 7'h7F;
    for (int n = 0; n < 2 * Period; n++) begin
      bits[n] = state[6] ^ state[5];
      state   = {state[5:0], state[6] ^ state[5]};
    end
    for (int n = 0; n < 28; n++) begin
      if (bits[n] != FirstBits[27-n]) begin
        $display("FAIL bench generator: bit %0d is %0d against the known answer", n, bits[n]);
        failures++;
      end
    end
    for (int k = 0; k < Period; k++) begin
      pattern[k] = {bits[2*k], bits[2*k+1]};
    end
  end

  int place = 0;

  task automatic send_word(int flip_at = -1, logic [1:0] flip = 2'b00);
    for (int k = 0; k < 16; k++) begin
      word[2*k +: 2] = pattern[(place + k) % Period] ^ ((k == flip_at) ? flip : 2'b00);
    end
    place = (place + 16) % Period;
    @(posedge clk);
    #1;
  endtask

  task automatic start(int rotation);
    place   = rotation;
    restart = 1'b1;
    @(posedge clk);
    #1;
    restart = 1'b0;
  endtask

  task automatic expect_count(string what, logic [31:0] value, logic [31:0] wanted);
    if (value !== wanted) begin
      $display("FAIL %s: %0d, expected %0d", what, value, wanted);
      failures++;
    end
  endtask

  // CASES
  initial begin
    int lock_words;
    repeat (2) @(posedge clk);
    #1;
    rst_n = 1'b1;

    // any rotation locks within eight words and counts no error
    for (int r = 0; r < 6; r++) begin
      int rotation;
      rotation = (r == 0) ? 0 : (r == 1) ? 1 : (r == 2) ? 7 : (r == 3) ? 63 : (r == 4) ? 100 : 126;
      start(rotation);
      lock_words = 0;
      while (!locked && lock_words < 8) begin
        send_word();
        lock_words++;
      end
      if (!locked) begin
        $display("FAIL rotation %0d: no lock after 8 words", rotation);
        failures++;
      end
      clear = 1'b1;
      send_word();
      clear = 1'b0;
      repeat (40) send_word();
      expect_count($sformatf("errors at rotation %0d", rotation), errors, 0);
      expect_count($sformatf("symbols at rotation %0d", rotation), symbols, 40 * 16);
      if (compare && expected !== received) begin
        $display("FAIL rotation %0d: expected word %h, received %h", rotation, expected, received);
        failures++;
      end
    end

    // one symbol with a wrong MSB (+1 read as -1), then one with a wrong LSB (-3 read as -1)
    clear = 1'b1;
    send_word();
    clear = 1'b0;
    send_word(5, 2'b10);
    repeat (20) send_word();
    expect_count("errors after one MSB flip", errors, 1);
    if (!locked) begin
      $display("FAIL lock lost after one error");
      failures++;
    end
    send_word(11, 2'b01);
    repeat (20) send_word();
    expect_count("errors after one LSB flip", errors, 2);
    if (!full_locked) begin
      $display("FAIL no full lock on a clean stream");
      failures++;
    end

    // skipped symbols are counted neither as symbols nor as errors
    clear = 1'b1;
    send_word();
    clear = 1'b0;
    skip = 16'h00F0;
    send_word(5, 2'b01);
    send_word(0, 2'b01);
    skip = '0;
    repeat (4) send_word();
    expect_count("errors with skipped symbols", errors, 1);
    expect_count("symbols with skipped symbols", symbols, 6 * 16 - 8);

    // an LSB wrong in every word keeps the MSB lock and never reaches the full lock
    start(0);
    repeat (20) send_word(3, 2'b01);
    if (!locked || full_locked) begin
      $display("FAIL LSB errors: locked %0d, full lock %0d (expected 1 and 0)", locked, full_locked);
      failures++;
    end

    // a stream stuck at zero never locks
    restart = 1'b1;
    @(posedge clk);
    #1;
    restart = 1'b0;
    word = '0;
    repeat (30) @(posedge clk);
    if (locked) begin
      $display("FAIL locked on a stream of zeros");
      failures++;
    end

    if (failures == 0) $display("PASS prbs7_check");
    else $display("FAIL prbs7_check: %0d failures", failures);
    $finish;
  end

endmodule
