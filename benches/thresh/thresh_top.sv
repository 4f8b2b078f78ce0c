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
  input  logic [3:0]  in_i,   // clk, t_hi, t_mid, t_lo
  output logic [27:0] out_o   // sym msb, sym lsb, done, fault, hi, mid, lo codes
);

  logic clk, t_hi, t_mid, t_lo;
  assign {clk, t_hi, t_mid, t_lo} = in_i;

  // SYMBOLS
  // Each slicer clock takes the next two bits of PRBS7 (x^7 + x^6 + 1) as a Gray symbol.
  logic [6:0] prbs_q;
  logic [1:0] sym_q, sent_q;

  function automatic logic [6:0] prbs_next(logic [6:0] state);
    return {state[5:0], state[6] ^ state[5]};
  endfunction

  // WORD CLOCK AND RESET
  // Eight bank symbols make a 16-symbol word; the bank sits in the even positions.
  logic [2:0] phase_q;
  logic       clk_word;
  logic [3:0] reset_count_q;
  logic       rst_n;

  assign clk_word = phase_q[2];
  assign rst_n    = reset_count_q == 4'hF;

  // WORD ASSEMBLY
  logic [31:0] received_q, expected_q, received_done_q, expected_done_q;
  logic        word_ready_q;
  logic [1:0]  got;

  // thermometer to Gray, as therm_dec
  assign got = {t_mid, t_mid ? ~t_hi : t_lo};

  initial begin
    prbs_q        = 7'h7F;
    sym_q         = 2'b00;
    sent_q        = 2'b00;
    phase_q       = 3'd0;
    reset_count_q = 4'd0;
    received_q    = '0;
    expected_q    = '0;
    received_done_q = '0;
    expected_done_q = '0;
    word_ready_q  = 1'b0;
  end

  always_ff @(posedge clk) begin
    logic [6:0] next1, next2;
    // the decision on this edge belongs to the symbol sent on the last one
    received_q[4*phase_q +: 2] <= got;
    expected_q[4*phase_q +: 2] <= sym_q;
    if (phase_q == 3'd7) begin
      received_done_q <= {2'b00, got, received_q[27:0]};
      expected_done_q <= {2'b00, sym_q, expected_q[27:0]};
    end
    next1   = prbs_next(prbs_q);
    next2   = prbs_next(next1);
    prbs_q  <= next2;
    sym_q   <= {next1[0], next2[0]};
    phase_q <= phase_q + 3'd1;
  end

  // LATENCY
  // Words reach thr_adapt LatencyWords word clocks after their last decision.
  logic [31:0] received_line [LatencyWords];
  logic [31:0] expected_line [LatencyWords];

  always_ff @(posedge clk_word) begin
    if (reset_count_q != 4'hF) reset_count_q <= reset_count_q + 4'd1;
    received_line[0] <= received_done_q;
    expected_line[0] <= expected_done_q;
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
      if (u_thr.slicer_q == 3'd3 || done || rail || walk_fail) finished_q <= 1'b1;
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

  assign out_o = {sym_q, finished_q, rail || walk_fail, codes[0], codes[1], codes[2]};

endmodule
