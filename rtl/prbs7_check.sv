// PRBS7 checker on the MSB stream of the Gray-coded PAM4 words, locking at any rotation.
module prbs7_check #(
  parameter int unsigned LockBits   = 48,  // matching MSBs in a row before lock
  parameter int unsigned FullSymbols = 64, // matching symbols in a row, both bits, for the full lock
  parameter int unsigned LossWords  = 16,  // words in one lock-loss window
  parameter int unsigned LossErrors = 32   // MSB errors in a window that drop the lock
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic [31:0] word_i,
  input  logic        restart_i,
  input  logic        hold_i,      // keep the lock whatever the errors
  input  logic        clear_i,
  input  logic [15:0] skip_i,      // symbols of the compared word left out of the counts

  output logic        locked_o,    // MSB stream locked
  output logic        full_locked_o,
  output logic        compare_o,   // received_o and expected_o hold a compared word
  output logic [31:0] received_o,
  output logic [31:0] expected_o,
  output logic [4:0]  word_errors_o,
  output logic [31:0] symbols_o,
  output logic [31:0] errors_o
);

  // The MSB stream m obeys m[k] = m[k-6] ^ m[k-7], and the LSB of symbol k is m[k+64], because
  // the LSB is bit 2k+1 of a sequence of period 127. LsbMask picks the state bits whose sum is
  // m[k+64]. State bit 0 holds m[k-1] and bit 6 holds m[k-7].
  function automatic logic [6:0] lsb_mask();
    logic [6:0] mask, state;
    for (int unsigned i = 0; i < 7; i++) begin
      state = 7'(1 << i);
      for (int unsigned step = 0; step < 64; step++) begin
        state = {state[5:0], state[6] ^ state[5]};
      end
      mask[i] = state[6] ^ state[5];
    end
    return mask;
  endfunction

  localparam logic [6:0] LsbMask    = lsb_mask();
  localparam int unsigned RunWidth  = $clog2(LockBits + 1);
  localparam int unsigned LossWidth = $clog2(LossWords);

  logic [6:0]          state_q, state_d;
  logic [RunWidth-1:0] run_q, run_d;
  logic                locked_q, locked_d;
  logic [LossWidth-1:0] loss_words_q;
  logic [9:0]          loss_errors_q, loss_errors_sum;
  logic [31:0]         expected_d, received_q, expected_q;
  logic [4:0]          msb_errors, word_errors_q;
  logic [15:0]         symbol_wrong_q, msb_wrong_q;
  logic                compare_q;
  logic [31:0]         symbols_q, errors_q;

  // SYMBOL BY SYMBOL
  // history[j] is m[j-7] for this word: the state, then the received MSBs in search or the
  // checker's own sequence in lock. Only the XOR chain is serial; the comparisons and their
  // counts are parallel.
  logic [22:0] history;
  logic [15:0] msb_wrong, symbol_wrong;
  logic [RunWidth-1:0] tail;

  always_comb begin
    logic [6:0] window;
    for (int unsigned j = 0; j < 7; j++) begin
      history[j] = state_q[6-j];
    end
    for (int unsigned k = 0; k < 16; k++) begin
      expected_d[2*k+1] = history[k] ^ history[k+1];
      for (int unsigned i = 0; i < 7; i++) begin
        window[i] = history[k+6-i];
      end
      expected_d[2*k] = ^(window & LsbMask);
      history[k+7]    = locked_q ? expected_d[2*k+1] : word_i[2*k+1];
      msb_wrong[k]    = word_i[2*k+1] != expected_d[2*k+1];
      symbol_wrong[k] = word_i[2*k+1 -: 2] != expected_d[2*k+1 -: 2];
    end
    for (int unsigned j = 0; j < 7; j++) begin
      state_d[j] = history[22-j];
    end
  end

  // matching MSBs in a row, ending at the newest
  always_comb begin
    tail = RunWidth'(16);
    for (int unsigned k = 0; k < 16; k++) begin
      if (msb_wrong[k]) begin
        tail = RunWidth'(15 - k);
      end
    end
  end

  assign run_d         = (msb_wrong != '0) ? tail :
                         (run_q >= RunWidth'(LockBits - 16)) ? RunWidth'(LockBits) : run_q + tail;
  assign msb_errors    = locked_q ? 5'($countones(msb_wrong)) : '0;

  // FULL LOCK
  // Both bits of a symbol right for FullSymbols in a row, which needs trained outer thresholds.
  localparam int unsigned FullWidth = $clog2(FullSymbols + 1);
  logic [FullWidth-1:0] full_run_q, full_run_d, full_tail;
  logic                 full_q, full_d;

  always_comb begin
    full_tail = FullWidth'(16);
    for (int unsigned k = 0; k < 16; k++) begin
      if (symbol_wrong[k]) begin
        full_tail = FullWidth'(15 - k);
      end
    end
  end

  assign full_run_d = (symbol_wrong != '0) ? full_tail :
                      (full_run_q >= FullWidth'(FullSymbols - 16)) ? FullWidth'(FullSymbols) :
                      full_run_q + full_tail;
  assign full_d     = locked_q && !restart_i && (full_q || full_run_d == FullWidth'(FullSymbols));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      full_run_q <= '0;
      full_q     <= 1'b0;
    end else begin
      full_run_q <= (locked_q && !restart_i) ? full_run_d : '0;
      full_q     <= full_d;
    end
  end

  // LOCK
  // A tracking walk in RUN misreads half of one level on purpose, so the symbols it leaves out of
  // the counts do not count toward a loss of lock either. This takes the compared word, one word
  // later than the search.
  assign loss_errors_sum = loss_errors_q + 10'($countones(msb_wrong_q & ~skip_i));

  always_comb begin
    locked_d = locked_q;
    if (restart_i) begin
      locked_d = 1'b0;
    end else if (!locked_q) begin
      // an all-zero stream would match the all-zero state
      locked_d = run_d == RunWidth'(LockBits) && state_d != '0;
    end else if (!hold_i && loss_errors_sum >= 10'(LossErrors)) begin
      locked_d = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= '0;
      run_q         <= '0;
      locked_q      <= 1'b0;
      loss_words_q  <= '0;
      loss_errors_q <= '0;
    end else begin
      state_q  <= restart_i ? '0 : state_d;
      run_q    <= (restart_i || locked_d != locked_q) ? '0 : run_d;
      locked_q <= locked_d;
      if (!locked_q || restart_i) begin
        loss_words_q  <= '0;
        loss_errors_q <= '0;
      end else begin
        loss_words_q  <= loss_words_q + 1'b1;
        loss_errors_q <= (loss_words_q == LossWidth'(LossWords - 1)) ? '0 : loss_errors_sum;
      end
    end
  end

  // COMPARED WORD
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      received_q      <= '0;
      expected_q      <= '0;
      compare_q       <= 1'b0;
      word_errors_q   <= '0;
      symbol_wrong_q  <= '0;
      msb_wrong_q     <= '0;
    end else begin
      received_q      <= word_i;
      expected_q      <= expected_d;
      compare_q       <= locked_q && !restart_i;
      word_errors_q   <= msb_errors;
      symbol_wrong_q  <= locked_q ? symbol_wrong : '0;
      msb_wrong_q     <= locked_q ? msb_wrong : '0;
    end
  end

  // COUNTS
  logic [4:0] counted_symbols, counted_errors;
  assign counted_symbols = 5'd16 - 5'($countones(skip_i));
  assign counted_errors  = 5'($countones(symbol_wrong_q & ~skip_i));

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      symbols_q <= '0;
      errors_q  <= '0;
    end else if (clear_i) begin
      symbols_q <= '0;
      errors_q  <= '0;
    end else if (compare_q) begin
      if (symbols_q < 32'hFFFF_FFF0) begin
        symbols_q <= symbols_q + 32'(counted_symbols);
      end
      if (errors_q < 32'hFFFF_FFE0) begin
        errors_q <= errors_q + 32'(counted_errors);
      end
    end
  end

  assign locked_o      = locked_q;
  assign full_locked_o = full_q;
  assign compare_o     = compare_q;
  assign received_o    = received_q;
  assign expected_o    = expected_q;
  assign word_errors_o = word_errors_q;
  assign symbols_o     = symbols_q;
  assign errors_o      = errors_q;

endmodule
