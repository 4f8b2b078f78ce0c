// Walks thresh_top against three ideal slicers with known offsets and gains.
`timescale 1ps/1ps
module thresh_top_tb;

  localparam real Step = 2.5e-3;
  localparam real Outer = 0.2;

  logic        clk_word = 1'b0;
  logic [3:0]  above_hi, above_mid, above_lo;
  logic [25:0] out;

  thresh_top #(
    .CodeHi  (8'd53),
    .CodeMid (8'd0),
    .CodeLo  (8'd203)
  ) dut (
    .in_i  ({clk_word, above_hi, above_mid, above_lo}),
    .out_o (out)
  );

  function automatic real threshold(logic [7:0] code, real offset, real gain);
    return offset + gain * Step * $itor($signed(code));
  endfunction

  function automatic logic [3:0] above(real level_step, real threshold_now);
    logic [3:0] bits;
    for (int j = 0; j < 4; j++) bits[j] = level_step * (2 * j - 3) > threshold_now;
    return bits;
  endfunction

  real t_hi, t_mid, t_lo;

  always @* begin
    t_hi      = threshold(out[23:16], 0.020, 1.06);
    t_mid     = threshold(out[15:8], -0.015, 0.97);
    t_lo      = threshold(out[7:0], 0.009, 1.03);
    above_hi  = above(Outer / 3, t_hi);
    above_mid = above(Outer / 3, t_mid);
    above_lo  = above(Outer / 3, t_lo);
  end

  always #6400 clk_word = ~clk_word;

  initial begin
    int words;
    words = 0;
    repeat (32) @(posedge clk_word);
    while (out[25] !== 1'b1 && words < 20000) begin
      @(posedge clk_word);
      words++;
    end
    $display("words %0d finished %0b fault %0b codes %0d %0d %0d", words, out[25], out[24],
             $signed(out[23:16]), $signed(out[15:8]), $signed(out[7:0]));
    $display("thresholds %f %f %f", t_hi * 1e3, t_mid * 1e3, t_lo * 1e3);
    if (out[25] && !out[24] && (t_hi - 2.0 * Outer / 3) ** 2 < (1.5 * Step) ** 2 &&
        t_mid ** 2 < (1.5 * Step) ** 2 && (t_lo + 2.0 * Outer / 3) ** 2 < (1.5 * Step) ** 2) begin
      $display("PASS thresh_top");
    end else begin
      $display("FAIL thresh_top");
    end
    $finish;
  end

endmodule
