// Ring code loop: FREQ centring, the pdtrim balance in LOCK, RUN tracking and the return to FREQ.
module fll
  import crux_pkg::*;
#(
  parameter logic [8:0]  RingMin      = 9'd32,
  parameter int unsigned WindowWords  = 1024,
  parameter int unsigned DetuneCounts = 5,   // 0.49%, so at least 0.3% against data 0.1% fast
  parameter int unsigned PdBand       = 32,  // early samples either side of half a window
  parameter int unsigned TrackBand    = 256, // early samples either side of the count LOCK left
  parameter int unsigned MinCrossings = 16,
  parameter int unsigned MinOuter     = 16
) (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  fll_mode_e   mode_i,
  input  logic [8:0]  ring_init_i,
  input  logic [3:0]  pdtrim_init_i,
  input  logic        track_en_i,

  // reference count, Gray-coded on ref_clk
  input  logic [15:0] ref_gray_i,
  // phase_det, already through two flops
  input  logic        early_i,
  // deserialized word for the middle crossings
  input  logic [31:0] word_i,

  output logic [8:0]  ring_o,
  output logic [3:0]  pdtrim_o,
  output logic        tick_o,          // end of a reference window
  output logic [15:0] ref_count_o,
  output logic        centred_o,       // FREQ within one count
  output logic        detuned_o,
  output logic        lock_ok_o,       // LOCK within two counts for four windows, trim settled
  output logic        pdtrim_rail_o,
  output logic        active_o,        // the last window had signal activity
  output logic        freq_lost_o      // RUN off by three counts in two windows in a row
);

  localparam int unsigned WindowWidth = $clog2(WindowWords);
  localparam logic [15:0] Target      = 16'(WindowWords);
  localparam int unsigned EarlyWidth  = $clog2(WindowWords + 1);
  localparam logic [EarlyWidth-1:0] Half = EarlyWidth'(WindowWords / 2);

  // REFERENCE COUNT
  logic [15:0] ref_gray_sync, ref_binary, ref_binary_q, ref_start_q, ref_count_q, count;
  logic [WindowWidth-1:0] window_q;
  logic        tick, restart, decide, decide_q;
  fll_mode_e   mode_q;

  sync_2ff #(.Width(16)) u_ref_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ref_gray_i),
    .q_o    (ref_gray_sync)
  );

  always_comb begin
    for (int unsigned i = 0; i < 16; i++) begin
      ref_binary[i] = ^(ref_gray_sync >> i);
    end
  end

  // A mode change starts a fresh window, so no window mixes two modes.
  assign restart = mode_i != mode_q;
  assign tick    = !restart && window_q == WindowWidth'(WindowWords - 1);
  assign count   = ref_binary_q - ref_start_q;

  // The loop acts one cycle after the window ends, on registered counts, to keep the Gray decode
  // and the subtraction out of the ring code's path.
  assign decide  = decide_q && !restart;

  // count - 1024, and its size
  logic signed [16:0] error;
  logic        [15:0] error_abs;
  assign error     = $signed({1'b0, ref_count_q}) - $signed({1'b0, Target});
  assign error_abs = error[16] ? 16'(-error) : error[15:0];

  // EARLY, CROSSING AND OUTER-LEVEL COUNTS
  // A window is active with enough middle crossings and enough outer-level symbols (lsb 0). Noise
  // on a dead input flips the middle slicer but never reaches an outer threshold, and a paused
  // driver makes no crossing.
  logic [EarlyWidth-1:0] early_q, early_last_q;
  logic [4:0]  crossings_q, word_crossings, outer_q, word_outer;
  logic [5:0]  crossings_sum, outer_sum;
  logic        last_msb_q, active_q;

  logic [15:0] msb_change;
  always_comb begin
    msb_change[0] = word_i[1] != last_msb_q;
    for (int unsigned k = 1; k < 16; k++) begin
      msb_change[k] = word_i[2*k+1] != word_i[2*k-1];
    end
  end

  logic [15:0] outer_level;
  always_comb begin
    for (int unsigned k = 0; k < 16; k++) begin
      outer_level[k] = !word_i[2*k];
    end
  end

  assign word_crossings = 5'($countones(msb_change));
  assign crossings_sum  = 6'(crossings_q) + 6'(word_crossings);
  assign word_outer     = 5'($countones(outer_level));
  assign outer_sum      = 6'(outer_q) + 6'(word_outer);

  // STEP SIZE IN FREQ
  // An eighth of the error keeps the loop stable up to 16 counts a code, far beyond the ring's
  // 2 counts a code near 625 MHz.
  logic [8:0] freq_step;
  assign freq_step = (error_abs[15:3] > 13'd255) ? 9'd255 :
                     (error_abs[15:3] == 13'd0)  ? 9'd1 : 9'(error_abs[15:3]);

  function automatic logic [8:0] clamp_ring(logic signed [10:0] code);
    if (code < $signed({2'b00, RingMin})) begin
      return RingMin;
    end else if (code > 11'sd511) begin
      return 9'd511;
    end
    return code[8:0];
  endfunction

  // TWO WINDOWS NEAR THE TARGET
  logic              near_q, near_d;
  logic signed [1:0] near_error_q, near_error_d;
  logic signed [2:0] pair;
  logic        [2:0] pair_abs;

  assign pair     = (error_abs <= 16'd2) ? {near_error_q[1], near_error_q} + error[2:0] :
                    error[16] ? -3'sd4 : 3'sd3;
  assign pair_abs = pair[2] ? 3'(-pair) : pair;

  logic              candidate_q, candidate_d;
  logic        [2:0] candidate_abs_q, candidate_abs_d;
  logic signed [2:0] candidate_pair_q, candidate_pair_d, freq_pair_q, freq_pair_d;
  logic        [8:0] candidate_code_q, candidate_code_d;

  // RING AGAINST THE DATA AFTER LOCK
  // counts over four windows by which the free-running ring is slower than the data
  logic signed [4:0] lock_sum_q, lock_sum_d;
  logic signed [5:0] slow_by;
  logic              corrected_q, corrected_d;

  assign slow_by = 6'(freq_pair_q) * 6'sd2 - 6'(lock_sum_q) - 6'(error);

  // LOOP
  logic [8:0]  ring_q, ring_d, freq_code_q, freq_code_d;
  logic [3:0]  pdtrim_q, pdtrim_d;
  logic        centred_q, centred_d, detuned_q, detuned_d;
  logic [2:0]  good_q, good_d;
  logic        balanced_q, balanced_d, settled_q, settled_d, rail_q, rail_d;
  logic        last_dir_q, last_dir_d, stepped_q, stepped_d;
  logic        off_q, off_d, lost_q, lost_d;
  logic        early_more, early_less;

  assign early_more = early_last_q > Half + EarlyWidth'(PdBand);
  assign early_less = early_last_q < Half - EarlyWidth'(PdBand);

  // RUN TRACKING AROUND THE LOCK BALANCE
  // One ring code moves the early count by about 300 of 1024 at tt, so a band around half a
  // window makes the code hunt between two neighbours. RUN holds the count that LOCK left at
  // the FREQ code, which also serves a trim left at its rail, and steps only on the same side of
  // the band in two windows in a row.
  localparam int unsigned Top = WindowWords - PdBand;
  logic [EarlyWidth-1:0] early_ref_q, early_ref_d, track_high, track_low;
  logic                  track_more, track_less;
  logic [1:0]            side_q, side_d;      // bit 1 above the band, bit 0 below it

  assign track_high = (early_ref_q > EarlyWidth'(Top - TrackBand)) ? EarlyWidth'(Top) :
                      early_ref_q + EarlyWidth'(TrackBand);
  assign track_low  = (early_ref_q < EarlyWidth'(PdBand + TrackBand)) ? EarlyWidth'(PdBand) :
                      early_ref_q - EarlyWidth'(TrackBand);
  assign track_more = early_last_q > track_high;
  assign track_less = early_last_q < track_low;

  always_comb begin
    logic signed [10:0] ring_wide;
    ring_d      = ring_q;
    freq_code_d = freq_code_q;
    pdtrim_d    = pdtrim_q;
    centred_d   = centred_q;
    detuned_d   = detuned_q;
    good_d      = good_q;
    balanced_d  = balanced_q;
    settled_d   = settled_q;
    rail_d      = rail_q;
    last_dir_d  = last_dir_q;
    stepped_d   = stepped_q;
    off_d       = off_q;
    near_d      = near_q;
    near_error_d = near_error_q;
    candidate_d      = candidate_q;
    candidate_abs_d  = candidate_abs_q;
    candidate_pair_d = candidate_pair_q;
    candidate_code_d = candidate_code_q;
    freq_pair_d      = freq_pair_q;
    lock_sum_d       = lock_sum_q;
    corrected_d      = corrected_q;
    lost_d      = 1'b0;
    early_ref_d = early_ref_q;
    side_d      = side_q;
    ring_wide   = $signed({2'b00, ring_q});

    if (restart) begin
      side_d     = '0;
      centred_d  = 1'b0;
      detuned_d  = 1'b0;
      good_d     = '0;
      balanced_d = 1'b0;
      settled_d  = 1'b0;
      stepped_d  = 1'b0;
      off_d      = 1'b0;
      near_d     = 1'b0;
      candidate_d = 1'b0;
      corrected_d = 1'b0;
      lock_sum_d  = '0;
      if (mode_i == FllLock) begin
        ring_d = freq_code_q;
        rail_d = 1'b0;
      end
    end

    unique case (mode_i)
      FllLoad: begin
        ring_d      = clamp_ring($signed({2'b00, ring_init_i}));
        freq_code_d = ring_d;
        pdtrim_d    = pdtrim_init_i;
        rail_d      = 1'b0;
      end

      // injection off: step toward 1024 counts
      // One window reads 1024 +- 1 up to 0.2% off, so a code that reads within one count is
      // measured for a second window. A pair within two counts of 2048 that is not exact makes
      // the code a candidate, and the neighbour on the side of its error is measured too; the
      // better of the two is kept.
      FllFreq: begin
        if (decide && !centred_q) begin
          near_d = 1'b0;
          if (near_q && pair_abs <= 3'd2 && (candidate_q || pair_abs == '0)) begin
            centred_d   = 1'b1;
            freq_code_d = ring_q;
            freq_pair_d = pair;
            if (candidate_q && pair_abs >= candidate_abs_q) begin
              freq_code_d = candidate_code_q;
              freq_pair_d = candidate_pair_q;
              ring_d      = candidate_code_q;
            end
          end else if (near_q && pair_abs <= 3'd2) begin
            candidate_d      = 1'b1;
            candidate_abs_d  = pair_abs;
            candidate_pair_d = pair;
            candidate_code_d = ring_q;
            ring_d           = clamp_ring(pair[2] ? ring_wide - 11'sd1 : ring_wide + 11'sd1);
          end else if (!near_q && error_abs <= 16'd1) begin
            near_d       = 1'b1;
            near_error_d = error[1:0];
          end else if (candidate_q) begin
            centred_d   = 1'b1;
            freq_code_d = candidate_code_q;
            freq_pair_d = candidate_pair_q;
            ring_d      = candidate_code_q;
          end else if (near_q ? pair[2] : error[16]) begin
            ring_d = clamp_ring(ring_wide - $signed({2'b00, freq_step}));
          end else begin
            ring_d = clamp_ring(ring_wide + $signed({2'b00, freq_step}));
          end
        end
      end

      // a faster ring reads fewer counts
      FllDetune: begin
        if (decide && !detuned_q) begin
          if (ref_count_q <= Target - 16'(DetuneCounts)) begin
            detuned_d = 1'b1;
          end else begin
            ring_d = clamp_ring(ring_wide + 11'sd1);
          end
        end
      end

      // injection on at the FREQ code: trim phase_det until early and late balance
      // A trim at its rail ends the walk there, and the rail bit goes to STATUS.
      FllLock: begin
        if (decide) begin
          good_d     = (error_abs <= 16'd2) ? ((good_q == 3'd4) ? good_q : good_q + 3'd1) : 3'd0;
          lock_sum_d = (error_abs > 16'd2) ? 5'sd0 :
                       (good_q == 3'd0) ? 5'(error) : lock_sum_q + 5'(error);

          // Locked, the count follows the data, so four good windows against the FREQ pair give
          // the free-running ring against the data. LOCK's trim balance would otherwise absorb a
          // data-to-reference offset, which RUN then keeps. One code more than 0.1% off is
          // corrected once, and the trim balances again.
          if (good_q == 3'd3 && good_d == 3'd4 && !corrected_q) begin
            corrected_d = 1'b1;
            if (slow_by >= 6'sd4 || slow_by <= -6'sd4) begin
              ring_d      = clamp_ring(slow_by[5] ? ring_wide - 11'sd1 : ring_wide + 11'sd1);
              freq_code_d = ring_d;
              good_d      = '0;
              lock_sum_d  = '0;
              balanced_d  = 1'b0;
              settled_d   = 1'b0;
              stepped_d   = 1'b0;
              rail_d      = 1'b0;
            end
          end
          // a whole window at the settled trim gives RUN its reference
          if (active_q && balanced_q && balanced_d) begin
            early_ref_d = early_last_q;
            settled_d   = 1'b1;
          end
          if (active_q && !balanced_q) begin
            if (early_more || early_less) begin
              // early means the sample is ahead of the stage 0 crossing, so delay it
              if (stepped_q && last_dir_q != early_more) begin
                balanced_d = 1'b1;
              end else if (early_more && pdtrim_q == 4'd15 || early_less && pdtrim_q == 4'd0) begin
                rail_d     = 1'b1;
                balanced_d = 1'b1;
              end else begin
                pdtrim_d   = early_more ? pdtrim_q + 4'd1 : pdtrim_q - 4'd1;
                last_dir_d = early_more;
                stepped_d  = 1'b1;
              end
            end else begin
              balanced_d = 1'b1;
            end
          end
        end
      end

      // follow phase_det one LSB at a time: early means the ring lags, so speed it up
      FllRun: begin
        if (decide) begin
          side_d = (active_q && track_en_i) ? {track_more, track_less} : 2'b00;
          if (side_d != 2'b00 && side_d == side_q) begin
            ring_d = clamp_ring(track_more ? ring_wide + 11'sd1 : ring_wide - 11'sd1);
            side_d = 2'b00;
          end
          off_d  = error_abs >= 16'd3;
          lost_d = off_q && error_abs >= 16'd3;
        end
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      mode_q           <= FllHold;
      window_q         <= '0;
      ref_start_q      <= '0;
      ref_count_q      <= '0;
      ref_binary_q     <= '0;
      decide_q         <= 1'b0;
      early_last_q     <= '0;
      early_q          <= '0;
      crossings_q      <= '0;
      outer_q          <= '0;
      active_q         <= 1'b0;
      early_ref_q      <= Half;
      side_q           <= '0;
      last_msb_q       <= 1'b0;
      ring_q           <= RingMid;
      freq_code_q      <= RingMid;
      pdtrim_q         <= 4'd8;
      centred_q        <= 1'b0;
      detuned_q        <= 1'b0;
      good_q           <= '0;
      balanced_q       <= 1'b0;
      settled_q        <= 1'b0;
      rail_q           <= 1'b0;
      last_dir_q       <= 1'b0;
      stepped_q        <= 1'b0;
      off_q            <= 1'b0;
      near_q           <= 1'b0;
      near_error_q     <= '0;
      candidate_q      <= 1'b0;
      candidate_abs_q  <= '0;
      candidate_pair_q <= '0;
      candidate_code_q <= RingMid;
      freq_pair_q      <= '0;
      lock_sum_q       <= '0;
      corrected_q      <= 1'b0;
      lost_q           <= 1'b0;
    end else begin
      mode_q     <= mode_i;
      last_msb_q <= word_i[31];
      if (restart || tick) begin
        window_q    <= '0;
        ref_start_q <= ref_binary_q;
        early_q     <= '0;
        crossings_q <= '0;
        outer_q     <= '0;
      end else begin
        window_q    <= window_q + 1'b1;
        early_q     <= early_q + EarlyWidth'(early_i);
        crossings_q <= (crossings_sum > 6'(MinCrossings)) ? 5'(MinCrossings) : 5'(crossings_sum);
        outer_q     <= (outer_sum > 6'(MinOuter)) ? 5'(MinOuter) : 5'(outer_sum);
      end
      ref_binary_q <= ref_binary;
      decide_q     <= tick;
      if (tick) begin
        ref_count_q      <= count;
        early_last_q <= early_q;
        active_q     <= crossings_q >= 5'(MinCrossings) && outer_q >= 5'(MinOuter);
      end
      early_ref_q <= early_ref_d;
      side_q      <= side_d;
      ring_q      <= ring_d;
      freq_code_q <= freq_code_d;
      pdtrim_q    <= pdtrim_d;
      centred_q   <= centred_d;
      detuned_q   <= detuned_d;
      good_q      <= good_d;
      balanced_q  <= balanced_d;
      settled_q   <= settled_d;
      rail_q      <= rail_d;
      last_dir_q  <= last_dir_d;
      stepped_q   <= stepped_d;
      off_q       <= off_d;
      near_q      <= near_d;
      near_error_q <= near_error_d;
      candidate_q      <= candidate_d;
      candidate_abs_q  <= candidate_abs_d;
      candidate_pair_q <= candidate_pair_d;
      candidate_code_q <= candidate_code_d;
      freq_pair_q      <= freq_pair_d;
      lock_sum_q       <= lock_sum_d;
      corrected_q      <= corrected_d;
      lost_q      <= lost_d;
    end
  end

  assign ring_o        = ring_q;
  assign pdtrim_o      = pdtrim_q;
  assign tick_o        = tick;
  assign ref_count_o   = ref_count_q;
  assign centred_o     = centred_q;
  assign detuned_o     = detuned_q;
  assign lock_ok_o     = good_q == 3'd4 && settled_q;
  assign pdtrim_rail_o = rail_q;
  assign active_o      = active_q;
  assign freq_lost_o   = lost_q;

endmodule
