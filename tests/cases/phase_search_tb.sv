// Testbench of phase_search: wrapped windows, even windows and ties between windows.
`timescale 1ns / 1ps
module phase_search_tb;

  localparam int Codes = 56;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic [Codes-1:0] clean = '0;
  logic [2:0] sel, fine;
  logic signed [7:0] mid_offset;
  logic restart, done, fail, locked;
  logic [4:0] word_errors;
  int failures = 0;

  always #5 clk = ~clk;

  phase_search dut (
    .clk_i          (clk),
    .rst_ni         (rst_n),
    .load_i         (1'b0),
    .sel_init_i     (3'd0),
    .fine_init_i    (3'd0),
    .start_i        (start),
    .k_i            (8'd8),
    .fine_last_i    (3'd6),
    .settle_words_i (8'd1),
    .relock_words_i (8'd2),
    .dwell_words_i  (8'd2),
    .locked_i       (locked),
    .word_errors_i  (word_errors),
    .sel_o          (sel),
    .fine_o         (fine),
    .mid_offset_o   (mid_offset),
    .restart_o      (restart),
    .done_o         (done),
    .fail_o         (fail)
  );

  // CHECKER
  // A clean code locks and reads no error, any other code never locks.
  assign locked      = clean[int'(sel) * 7 + int'(fine)];
  assign word_errors = locked ? 5'd0 : 5'd3;

  function automatic logic [Codes-1:0] window(int first, int length);
    logic [Codes-1:0] codes;
    codes = '0;
    for (int i = 0; i < length; i++) begin
      codes[(first + i) % Codes] = 1'b1;
    end
    return codes;
  endfunction

  // the same eye again 1 UI later
  function automatic logic [Codes-1:0] eye(int first, int length);
    return window(first, length) | window(first + Codes / 2, length);
  endfunction

  task automatic search(string name, logic [Codes-1:0] codes, int wanted);
    int found;
    clean = codes;
    start = 1'b1;
    fork
      wait (done || fail);
      #1000000;
    join_any
    disable fork;
    @(posedge clk);
    found = int'(sel) * 7 + int'(fine);
    if (wanted < 0) begin
      if (!fail) begin
        $display("FAIL %s: no fail, code %0d", name, found);
        failures++;
      end
    end else if (!done || found != wanted) begin
      $display("FAIL %s: code %0d (sel %0d fine %0d), expected %0d", name, found, sel, fine, wanted);
      failures++;
    end
    start = 1'b0;
    repeat (2) @(posedge clk);
  endtask

  // CASES
  // A code is sel * 7 + fine, 56 codes over 2 UI, and a code counts only with its twin 1 UI away.
  initial begin
    repeat (2) @(posedge clk);
    rst_n = 1'b1;
    @(posedge clk);

    search("window 20 to 30", eye(20, 11), 25);
    search("wrapped window 52 to 5", eye(52, 10), 1);
    search("wrapped window 51 to 2, its twin lower", eye(51, 8), 27);
    search("wrapped window 53 to 3 against one of 5 to 10", eye(53, 7) | eye(5, 6), 0);
    search("two windows of six", eye(10, 6) | eye(20, 6), 13);
    search("wrapped window against a window as long", eye(54, 8) | eye(12, 8), 2);
    search("window as long as a wrapped one with a higher centre", eye(50, 8) | eye(10, 8), 14);
    search("longer window kept", eye(15, 4) | eye(0, 11), 5);
    search("a code clean in one copy only", window(20, 11) | window(47, 12), 25);
    search("one copy alone", window(20, 11), -1);
    search("every code clean", '1, 0);
    search("no clean code", '0, -1);

    if (failures == 0) $display("PASS phase_search");
    else $display("FAIL phase_search: %0d failures", failures);
    $finish;
  end

endmodule
