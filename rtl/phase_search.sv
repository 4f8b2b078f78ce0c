// PHASE sweep of phase_sel and fine that keeps the centre of the checker's error-free window.
module phase_search (
  input  logic              clk_i,
  input  logic              rst_ni,

  input  logic              load_i,
  input  logic [2:0]        sel_init_i,
  input  logic [2:0]        fine_init_i,
  input  logic              start_i,       // level, held through the sweep
  input  logic [7:0]        k_i,           // middle-slicer offset in LSB
  input  logic [2:0]        fine_last_i,   // last fine code swept in a sel step, from the fine step
  input  logic [7:0]        settle_words_i,
  input  logic [7:0]        relock_words_i,
  input  logic [7:0]        dwell_words_i,

  input  logic              locked_i,
  input  logic [4:0]        word_errors_i,

  output logic [2:0]        sel_o,
  output logic [2:0]        fine_o,
  output logic signed [7:0] mid_offset_o,
  output logic              restart_o,     // checker relock
  output logic              done_o,
  output logic              fail_o
);

  // The measured fine step is 33 to 52 ps over the corners, so a sel step of 0.25 UI holds 4 to 6
  // fine codes. Sweeping exactly the codes that fill it keeps the delay growing with the index.
  localparam int unsigned MaxCodes   = 64;
  localparam int unsigned IndexWidth = $clog2(2 * MaxCodes);
  localparam int unsigned PosWidth   = $clog2(MaxCodes);

  logic [PosWidth:0] codes;
  assign codes = (PosWidth + 1)'({fine_last_i, 3'b000}) + (PosWidth + 1)'(8);

  typedef enum logic [3:0] {
    PhIdle,
    PhSettle,
    PhRelock,
    PhDwell,
    PhScan,
    PhTie,
    PhPick,
    PhDone,
    PhFail
  } ph_state_e;

  // CODE ORDER
  // The sweep runs sel-major, so the delay grows with the index and wraps after 2 UI.
  function automatic logic [5:0] next_code(logic [5:0] code, logic [2:0] fine_last);
    return (code[2:0] >= fine_last) ? {code[5:3] + 3'd1, 3'd0} : code + 6'd1;
  endfunction

  function automatic logic [5:0] previous_code(logic [5:0] code, logic [2:0] fine_last);
    return (code[2:0] == 3'd0) ? {code[5:3] - 3'd1, fine_last} : code - 6'd1;
  endfunction

  ph_state_e             state_q, state_d;
  logic [IndexWidth-1:0] index_q, index_d;
  logic                  minus_q, minus_d;     // second pass of a code, offset -k
  logic                  clean_q, clean_d;     // no error in either pass so far
  logic [7:0]            wait_q, wait_d;
  logic [MaxCodes-1:0]   pass_q, pass_d;
  logic [PosWidth:0]     run_q, run_d, best_q, best_d;
  logic [5:0]            code_q, code_d, scan_code_q, scan_code_d, best_code_q, best_code_d;
  logic signed [7:0]     offset_q, offset_d;
  logic                  restart_q, restart_d;
  logic [PosWidth-1:0]   position, centre_position, best_centre_q, best_centre_d;
  logic [PosWidth:0]     run_next, half_run;
  logic [5:0]            run_start_q, run_start_d, best_start_q, best_start_d;
  logic                  tie_q, tie_d;         // testing the ends of an even run
  logic                  side_q, side_d;       // 0: the run's last code, 1: its first
  logic [3:0]            level_q, level_d;
  logic [1:0]            end_fail_q, end_fail_d;

  assign position = PosWidth'((index_q >= IndexWidth'(codes)) ? index_q - IndexWidth'(codes)
                                                               : index_q);

  // The sweep covers the same eye twice, 1 UI apart. A code counts as clean only where its twin
  // is clean too, so that one code more or less at an edge of either copy, a step of 0.04 to
  // 0.06 UI, does not move the centre by half a step.
  logic [PosWidth:0]   twin_sum;
  logic [PosWidth-1:0] twin;
  logic                clean_both;

  assign twin_sum   = (PosWidth + 1)'(position) + (codes >> 1);
  assign twin       = PosWidth'((twin_sum >= codes) ? twin_sum - codes : twin_sum);
  assign clean_both = pass_q[position] && pass_q[twin];

  // centre of the run that ends here, going back round the 2 UI
  assign run_next        = (run_q == codes) ? run_q : run_q + 1'b1;
  assign half_run        = (run_next - 1'b1) >> 1;
  assign centre_position = ((PosWidth + 1)'(position) >= half_run) ?
                           PosWidth'((PosWidth + 1)'(position) - half_run) :
                           PosWidth'((PosWidth + 1)'(position) + codes - half_run);

  // An even run leaves its centre between two codes, half a fine step (up to 0.032 UI) from
  // either. The eye narrows as the middle slicer moves off zero, so its two end codes are tested
  // at a margin raised by k/4 a level: the end that fails first lies nearer its edge, and the
  // middle code on the far side of the centre is kept.
  function automatic logic signed [7:0] tie_margin(logic [7:0] k, logic [3:0] level);
    logic [9:0] margin;
    margin = 10'(k) + 10'(level) * 10'(k >> 2);
    return (margin > 10'd127) ? 8'sd127 : $signed(margin[7:0]);
  endfunction

  always_comb begin
    state_d     = state_q;
    index_d     = index_q;
    minus_d     = minus_q;
    clean_d     = clean_q;
    wait_d      = wait_q;
    pass_d      = pass_q;
    run_d       = run_q;
    best_d      = best_q;
    code_d      = code_q;
    scan_code_d = scan_code_q;
    best_code_d = best_code_q;
    best_centre_d = best_centre_q;
    run_start_d = run_start_q;
    best_start_d = best_start_q;
    tie_d       = tie_q;
    side_d      = side_q;
    level_d     = level_q;
    end_fail_d  = end_fail_q;
    offset_d    = offset_q;
    restart_d   = 1'b0;

    if (load_i) begin
      code_d = {sel_init_i, fine_init_i};
    end

    unique case (state_q)
      PhIdle: begin
        if (start_i) begin
          state_d   = PhSettle;
          index_d   = '0;
          minus_d   = 1'b0;
          clean_d   = 1'b1;
          tie_d     = 1'b0;
          code_d    = '0;
          offset_d  = $signed(k_i);
          wait_d    = settle_words_i;
          restart_d = 1'b1;
        end
      end

      // the checker relocks after each step, once the new code has reached it
      PhSettle: begin
        if (wait_q == '0) begin
          state_d = PhRelock;
          wait_d  = relock_words_i;
        end else begin
          wait_d    = wait_q - 1'b1;
          restart_d = 1'b1;
        end
      end

      PhRelock: begin
        if (locked_i) begin
          state_d = PhDwell;
          wait_d  = dwell_words_i;
        end else if (wait_q == '0) begin
          clean_d = 1'b0;
          state_d = PhDwell;
          wait_d  = '0;
        end else begin
          wait_d = wait_q - 1'b1;
        end
      end

      PhDwell: begin
        if (!locked_i || word_errors_i != '0) begin
          clean_d = 1'b0;
        end
        if (wait_q == '0 || !clean_d) begin
          state_d   = PhSettle;
          wait_d    = settle_words_i;
          restart_d = 1'b1;
          if (!minus_q) begin
            minus_d  = 1'b1;
            offset_d = tie_q ? -offset_q : -$signed(k_i);
          end else if (tie_q) begin
            end_fail_d = end_fail_q | {side_q & !clean_d, !side_q & !clean_d};
            state_d    = PhTie;
            minus_d    = 1'b0;
            clean_d    = 1'b1;
            restart_d  = 1'b0;
          end else begin
            pass_d[PosWidth'(index_q)] = clean_d;
            minus_d  = 1'b0;
            clean_d  = 1'b1;
            offset_d = $signed(k_i);
            index_d  = index_q + 1'b1;
            code_d   = next_code(code_q, fine_last_i);
            if (index_q == IndexWidth'(codes - 1'b1)) begin
              state_d     = PhScan;
              index_d     = '0;
              run_d       = '0;
              best_d      = '0;
              best_centre_d = '0;
              scan_code_d = '0;
              offset_d    = '0;
              restart_d   = 1'b0;
            end
          end
        end else begin
          wait_d = wait_q - 1'b1;
        end
      end

      // Longest run of clean codes, going round twice so that a run may wrap past the last code.
      // Of two runs as long, the one whose centre is the lower code is kept, wherever the sweep
      // meets its end.
      PhScan: begin
        if (clean_both) begin
          run_d = run_next;
          if (run_q == '0) begin
            run_start_d = scan_code_q;
          end
          if (run_d > best_q || run_d == best_q && centre_position < best_centre_q) begin
            best_d        = run_d;
            best_code_d   = scan_code_q;
            best_start_d  = run_start_d;
            best_centre_d = centre_position;
          end
        end else begin
          run_d = '0;
        end
        index_d     = index_q + 1'b1;
        scan_code_d = (position == PosWidth'(codes - 1'b1)) ? 6'd0 : next_code(scan_code_q, fine_last_i);
        if (index_q == IndexWidth'({codes, 1'b0} - 1'b1)) begin
          state_d = PhPick;
          code_d  = best_code_d;
          // steps back from the run's last code to its centre, the upper one of an even run
          run_d   = (best_d - 1'b1) >> 1;
          if (!best_d[0] && best_d != '0 && best_d != codes) begin
            state_d    = PhTie;
            tie_d      = 1'b1;
            side_d     = 1'b1;
            level_d    = '0;
            end_fail_d = '0;
          end
        end
      end

      // one end code a pass at each level, the last code first
      PhTie: begin
        if (side_q && end_fail_q != '0 || side_q && level_q == '1) begin
          state_d  = PhPick;
          tie_d    = 1'b0;
          code_d   = best_code_q;
          offset_d = '0;
          if (end_fail_q == 2'b01) begin
            run_d = best_q >> 1;
          end
        end else begin
          state_d   = PhSettle;
          side_d    = !side_q;
          level_d   = side_q ? level_q + 1'b1 : level_q;
          code_d    = side_q ? best_code_q : best_start_q;
          offset_d  = tie_margin(k_i, level_d);
          wait_d    = settle_words_i;
          restart_d = 1'b1;
        end
      end

      PhPick: begin
        if (best_q == '0) begin
          state_d = PhFail;
        end else if (run_q == '0) begin
          state_d   = PhDone;
          restart_d = 1'b1;
        end else begin
          code_d = previous_code(code_q, fine_last_i);
          run_d  = run_q - 1'b1;
        end
      end

      PhDone, PhFail: ;

      default: state_d = PhIdle;
    endcase

    if (!start_i) begin
      state_d  = PhIdle;
      offset_d = '0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q     <= PhIdle;
      index_q     <= '0;
      minus_q     <= 1'b0;
      clean_q     <= 1'b1;
      wait_q      <= '0;
      pass_q      <= '0;
      run_q       <= '0;
      best_q      <= '0;
      code_q      <= '0;
      scan_code_q <= '0;
      best_code_q <= '0;
      best_centre_q <= '0;
      run_start_q <= '0;
      best_start_q <= '0;
      tie_q       <= 1'b0;
      side_q      <= 1'b0;
      level_q     <= '0;
      end_fail_q  <= '0;
      offset_q    <= '0;
      restart_q   <= 1'b0;
    end else begin
      state_q     <= state_d;
      index_q     <= index_d;
      minus_q     <= minus_d;
      clean_q     <= clean_d;
      wait_q      <= wait_d;
      pass_q      <= pass_d;
      run_q       <= run_d;
      best_q      <= best_d;
      code_q      <= code_d;
      scan_code_q <= scan_code_d;
      best_code_q <= best_code_d;
      best_centre_q <= best_centre_d;
      run_start_q <= run_start_d;
      best_start_q <= best_start_d;
      tie_q       <= tie_d;
      side_q      <= side_d;
      level_q     <= level_d;
      end_fail_q  <= end_fail_d;
      offset_q    <= offset_d;
      restart_q   <= restart_d;
    end
  end

  assign sel_o        = code_q[5:3];
  assign fine_o       = code_q[2:0];
  assign mid_offset_o = offset_q;
  assign restart_o    = restart_q;
  assign done_o       = state_q == PhDone;
  assign fail_o       = state_q == PhFail;

endmodule
