// One-to-two deserializer that interleaves the two banks' demux words into 32-bit words.
module deser12 (
  input  logic        clk_sym_i,
  input  logic        rst_sym_ni,
  input  logic        clk_word_i,
  input  logic        rst_word_ni,

  // demux words, d1:d0 oldest, read at the clk_sym rising edge
  input  logic [7:0]  de_i,
  input  logic [7:0]  do_i,
  input  logic        odd_first_i,

  // symbol k in bits 2k+1 (msb) and 2k (lsb), symbol 0 oldest
  output logic [31:0] word_o
);

  // WORD CLOCK PHASE
  // The toggle crosses between two clocks of one divider, so it needs no synchronizer. The word
  // register loads on the clk_sym edge halfway through a clk_word period, which leaves clk_word a
  // whole clk_sym period of setup and a fixed latency after every reset.
  logic toggle_q, toggle_seen_q, middle;

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      toggle_q <= 1'b0;
    end else begin
      toggle_q <= ~toggle_q;
    end
  end

  assign middle = toggle_q != toggle_seen_q;

  // INTERLEAVE
  logic [15:0] half_d, half_q;
  logic [31:0] word_q;

  always_comb begin
    for (int pair = 0; pair < 4; pair++) begin
      if (odd_first_i) begin
        half_d[4*pair +: 2]     = do_i[2*pair +: 2];
        half_d[4*pair + 2 +: 2] = de_i[2*pair +: 2];
      end else begin
        half_d[4*pair +: 2]     = de_i[2*pair +: 2];
        half_d[4*pair + 2 +: 2] = do_i[2*pair +: 2];
      end
    end
  end

  always_ff @(posedge clk_sym_i or negedge rst_sym_ni) begin
    if (!rst_sym_ni) begin
      toggle_seen_q <= 1'b0;
      half_q        <= '0;
      word_q        <= '0;
    end else begin
      toggle_seen_q <= toggle_q;
      half_q        <= half_d;
      if (middle) begin
        word_q <= {half_d, half_q};
      end
    end
  end

  assign word_o = word_q;

endmodule
