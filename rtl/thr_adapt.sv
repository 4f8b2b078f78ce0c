// Threshold adaptation: middle-slicer offset by ones density, sign-based training, decision-directed tracking.
module thr_adapt
  import crux_pkg::*;
#(
  parameter int unsigned OffsetWords  = 127,  // 1016 symbols of a bank, eight whole pattern periods
  parameter int unsigned OffsetTarget = 512,  // 64/127 of 1016
  parameter int unsigned TrackShift   = 4     // observation in RUN is 16 times longer
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,

  input  thr_mode_e             mode_i,
  input  logic                  load_i,
  input  logic [5:0][7:0]       thr_init_i,
  input  logic [7:0]            settle_words_i,
  input  logic [7:0]            observe_words_i,
  input  logic [9:0]            walk_limit_i,
  input  logic [3:0]            range_i = '0,    // eh, el, oh, ol; none where left open
  input  logic [5:0]            range_offset_i = 6'd42,
  input  logic                  odd_first_i,
  input  logic signed [7:0]     mid_offset_i,

  // raw word for OFFSET and RUN, compared word for TRAIN
  input  logic [31:0]           word_i,
  input  logic                  compare_i,
  input  logic [31:0]           received_i,
  input  logic [31:0]           expected_i,

  output logic [5:0][7:0]       thr_o,
  output logic [3:0]            range_o,
  output logic [15:0]           skip_o,        // compared symbols that a RUN walk misreads
  output logic                  done_o,
  output logic                  rail_o,
  output logic                  walk_fail_o
);

  typedef enum logic [2:0] {
    ThrIdle,
    ThrSettle,
    ThrObserve,
    ThrDecide,
    ThrDone,
    ThrRail,
    ThrWalkFail
  } thr_state_e;

  thr_state_e            state_q, state_d;
  thr_mode_e             mode_q;
  logic [5:0][7:0]       code_q, code_d;
  logic [2:0]            slicer_q, slicer_d;
  logic                  below_q, below_d;          // second walk of a slicer, to the level below
  logic signed [9:0]     above2_q, above2_d;        // twice the median of the level above
  logic [11:0]           wait_q, wait_d;
  logic signed [15:0]    vote_q, vote_d;
  logic [1:0]            reversals_q, reversals_d;
  logic                  dir_q, dir_d, moved_q, moved_d;
  logic [7:0]            previous_q, previous_d;
  logic [9:0]            steps_q, steps_d;
  logic [7:0]            saved_q, saved_d;        // code before the slicer's walks
  logic [2:0]            last_q;                  // slicer walked before this one

  // SLICER UNDER WALK
  // OFFSET walks only the middle slicers (1 and 4). TRAIN walks each bank's lower slicer first:
  // the upper slicer is read through the lsb, which needs the lower threshold below the +1 level,
  // and a lower DAC at code 0 with its range bit set sits N_range steps above zero.
  logic [2:0] first_slicer, last_slicer;
  logic       offset_mode, track_mode;
  assign offset_mode  = mode_i == ThrOffset;
  assign track_mode   = mode_i == ThrTrack;
  assign first_slicer = offset_mode ? 3'd1 : 3'd2;
  assign last_slicer  = offset_mode ? 3'd4 : 3'd3;

  function automatic logic [2:0] next_slicer(logic [2:0] slicer, logic offset);
    if (offset) begin
      return 3'd4;
    end
    unique case (slicer)
      3'd0:    return 3'd5;
      3'd3:    return 3'd2;
      default: return slicer - 3'd1;
    endcase
  endfunction

  logic [11:0] observe_words;
  assign observe_words = offset_mode ? 12'(OffsetWords) :
                         track_mode  ? 12'(observe_words_i) << TrackShift : 12'(observe_words_i);

  // VOTES OF ONE WORD
  // In TRAIN each slicer's output is rebuilt from msb and lsb on symbols whose sent level is the
  // walk's target: t_hi = ~lsb above the middle, t_mid = msb, t_lo = lsb below it. A vote is the
  // ones less the zeros; in OFFSET it is the ones of the slicer's bank.
  //
  // Mission data is not PRBS7, so RUN sorts symbols by the slice's own decisions. The walked
  // slicer cannot sort the level it sits in, so the count takes the two levels on its side of the
  // threshold that the other slicers separate: msb for an outer slicer, lsb for the middle one.
  // With the four levels equally likely, a slicer at the median of the outer of the two levels
  // reads a quarter of them above it, and at the median of the inner one three quarters.
  logic [15:0]       counted, ones;
  logic signed [7:0] word_vote;

  always_comb begin
    logic       odd_bank, upper, middle, slicer_out;
    logic [1:0] target, sent, got;
    odd_bank = slicer_q >= 3'd3;
    upper    = slicer_q == 3'd0 || slicer_q == 3'd3;
    middle   = slicer_q == 3'd1 || slicer_q == 3'd4;
    // Gray pairs (msb, lsb): 10 +3, 11 +1, 01 -1, 00 -3
    if (upper) begin
      target = below_q ? 2'b11 : 2'b10;
    end else if (middle) begin
      target = below_q ? 2'b01 : 2'b11;
    end else begin
      target = below_q ? 2'b00 : 2'b01;
    end
    for (int unsigned k = 0; k < 16; k++) begin
      sent       = expected_i[2*k +: 2];
      got        = received_i[2*k +: 2];
      slicer_out = upper ? ~got[0] : middle ? got[1] : got[0];
      if (offset_mode) begin
        counted[k] = 1'b0;
        ones[k]    = (1'(k) ^ odd_first_i) == odd_bank && word_i[2*k+1];
      end else if (track_mode) begin
        got        = word_i[2*k +: 2];
        slicer_out = upper ? ~got[0] : middle ? got[1] : got[0];
        counted[k] = (1'(k) ^ odd_first_i) == odd_bank && (middle ? got[0] : got[1] == upper);
        ones[k]    = counted[k] && slicer_out;
      end else begin
        counted[k] = (1'(k) ^ odd_first_i) == odd_bank && sent == target;
        ones[k]    = counted[k] && slicer_out;
      end
    end
  end

  // SYMBOLS LEFT OUT OF THE COUNTS IN RUN
  // A tracking walk sits at the median of a level, so it misreads about half of that level in its
  // bank. Both levels next to the walked threshold are left out of the checker's counts, and so are
  // those of the slicer walked before while its last words are still on their way.
  function automatic logic near_slicer(logic [2:0] slicer, logic odd_bank, logic [1:0] sent);
    logic slicer_odd;
    slicer_odd = slicer >= 3'd3;
    if (slicer_odd != odd_bank) begin
      return 1'b0;
    end
    unique case (slicer)
      3'd0, 3'd3: return sent[1];
      3'd1, 3'd4: return sent[0];
      default:    return !sent[1];
    endcase
  endfunction

  // the first settling wait of a slicer covers the words of the one before
  logic last_in_flight;
  assign last_in_flight = state_q == ThrSettle && !moved_q && !below_q;

  always_comb begin
    logic odd_bank;
    for (int unsigned k = 0; k < 16; k++) begin
      odd_bank  = (1'(k) ^ odd_first_i) == 1'b1;
      skip_o[k] = track_mode && (near_slicer(slicer_q, odd_bank, expected_i[2*k +: 2]) ||
                                 last_in_flight && near_slicer(last_q, odd_bank, expected_i[2*k +: 2]));
    end
  end

  // at most eight symbols of a bank in a word, so six bits hold twice the ones
  logic [4:0] ones_count, counted_count;
  assign ones_count    = 5'($countones(ones));
  assign counted_count = 5'($countones(counted));
  always_comb begin
    if (offset_mode) begin
      word_vote = $signed({3'b000, ones_count});
    end else if (track_mode) begin
      word_vote = $signed({1'b0, ones_count, 2'b00}) -
                  (below_q ? $signed({2'b00, counted_count, 1'b0}) + $signed({3'b000, counted_count})
                           : $signed({3'b000, counted_count}));
    end else begin
      word_vote = $signed({2'b00, ones_count, 1'b0}) - $signed({3'b000, counted_count});
    end
  end

  // registered, so the walk counts each word one cycle after it arrives
  logic signed [7:0] word_vote_q;
  logic              word_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_vote_q  <= '0;
      word_valid_q <= 1'b0;
    end else begin
      word_vote_q  <= word_vote;
      word_valid_q <= offset_mode || track_mode || compare_i;
    end
  end

  // RANGE BITS
  // An outer DAC with its range bit set cannot reach the inner level, so the walk to the inner
  // level's median runs with the bit clear, and the mean of the two medians is taken in LSB of
  // the range 0 scale: the range bit adds range_offset LSB away from zero.
  logic       upper_walked, lower_walked, ranged, inner_walk, walking;
  logic [1:0] range_index;

  assign upper_walked = slicer_q == 3'd0 || slicer_q == 3'd3;
  assign lower_walked = slicer_q == 3'd2 || slicer_q == 3'd5;
  assign range_index  = {slicer_q >= 3'd3, lower_walked};
  assign ranged       = (upper_walked || lower_walked) && range_i[range_index];
  assign inner_walk   = upper_walked ? below_q : lower_walked && !below_q;
  assign walking      = (mode_i == ThrTrain || mode_i == ThrTrack) &&
                        (state_q == ThrSettle || state_q == ThrObserve || state_q == ThrDecide);

  always_comb begin
    range_o = range_i;
    if (ranged && inner_walk && walking) begin
      range_o[range_index] = 1'b0;
    end
  end

  logic signed [9:0] offset2;
  assign offset2 = $signed({3'b000, range_offset_i, 1'b0});

  // WALK
  logic signed [8:0] code_now, code_step;
  logic signed [9:0] median2, mean4, mean, restart_code;
  logic              vote_up;

  logic [7:0]        code_walked;

  assign code_walked = code_q[slicer_q];
  assign code_now    = $signed({code_walked[7], code_walked});
  assign vote_up     = vote_q > 16'sd0;
  assign code_step   = vote_up ? code_now + 9'sd1 : code_now - 9'sd1;
  // twice the median, from the two codes the walk turned between
  assign median2     = (vote_q == 16'sd0) ? 10'(code_now) <<< 1 :
                       10'(code_now) + $signed({{2{previous_q[7]}}, previous_q});
  // four times the mean of the two medians, on the scale of the slicer's own range bit
  assign mean4        = !ranged ? above2_q + median2 :
                        upper_walked ? above2_q + median2 - offset2 : above2_q + median2 + offset2;

  // A ranged slicer cannot reach a mean that lies inside its range's gap round zero, so the mean
  // stops at the window's own end.
  always_comb begin
    mean = (mean4 + 10'sd2) >>> 2;
    if (ranged && upper_walked && mean < 10'sd0) begin
      mean = 10'sd0;
    end else if (ranged && lower_walked && mean >= 10'sd0) begin
      mean = -10'sd1;
    end
  end

  // the second walk of a ranged slicer starts where the first one ended, on the other scale
  always_comb begin
    restart_code = ((median2 + 10'sd1) >>> 1) + (offset2 >>> 1);
    if (upper_walked) begin
      restart_code = (restart_code > 10'sd127) ? 10'sd127 : restart_code;
    end else if (restart_code >= 10'sd0) begin
      restart_code = -10'sd1;
    end
  end

  always_comb begin
    state_d     = state_q;
    code_d      = code_q;
    slicer_d    = slicer_q;
    below_d     = below_q;
    above2_d    = above2_q;
    wait_d      = wait_q;
    vote_d      = vote_q;
    reversals_d = reversals_q;
    dir_d       = dir_q;
    moved_d     = moved_q;
    previous_d  = previous_q;
    steps_d     = steps_q;
    saved_d     = saved_q;

    if (load_i) begin
      code_d = thr_init_i;
    end

    unique case (state_q)
      ThrIdle: begin
        if (mode_i != ThrHold) begin
          state_d     = ThrSettle;
          slicer_d    = first_slicer;
          below_d     = 1'b0;
          wait_d      = 12'(settle_words_i);
          reversals_d = '0;
          moved_d     = 1'b0;
          steps_d     = '0;
        end
      end

      // words captured before the DAC and the slicer-to-logic latency have settled are discarded
      ThrSettle: begin
        if (wait_q == '0) begin
          state_d = ThrObserve;
          wait_d  = observe_words;
          vote_d  = offset_mode ? -$signed(16'(OffsetTarget)) : '0;
        end else begin
          wait_d = wait_q - 1'b1;
        end
      end

      ThrObserve: begin
        if (word_valid_q) begin
          vote_d = vote_q + 16'(word_vote_q);
          wait_d = wait_q - 1'b1;
          if (wait_q == 12'd1) begin
            state_d = ThrDecide;
          end
        end
      end

      ThrDecide: begin
        if (vote_q == 16'sd0 || moved_q && dir_q != vote_up && reversals_q == 2'd1) begin
          // settled
          if (offset_mode || below_q) begin
            if (offset_mode) begin
              code_d[slicer_q] = 8'((median2 + 10'sd1) >>> 1);
            end else begin
              code_d[slicer_q] = 8'(mean);
            end
            below_d = 1'b0;
            if (slicer_q == last_slicer) begin
              slicer_d = first_slicer;
            end else begin
              slicer_d = next_slicer(slicer_q, offset_mode);
            end
            if (slicer_q == last_slicer && !track_mode) begin
              state_d = ThrDone;
            end else begin
              state_d = ThrSettle;
            end
          end else begin
            above2_d = median2;
            below_d  = 1'b1;
            state_d  = ThrSettle;
            if (ranged) begin
              code_d[slicer_q] = 8'(restart_code);
            end
          end
          reversals_d = '0;
          moved_d     = 1'b0;
          steps_d     = '0;
        end else if (code_step > 9'sd127 || code_step < -9'sd128) begin
          state_d = ThrRail;
        end else if (steps_q == walk_limit_i) begin
          state_d = ThrWalkFail;
        end else begin
          if (moved_q && dir_q != vote_up) begin
            reversals_d = reversals_q + 2'd1;
          end
          previous_d       = code_walked;
          code_d[slicer_q] = 8'(code_step);
          dir_d            = vote_up;
          moved_d          = 1'b1;
          steps_d          = steps_q + 1'b1;
          state_d          = ThrSettle;
        end
        wait_d = 12'(settle_words_i);
      end

      ThrDone, ThrRail, ThrWalkFail: ;

      default: state_d = ThrIdle;
    endcase

    if (state_q == ThrIdle || slicer_d != slicer_q) begin
      saved_d = code_q[slicer_d];
    end

    // A change of mode ends the walk. A slicer caught away from its mean (RUN returning to FREQ,
    // or a time-out) gets back the code it had before its walks.
    if (mode_i != mode_q || load_i) begin
      state_d = ThrIdle;
      if (!load_i && (state_q == ThrSettle || state_q == ThrObserve || state_q == ThrDecide)) begin
        code_d[slicer_q] = saved_q;
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= ThrIdle;
      mode_q      <= ThrHold;
      code_q      <= '0;
      slicer_q    <= '0;
      below_q     <= 1'b0;
      above2_q    <= '0;
      wait_q      <= '0;
      vote_q      <= '0;
      reversals_q <= '0;
      dir_q       <= 1'b0;
      moved_q     <= 1'b0;
      previous_q  <= '0;
      steps_q     <= '0;
      saved_q     <= '0;
      last_q      <= '0;
    end else begin
      state_q     <= state_d;
      mode_q      <= mode_i;
      code_q      <= code_d;
      slicer_q    <= slicer_d;
      below_q     <= below_d;
      above2_q    <= above2_d;
      wait_q      <= wait_d;
      vote_q      <= vote_d;
      reversals_q <= reversals_d;
      dir_q       <= dir_d;
      moved_q     <= moved_d;
      previous_q  <= previous_d;
      steps_q     <= steps_d;
      saved_q     <= saved_d;
      if (slicer_d != slicer_q) begin
        last_q <= slicer_q;
      end
    end
  end

  // OUTPUT CODES
  // PHASE offsets both middle slicers, and the sum saturates at the DAC rails.
  always_comb begin
    logic signed [8:0] even_sum, odd_sum;
    even_sum = $signed({code_q[1][7], code_q[1]}) + $signed({mid_offset_i[7], mid_offset_i});
    odd_sum  = $signed({code_q[4][7], code_q[4]}) + $signed({mid_offset_i[7], mid_offset_i});
    thr_o    = code_q;
    thr_o[1] = (even_sum > 9'sd127) ? 8'h7F : (even_sum < -9'sd128) ? 8'h80 : 8'(even_sum);
    thr_o[4] = (odd_sum > 9'sd127) ? 8'h7F : (odd_sum < -9'sd128) ? 8'h80 : 8'(odd_sum);
  end

  assign done_o      = state_q == ThrDone;
  assign rail_o      = state_q == ThrRail;
  assign walk_fail_o = state_q == ThrWalkFail;

endmodule
