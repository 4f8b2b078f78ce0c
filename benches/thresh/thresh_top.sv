// One bank of three slicers feeding thr_adapt through the lane's slicer-to-logic latency.
`timescale 1ps/1ps
module thresh_top
  import crux_pkg::*;
#(
  parameter int unsigned LatencyWords = 6,
  parameter logic [7:0]  SettleWords  = 8'd12,
  parameter logic [7:0]  ObserveWords = 8'd4,
  parameter logic [9:0]  WalkLimit    = 10'd512,
  parameter logic [7:0]  CodeHi       = 8'd0,
  parameter logic [7:0]  CodeMid      = 8'd0,
  parameter logic [7:0]  CodeLo       = 8'd0
) (
  input  logic [12:0] in_i,   // word clock, then each level against the hi, mid and lo thresholds
  output logic [25:0] out_o   // finished, fault, hi, mid, lo codes
);

  // LEVELS AGAINST THRESHOLDS
  // Bit j of a slicer's group is high while level j (-3, -1, +1, +3) lies above its threshold.
  // The DAC outputs are settled while a walk observes, so the eight decisions of a word are all
  // taken at the word clock edge.
  logic       clk_word;
  logic [3:0] above_hi, above_mid, above_lo;
  assign {clk_word, above_hi, above_mid, above_lo} = in_i;

  // SYMBOLS AND WORDS
  // Each bank symbol takes the next two bits of PRBS7 (x^7 + x^6 + 1) as a Gray pair, and sits in
  // an even position of the 16-symbol word.
  logic [6:0]  prbs_q;
  logic [31:0] received_q, expected_q;

  function automatic logic [6:0] prbs_next(logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  initial begin
    prbs_q     = 7'h7F;
    received_q = '0;
    expected_q = '0;
  end

  always_ff @(posedge clk_word) begin
    logic [6:0]  state;
    logic [1:0]  sent, level, got;
    logic        t_hi, t_mid, t_lo;
    logic [31:0] received, expected;
    state    = prbs_q;
    received = '0;
    expected = '0;
    for (int unsigned j = 0; j < 8; j++) begin
      state = prbs_next(state);
      sent[1] = state[0];
      state = prbs_next(state);
      sent[0] = state[0];
      // Gray 00 -3, 01 -1, 11 +1, 10 +3
      level = {sent[1], sent[1] ^ sent[0]};
      t_hi  = above_hi[level];
      t_mid = above_mid[level];
      t_lo  = above_lo[level];
      // thermometer to Gray, as therm_dec
      got = {t_mid, t_mid ? ~t_hi : t_lo};
      received[4*j +: 2] = got;
      expected[4*j +: 2] = sent;
    end
    prbs_q     <= state;
    received_q <= received;
    expected_q <= expected;
  end

  // LATENCY AND RESET
  // Words reach thr_adapt LatencyWords word clocks after their decisions.
  logic [31:0] received_line [LatencyWords];
  logic [31:0] expected_line [LatencyWords];
  logic [3:0]  reset_count_q;
  logic        rst_n;

  initial reset_count_q = 4'd0;
  assign rst_n = reset_count_q == 4'hF;

  always_ff @(posedge clk_word) begin
    if (reset_count_q != 4'hF) reset_count_q <= reset_count_q + 4'd1;
    received_line[0] <= received_q;
    expected_line[0] <= expected_q;
    for (int unsigned k = 1; k < LatencyWords; k++) begin
      received_line[k] <= received_line[k-1];
      expected_line[k] <= expected_line[k-1];
    end
  end

  // CONTROL
  // Load the preset codes, train, and hold once the walk leaves the bank's last slicer.
  thr_mode_e       mode;
  logic            load, done, rail, walk_fail, finished_q;
  logic [5:0][7:0] codes, presets;
  logic [1:0]      start_q;

  assign presets = {CodeLo, CodeMid, CodeHi, CodeLo, CodeMid, CodeHi};
  assign load    = start_q == 2'd1;

  always_ff @(posedge clk_word or negedge rst_n) begin
    if (!rst_n) begin
      start_q    <= 2'd0;
      finished_q <= 1'b0;
    end else begin
      if (start_q != 2'd3) start_q <= start_q + 2'd1;
      // TRAIN walks the even bank from its lower slicer up, then moves to the odd bank at slicer 5
      if (u_thr.slicer_q == 3'd5 || done || rail || walk_fail) finished_q <= 1'b1;
    end
  end

  assign mode = thr_mode_e'((start_q == 2'd3 && !finished_q) ? ThrTrain : ThrHold);

  thr_adapt u_thr (
    .clk_i           (clk_word),
    .rst_ni          (rst_n),
    .mode_i          (mode),
    .load_i          (load),
    .thr_init_i      (presets),
    .settle_words_i  (SettleWords),
    .observe_words_i (ObserveWords),
    .walk_limit_i    (WalkLimit),
    .odd_first_i     (1'b0),
    .mid_offset_i    (8'sd0),
    .word_i          (32'd0),
    .compare_i       (1'b1),
    .received_i      (received_line[LatencyWords-1]),
    .expected_i      (expected_line[LatencyWords-1]),
    .thr_o           (codes),
    .done_o          (done),
    .rail_o          (rail),
    .walk_fail_o     (walk_fail)
  );

  assign out_o = {finished_q, rail || walk_fail, codes[0], codes[1], codes[2]};

endmodule
