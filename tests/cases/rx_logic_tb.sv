// Smoke testbench of rx_logic around a behavioural slice: bring-up from reset to RUN.
`timescale 1ps / 1fs
module rx_logic_tb;
  import crux_pkg::*;

  localparam int    Period  = 127;
  localparam int    Centre  = 270;    // ring code at 625 MHz in this model
  localparam real   Gain    = 0.0015; // relative frequency a ring code
  localparam real   Range   = 0.012;  // lock range
  localparam real   SymbolPs = 800.0;

  // CLOCKS
  logic ref_clk = 1'b0, clk_fix = 1'b0, rst_n = 1'b0;
  logic [2:0] divider = 3'd0;
  logic clk_sym, clk_word;
  real  half_ps = SymbolPs, ratio = 1.0;
  logic in_lock = 1'b0;

  real  ref_half = 6400.0;
  always #(ref_half) ref_clk = ~ref_clk;
  // In lock every clk_fix edge lands LockPs after a data edge, which puts the sample at sel 0 and
  // fine 0 at 0.625 UI, off the eye centre as on the slice.
  localparam real LockPs = 500.0;
  real  wait_ps;
  logic stall = 1'b0;
  always begin
    if (stall) begin
      #(half_ps);
    end else if (in_lock) begin
      wait_ps = LockPs - ($realtime - SymbolPs * $floor($realtime / SymbolPs));
      if (wait_ps < 1.0) wait_ps = wait_ps + SymbolPs;
      #(wait_ps) clk_fix = ~clk_fix;
    end else begin
      #(half_ps) clk_fix = ~clk_fix;
    end
  end
  always @(posedge clk_fix) divider <= divider + 3'd1;
  assign clk_sym  = ~divider[1];
  assign clk_word = ~divider[2];

  // DUT
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = '0;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic [7:0]  de = '0, dout = '0;
  logic        early = 1'b0;
  logic [8:0]  ring;
  logic [3:0]  inj, pdtrim;
  logic [2:0]  pw, sel, fine;
  logic        edge_e, edge_o;
  logic [7:0]  th_eh, th_em, th_el, th_oh, th_om, th_ol;
  logic        rng_eh, rng_el, rng_oh, rng_ol;

  // shorter windows keep the run short; 256 counts still resolve 0.4%
  defparam dut.u_fll.WindowWords = 256;

  rx_logic dut (
    .clk_word_i (clk_word), .clk_sym_i (clk_sym), .ref_clk_i (ref_clk), .rst_ni (rst_n),
    .psel_i (psel), .penable_i (penable), .pwrite_i (pwrite), .paddr_i (paddr),
    .pwdata_i (pwdata), .prdata_o (prdata), .pready_o (pready), .pslverr_o (pslverr),
    .de_i (de), .do_i (dout), .early_i (early),
    .ring_o (ring), .inj_o (inj), .pw_o (pw), .pdtrim_o (pdtrim), .sel_o (sel), .fine_o (fine),
    .edge_e_o (edge_e), .edge_o_o (edge_o),
    .th_eh_o (th_eh), .th_em_o (th_em), .th_el_o (th_el),
    .th_oh_o (th_oh), .th_om_o (th_om), .th_ol_o (th_ol),
    .rng_eh_o (rng_eh), .rng_el_o (rng_el), .rng_oh_o (rng_oh), .rng_ol_o (rng_ol)
  );

  // PATTERN
  int level [Period];
  initial begin
    logic [6:0] state;
    logic msb, lsb;
    state = 7'h7F;
    for (int k = 0; k < Period; k++) begin
      msb   = state[6] ^ state[5];
      state = {state[5:0], msb};
      lsb   = state[6] ^ state[5];
      state = {state[5:0], lsb};
      level[k] = !msb ? (lsb ? -25 : -75) : (lsb ? 25 : 75);
    end
  end

  // RING
  // Free running with injection off or outside the lock range, else exactly at the data rate.
  always @* begin
    ratio   = 1.0 + Gain * (int'(ring) - Centre);
    in_lock = inj != 0 && ratio > 1.0 - Range && ratio < 1.0 + Range;
    half_ps = in_lock ? SymbolPs : SymbolPs / ratio;
  end

  // SLICERS
  // Levels and thresholds in DAC codes; the middle slicers carry offsets that OFFSET must remove.
  localparam int OffsetEven = 15, OffsetOdd = -10;
  int seed = 7;

  function automatic logic [1:0] decide(real time_ps, logic odd);
    real at, position, eye;
    int  index, value, noise;
    logic hi, mid, lo;
    at       = time_ps + 200.0 * sel + 28.0 * fine;
    index    = int'($floor(at / SymbolPs));
    position = at / SymbolPs - index;
    eye      = 1.0 - 2.0 * ((position > 0.5) ? position - 0.5 : 0.5 - position);
    noise    = $urandom(seed) % 7 - 3;
    value    = int'(level[index % Period] * eye) + noise;
    hi  = value > $signed(odd ? th_oh : th_eh);
    mid = value > $signed(odd ? th_om : th_em) + (odd ? OffsetOdd : OffsetEven);
    lo  = value > $signed(odd ? th_ol : th_el);
    return {mid, lo ^ hi};
  endfunction

  // DEMUX
  // Even samples on clk_fix rising, odd on falling. With edge_e set the odd bank hands off a
  // pair later, so its symbol in each word position is the earlier one.
  logic [7:0] even_q = '0, odd_q = '0;
  logic [1:0] even_last = '0, odd_last = '0, odd_previous = '0;

  always @(posedge clk_fix) begin
    even_last    <= decide($realtime, 1'b0);
    even_q       <= {even_last, even_q[7:2]};
    odd_q        <= {edge_e ? odd_previous : odd_last, odd_q[7:2]};
    odd_previous <= odd_last;
  end

  always @(negedge clk_fix) begin
    odd_last = decide($realtime, 1'b1);
    if (divider == 3'd2 || divider == 3'd6) begin
      de   <= even_q;
      dout <= odd_q;
    end
  end

  // PHASE DETECTOR
  // early when the ring is slow or the detector samples early, as the transistor phase_det reads
  always @(posedge clk_fix) begin
    if (in_lock) begin
      early <= (int'(ring) - Centre) + 2 * (int'(pdtrim) - 6) + int'($urandom(seed) % 7) - 3 < 0;
    end else begin
      early <= $urandom(seed) % 2;
    end
  end

  // APB
  task automatic apb(input logic write, input logic [7:0] address, input logic [31:0] data,
                     output logic [31:0] result);
    @(posedge clk_word);
    psel <= 1'b1; pwrite <= write; paddr <= address; pwdata <= data;
    @(posedge clk_word);
    penable <= 1'b1;
    @(posedge clk_word);
    result = prdata;
    psel <= 1'b0; penable <= 1'b0; pwrite <= 1'b0;
  endtask

  // CHECKS
  int failures = 0;
  seq_state_e last_state = SeqReset;

  int freq_visits = 0, other_visits = 0;  // other: OFFSET, PHASE and TRAIN
  always @(posedge clk_word) begin
    if (dut.u_seq.state_q != last_state) begin
      if (dut.u_seq.state_q == SeqFreq) freq_visits++;
      if (dut.u_seq.state_q == SeqOffset || dut.u_seq.state_q == SeqPhase
          || dut.u_seq.state_q == SeqTrain) other_visits++;
      $display("%0.1f us: %s, ring %0d, pdtrim %0d, sel %0d, fine %0d, thresholds %0d %0d %0d / %0d %0d %0d",
               $realtime / 1e6, dut.u_seq.state_q.name(), ring, pdtrim, sel, fine,
               $signed(th_eh), $signed(th_em), $signed(th_el),
               $signed(th_oh), $signed(th_om), $signed(th_ol));
      last_state = dut.u_seq.state_q;
    end
  end

  task automatic near(string what, int value, int wanted, int tolerance);
    if (value < wanted - tolerance || value > wanted + tolerance) begin
      $display("FAIL %s is %0d, expected %0d +- %0d", what, value, wanted, tolerance);
      failures++;
    end
  endtask

  initial begin
    logic [31:0] value;
    int code;
    #100000;
    rst_n = 1'b1;

    // outer codes preset near their levels, as the thresh bench does, to shorten TRAIN
    apb(1'b1, 8'h0C, {8'd0, 8'(-40), 8'd0, 8'd40}, value);
    apb(1'b1, 8'h10, {8'd0, 8'(-40), 8'd0, 8'd40}, value);

    fork
      wait (dut.u_seq.state_q == SeqRun || dut.u_seq.state_q == SeqFail);
      #3000000000;
    join_any
    disable fork;

    if (dut.u_seq.state_q != SeqRun) begin
      $display("FAIL no RUN: state %s, fail code %0d, checker locked %0d, reference count %0d, pdtrim %0d",
               dut.u_seq.state_q.name(), dut.u_seq.fail_q, dut.u_prbs7_check.locked_q,
               dut.u_fll.ref_count_q, pdtrim);
      failures++;
    end else begin
      near("ring code", int'(ring), Centre, 12);
      // the eye centre lies 700 ps after a clk_fix edge, code 24.5 at 28.6 ps a code, and 1 UI later
      code = int'(sel) * 7 + int'(fine);
      if (!(code >= 22 && code <= 27 || code >= 50 && code <= 55)) begin
        $display("FAIL PHASE chose sel %0d fine %0d, away from the eye centre", sel, fine);
        failures++;
      end
      near("even middle threshold", $signed(th_em), -OffsetEven, 3);
      near("odd middle threshold", $signed(th_om), -OffsetOdd, 3);
      near("even upper threshold", $signed(th_eh), 50, 6);
      near("odd lower threshold", $signed(th_ol), -50, 6);
      apb(1'b1, 8'h54, 32'd0, value);
      #50000000;
      apb(1'b0, 8'h54, 32'd0, value);
      $display("RUN: %0d symbols counted", value);
      if (value < 32'd10000) begin
        $display("FAIL only %0d symbols counted in RUN", value);
        failures++;
      end
      apb(1'b0, 8'h58, 32'd0, value);
      near("errors in RUN", int'(value), 0, 0);
      if (dut.u_seq.state_q != SeqRun) begin
        $display("FAIL left RUN for %s", dut.u_seq.state_q.name());
        failures++;
      end
    end

    // a reference 2% slow for a while takes RUN back to FREQ, and the return skips OFFSET, PHASE
    // and TRAIN and keeps their codes
    begin
      logic [5:0]  phase_before;
      logic [47:0] thresholds_before;
      int          freq_before, other_before;
      phase_before      = {sel, fine};
      thresholds_before = {th_eh, th_em, th_el, th_oh, th_om, th_ol};
      freq_before       = freq_visits;
      other_before      = other_visits;
      ref_half          = 6400.0 * 1.02;
      fork
        wait (dut.u_seq.state_q == SeqFreq);
        #100000000;
      join_any
      disable fork;
      ref_half = 6400.0;
      fork
        wait (dut.u_seq.state_q == SeqRun);
        #300000000;
      join_any
      disable fork;
      if (dut.u_seq.state_q != SeqRun || freq_visits != freq_before + 1) begin
        $display("FAIL no return through FREQ to RUN: state %s", dut.u_seq.state_q.name());
        failures++;
      end
      if (other_visits != other_before) begin
        $display("FAIL the return from RUN went through OFFSET, PHASE or TRAIN");
        failures++;
      end
      if ({sel, fine} != phase_before
          || {th_eh, th_em, th_el, th_oh, th_om, th_ol} != thresholds_before) begin
        $display("FAIL the return from RUN changed the phase or threshold codes");
        failures++;
      end
    end

    // a configuration write restarts the sequencer, and a ring code of 0 is clamped
    apb(1'b1, 8'h04, {8'd0, 4'd8, 1'b0, 3'd3, 4'd12, 3'd0, 9'd0}, value);
    repeat (3) @(posedge clk_word);
    if (dut.u_seq.state_q != SeqFreq) begin
      $display("FAIL a write left the sequencer in %s", dut.u_seq.state_q.name());
      failures++;
    end
    apb(1'b0, 8'h04, 32'd0, value);
    near("ring code read back after writing 0", int'(value[8:0]), 32, 0);

    // a stopped clk_word brings the watchdog, which loads the mid ring code and restarts
    // (one time-out is 1024 ref_clk cycles, 13.1 us)
    stall = 1'b1;
    #20000000;
    near("ring code while clk_word is stopped", int'(ring), 256, 0);
    stall = 1'b0;
    #1000000;
    apb(1'b0, 8'h40, 32'd0, value);
    if (!value[10] || value[14:13] != 2'b01 || value[2:0] != 3'(SeqFreq)) begin
      $display("FAIL status after the watchdog: %h", value);
      failures++;
    end

    // a second restart before RUN ends in FAIL with code 10
    stall = 1'b1;
    #20000000;
    stall = 1'b0;
    #1000000;
    apb(1'b0, 8'h40, 32'd0, value);
    if (value[2:0] != 3'(SeqFail) || value[7:4] != 4'd10 || value[14:13] != 2'b11) begin
      $display("FAIL status after a second watchdog restart: %h", value);
      failures++;
    end

    if (failures == 0) $display("PASS rx_logic");
    else $display("FAIL rx_logic: %0d failures", failures);
    $finish;
  end

endmodule
