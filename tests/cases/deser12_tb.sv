// Testbench of deser12: bank interleave in both pair orders and a word steady at clk_word.
`timescale 1ps / 1ps
module deser12_tb;

  localparam int Period = 127;

  logic clk_fix = 1'b0;
  logic [2:0] divider = 3'd0;
  logic clk_sym, clk_word, rst_n;
  logic [7:0] de, dout;
  logic odd_first;
  logic [31:0] word;
  int failures = 0;

  // PATTERN
  // PRBS7 symbols from 0x7F; any 16 in a row occur once a period, so a word shows its place.
  logic [1:0] pattern [Period];
  initial begin
    logic [6:0] state;
    logic [1:0] pair;
    state = 7'h7F;
    for (int k = 0; k < Period; k++) begin
      for (int b = 0; b < 2; b++) begin
        pair[1-b] = state[6] ^ state[5];
        state     = {state[5:0], state[6] ^ state[5]};
      end
      pattern[k] = pair;
    end
  end

  // CLOCKS FROM ONE DIVIDER
  // As in clk_div, the outputs are the inverted counter bits, so clk_sym and clk_word rise together.
  always #800 clk_fix = ~clk_fix;
  always @(posedge clk_fix) divider <= divider + 3'd1;
  assign clk_sym  = ~divider[1];
  assign clk_word = ~divider[2];

  deser12 dut (
    .clk_sym_i   (clk_sym),
    .rst_sym_ni  (rst_n),
    .clk_word_i  (clk_word),
    .rst_word_ni (rst_n),
    .de_i        (de),
    .do_i        (dout),
    .odd_first_i (odd_first),
    .word_o      (word)
  );

  // DEMUX WORDS
  // Each clk_sym period carries eight symbols. With odd_first the odd bank holds the earlier
  // symbol of each pair, as when the even bank retimes on the falling edge.
  int next_symbol = 0;
  always @(negedge clk_sym) begin
    for (int p = 0; p < 4; p++) begin
      de[2*p +: 2]   = pattern[(next_symbol + 2*p + (odd_first ? 1 : 0)) % Period];
      dout[2*p +: 2] = pattern[(next_symbol + 2*p + (odd_first ? 0 : 1)) % Period];
    end
    next_symbol = (next_symbol + 8) % Period;
  end

  // CHECKS
  int place = -1;
  int words = 0;

  function automatic int find_place(logic [31:0] value);
    logic found;
    for (int j = 0; j < Period; j++) begin
      found = 1'b1;
      for (int k = 0; k < 16; k++) begin
        if (value[2*k +: 2] != pattern[(j + k) % Period]) found = 1'b0;
      end
      if (found) return j;
    end
    return -1;
  endfunction

  task automatic check_word();
    logic [31:0] held;
    int j;
    held = word;
    #1;
    if (word !== held) begin
      $display("FAIL word changes at the clk_word edge (%h to %h)", held, word);
      failures++;
    end
    j = find_place(held);
    if (place < 0) begin
      if (j < 0) begin
        $display("FAIL word %h is not 16 pattern symbols in order (odd_first %0d)", held, odd_first);
        failures++;
      end
      place = j;
    end else if (j != (place + 16) % Period) begin
      $display("FAIL word %h at place %0d, expected %0d (odd_first %0d)", held, j,
               (place + 16) % Period, odd_first);
      failures++;
      place = j;
    end else begin
      place = j;
    end
    words++;
  endtask

  task automatic run_order(logic order);
    rst_n     = 1'b0;
    odd_first = order;
    place     = -1;
    words     = 0;
    repeat (4) @(posedge clk_fix);
    rst_n = 1'b1;
    // three words to fill the pipeline
    repeat (3) @(posedge clk_word);
    repeat (20) begin
      @(posedge clk_word);
      check_word();
    end
    $display("odd_first %0d: %0d words checked", order, words);
  endtask

  initial begin
    de    = '0;
    dout  = '0;
    rst_n = 1'b0;
    run_order(1'b0);
    run_order(1'b1);
    if (failures == 0) $display("PASS deser12");
    else $display("FAIL deser12: %0d failures", failures);
    $finish;
  end

endmodule
