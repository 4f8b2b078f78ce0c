// Bring-up sequencer of the slice: RESET, FREQ, OFFSET, LOCK, PHASE, TRAIN, RUN and FAIL.
module seq
  import crux_pkg::*;
#(
  parameter int unsigned CheckWindows = 4  // reference windows for the full checker to lock
) (
  input  logic       clk_i,
  input  logic       rst_ni,

  // configuration
  input  logic       enable_i,
  input  logic       restart_i,      // a code, threshold or time-out write
  input  logic       watchdog_fail_i,
  input  logic       offset_en_i,
  input  logic       thr_track_en_i,
  input  logic       check_en_i,     // a PRBS7 pattern is checked in RUN
  input  logic [15:0] freq_timeout_i,
  input  logic [15:0] offset_timeout_i,
  input  logic [15:0] lock_timeout_i,
  input  logic [15:0] phase_timeout_i,
  input  logic [15:0] train_timeout_i,

  // fll
  input  logic       tick_i,
  input  logic       centred_i,
  input  logic       detuned_i,
  input  logic       lock_ok_i,      // count rule met, pdtrim settled
  input  logic       freq_lost_i,
  input  logic       active_i,       // signal activity in the last window
  output fll_mode_e  fll_mode_o,

  // checker
  input  logic       locked_i,
  input  logic       full_locked_i,
  output logic       checker_hold_o,
  output logic       checker_restart_o,

  // thresholds
  input  logic       thr_done_i,
  input  logic       thr_rail_i,
  input  logic       thr_walk_fail_i,
  output thr_mode_e  thr_mode_o,

  // phase search
  input  logic       phase_done_i,
  input  logic       phase_fail_i,
  output logic       phase_start_o,

  output logic       load_o,
  output logic       inj_en_o,
  output seq_state_e state_o,
  output fail_e      fail_o,
  output logic       offset_done_o,
  output logic       trained_o
);

  seq_state_e  state_q, state_d;
  fail_e       fail_q, fail_d;
  logic [15:0] windows_q;
  logic        offset_done_q, offset_done_d, trained_q, trained_d;
  logic        fail_inj_q, fail_inj_d;
  logic        check_q, check_d;           // TRAIN done, waiting for the full checker
  logic        retry_q, retry_d;           // back from RUN, one LOCK time-out goes to FREQ
  logic [2:0]  check_windows_q;
  logic        check_timed_out, timed_out;

  assign check_timed_out = check_windows_q >= 3'(CheckWindows);

  // TIME-OUT IN REFERENCE WINDOWS
  always_comb begin
    unique case (state_q)
      SeqFreq:   timed_out = windows_q >= freq_timeout_i;
      SeqOffset: timed_out = windows_q >= offset_timeout_i;
      SeqLock:   timed_out = windows_q >= lock_timeout_i;
      SeqPhase:  timed_out = windows_q >= phase_timeout_i;
      SeqTrain:  timed_out = windows_q >= train_timeout_i;
      default:   timed_out = 1'b0;
    endcase
  end

  // NEXT STATE
  always_comb begin
    state_d       = state_q;
    fail_d        = fail_q;
    offset_done_d = offset_done_q;
    trained_d     = trained_q;
    check_d       = check_q;
    retry_d       = retry_q;

    unique case (state_q)
      SeqReset: begin
        fail_d        = FailNone;
        retry_d       = 1'b0;
        offset_done_d = 1'b0;
        trained_d     = 1'b0;
        if (enable_i) begin
          state_d = SeqFreq;
        end
      end

      // injection off
      SeqFreq: begin
        if (centred_i) begin
          if (offset_en_i && !offset_done_q) begin
            state_d = SeqOffset;
          end else begin
            state_d = SeqLock;
          end
        end else if (timed_out) begin
          state_d = SeqFail;
          fail_d  = FailFreq;
        end
      end

      // injection off, ring detuned so the sampling phase slips through every phase
      SeqOffset: begin
        if (thr_done_i) begin
          state_d       = SeqLock;
          offset_done_d = 1'b1;
        end else if (thr_rail_i) begin
          state_d = SeqFail;
          fail_d  = FailOffsetRail;
        end else if (thr_walk_fail_i || timed_out) begin
          state_d = SeqFail;
          fail_d  = FailOffset;
        end
      end

      // LOCK needs no checker, because PHASE has not yet found the eye. After a return from RUN
      // the phase and threshold codes are kept, and RUN needs the full checker again.
      SeqLock: begin
        if (lock_ok_i && !trained_q) begin
          state_d = SeqPhase;
        end else if (lock_ok_i && full_locked_i) begin
          state_d = SeqRun;
        end else if (timed_out && retry_q) begin
          state_d = SeqFreq;
          retry_d = 1'b0;
        end else if (timed_out) begin
          state_d = SeqFail;
          if (lock_ok_i) begin
            fail_d = FailCheck;
          end else begin
            fail_d = FailLock;
          end
        end
      end

      SeqPhase: begin
        if (phase_done_i) begin
          state_d = SeqTrain;
        end else if (phase_fail_i) begin
          state_d = SeqFail;
          fail_d  = FailPhaseWindow;
        end else if (timed_out) begin
          state_d = SeqFail;
          fail_d  = FailPhase;
        end
      end

      // with the outer thresholds trained, both bits of every symbol must check before RUN
      SeqTrain: begin
        if (check_q) begin
          if (full_locked_i) begin
            state_d   = SeqRun;
            trained_d = 1'b1;
            check_d   = 1'b0;
          end else if (check_timed_out) begin
            state_d = SeqFail;
            fail_d  = FailCheck;
            check_d = 1'b0;
          end
        end else if (thr_done_i) begin
          check_d = 1'b1;
        end else if (thr_rail_i) begin
          state_d = SeqFail;
          fail_d  = FailTrainRail;
        end else if (thr_walk_fail_i) begin
          state_d = SeqFail;
          fail_d  = FailTrainWalk;
        end else if (timed_out) begin
          state_d = SeqFail;
          fail_d  = FailTrain;
        end
      end

      SeqRun: begin
        retry_d = 1'b0;
        if (freq_lost_i) begin
          state_d = SeqFreq;
          retry_d = 1'b1;
        end
      end

      SeqFail: ;

      default: state_d = SeqReset;
    endcase

    if (restart_i || !enable_i) begin
      state_d = SeqReset;
      check_d = 1'b0;
    end

    // the watchdog gives up on a second restart without RUN in between
    if (watchdog_fail_i) begin
      state_d = SeqFail;
      fail_d  = FailWatchdog;
      check_d = 1'b0;
    end
  end

  // FAILED STATE KEEPS ITS INJECTION
  assign fail_inj_d = (state_d == SeqFail && state_q != SeqFail) ?
                      !(state_q == SeqFreq || state_q == SeqOffset) : fail_inj_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q       <= SeqReset;
      fail_q        <= FailNone;
      windows_q     <= '0;
      offset_done_q <= 1'b0;
      trained_q     <= 1'b0;
      fail_inj_q      <= 1'b1;
      check_q         <= 1'b0;
      retry_q         <= 1'b0;
      check_windows_q <= '0;
    end else begin
      state_q       <= state_d;
      fail_q        <= fail_d;
      offset_done_q <= offset_done_d;
      trained_q     <= trained_d;
      fail_inj_q    <= fail_inj_d;
      check_q       <= check_d;
      retry_q       <= retry_d;
      if (!check_q) begin
        check_windows_q <= '0;
      end else if (tick_i && !check_timed_out) begin
        check_windows_q <= check_windows_q + 3'd1;
      end
      if (state_d != state_q) begin
        windows_q <= '0;
      end else if (tick_i && windows_q != 16'hFFFF) begin
        windows_q <= windows_q + 16'd1;
      end
    end
  end

  // OUTPUTS
  always_comb begin
    fll_mode_o = FllHold;
    thr_mode_o = ThrHold;
    unique case (state_q)
      SeqReset:  fll_mode_o = FllLoad;
      SeqFreq:   fll_mode_o = FllFreq;
      SeqOffset: begin
        fll_mode_o = FllDetune;
        if (detuned_i) begin
          thr_mode_o = ThrOffset;
        end
      end
      SeqLock:   fll_mode_o = FllLock;
      SeqTrain:  thr_mode_o = ThrTrain;
      // tracking holds while the data is not there, or while the checker is unlocked on a PRBS7 pattern
      SeqRun: begin
        fll_mode_o = FllRun;
        if (thr_track_en_i && active_i && (locked_i || !check_en_i)) begin
          thr_mode_o = ThrTrack;
        end
      end
      default: ;
    endcase
  end

  assign phase_start_o     = state_q == SeqPhase;
  assign load_o            = state_q == SeqReset;
  assign checker_restart_o = check_d && !check_q;
  assign inj_en_o          = (state_q == SeqFail) ? fail_inj_q :
                             !(state_q == SeqFreq || state_q == SeqOffset);
  // a training walk misreads half of one level on purpose
  assign checker_hold_o    = state_q == SeqTrain && !check_q;
  assign state_o           = state_q;
  assign fail_o            = fail_q;
  assign offset_done_o     = offset_done_q;
  assign trained_o         = trained_q;

endmodule
