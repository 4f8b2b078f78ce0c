// Control logic of the PAM4 receiver slice, wired to the slice's codes and demux words.
module rx_logic
  import crux_pkg::*;
#(
  parameter logic [8:0] RingMin = 9'd32
) (
  input  logic        clk_word_i,
  input  logic        clk_sym_i,
  input  logic        ref_clk_i,
  input  logic        rst_ni,

  // APB, on clk_word
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  // demux words on clk_sym, phase detector
  input  logic [7:0]  de_i,
  input  logic [7:0]  do_i,
  input  logic        early_i,

  // clock path
  output logic [8:0]  ring_o,
  output logic [3:0]  inj_o,
  output logic [2:0]  pw_o,
  output logic [3:0]  pdtrim_o,
  output logic [2:0]  sel_o,
  output logic [2:0]  fine_o,
  output logic        edge_e_o,
  output logic        edge_o_o,

  // threshold DACs, even bank then odd, upper first
  output logic [7:0]  th_eh_o,
  output logic [7:0]  th_em_o,
  output logic [7:0]  th_el_o,
  output logic [7:0]  th_oh_o,
  output logic [7:0]  th_om_o,
  output logic [7:0]  th_ol_o,
  output logic        rng_eh_o,
  output logic        rng_el_o,
  output logic        rng_oh_o,
  output logic        rng_ol_o
);

  // RESETS
  // The watchdog resets the word and symbol domains, which loads the mid ring code at once while
  // clk_word is stopped. The configuration registers other than the ring code reset only on the
  // external reset.
  logic restart_word, rst_word_n, rst_cfg_n, rst_sym_n, rst_ref_n, watchdog_fired, watchdog_give_up;
  logic [1:0] watchdog_fires;
  logic in_run;

  rst_sync u_rst_ref (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_ref_n)
  );

  rst_sync u_rst_word (
    .clk_i  (clk_word_i),
    .rst_ni (rst_ni && !restart_word),
    .rst_no (rst_word_n)
  );

  rst_sync u_rst_cfg (
    .clk_i  (clk_word_i),
    .rst_ni (rst_ni),
    .rst_no (rst_cfg_n)
  );

  rst_sync u_rst_sym (
    .clk_i  (clk_sym_i),
    .rst_ni (rst_ni && !restart_word),
    .rst_no (rst_sym_n)
  );

  // REFERENCE CLOCK DOMAIN
  logic [15:0] ref_gray;

  ref_count u_ref_count (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_n),
    .gray_o (ref_gray)
  );

  watchdog u_watchdog (
    .clk_word_i  (clk_word_i),
    .rst_word_ni (rst_word_n),
    .ref_clk_i   (ref_clk_i),
    .rst_ref_ni  (rst_ref_n),
    .run_i       (in_run),
    .restart_o   (restart_word),
    .fired_o     (watchdog_fired),
    .fires_o     (watchdog_fires),
    .give_up_o   (watchdog_give_up)
  );

  logic       watchdog_seen, watchdog_fail;
  logic [1:0] watchdog_fires_seen;

  sync_2ff #(.Width(4)) u_watchdog_sync (
    .clk_i  (clk_word_i),
    .rst_ni (rst_word_n),
    .d_i    ({watchdog_give_up, watchdog_fires, watchdog_fired}),
    .q_o    ({watchdog_fail, watchdog_fires_seen, watchdog_seen})
  );

  // REGISTERS
  cfg_t    cfg;
  status_t status;
  logic    config_restart, count_clear;

  regs #(
    .RingMin (RingMin)
  ) u_regs (
    .clk_i       (clk_word_i),
    .rst_ni      (rst_cfg_n),
    .rst_ring_ni (rst_word_n),
    .psel_i      (psel_i),
    .penable_i   (penable_i),
    .pwrite_i    (pwrite_i),
    .paddr_i     (paddr_i),
    .pwdata_i    (pwdata_i),
    .prdata_o    (prdata_o),
    .pready_o    (pready_o),
    .pslverr_o   (pslverr_o),
    .cfg_o       (cfg),
    .restart_o   (config_restart),
    .clear_o     (count_clear),
    .status_i    (status)
  );

  // PHASE CODE AND DEMUX EDGES
  logic [2:0] sel, fine;
  logic       table_edge_e, table_edge_o, table_odd_first;
  logic       edge_e, edge_o, odd_first;

  phase_table u_phase_table (
    .sel_i       (sel),
    .fine_i      (fine),
    .edge_e_o    (table_edge_e),
    .edge_o_o    (table_edge_o),
    .odd_first_o (table_odd_first)
  );

  assign edge_e    = cfg.table_en ? table_edge_e    : cfg.edge_e;
  assign edge_o    = cfg.table_en ? table_edge_o    : cfg.edge_o;
  assign odd_first = cfg.table_en ? table_odd_first : cfg.odd_first;

  // DESERIALIZER
  logic [31:0] word;

  deser12 u_deser12 (
    .clk_sym_i   (clk_sym_i),
    .rst_sym_ni  (rst_sym_n),
    .clk_word_i  (clk_word_i),
    .rst_word_ni (rst_word_n),
    .de_i        (de_i),
    .do_i        (do_i),
    .odd_first_i (odd_first),
    .word_o      (word)
  );

  // CHECKER
  logic        locked, full_locked, compare, checker_restart, checker_hold;
  logic        search_restart, seq_restart;
  logic [15:0] skip;

  assign checker_restart = search_restart || seq_restart;
  logic [31:0] received, expected, symbols, errors;
  logic [4:0]  word_errors;

  prbs7_check u_prbs7_check (
    .clk_i         (clk_word_i),
    .rst_ni        (rst_word_n),
    .word_i        (word),
    .restart_i     (checker_restart),
    .hold_i        (checker_hold),
    .clear_i       (count_clear),
    .skip_i        (skip),
    .locked_o      (locked),
    .full_locked_o (full_locked),
    .compare_o     (compare),
    .received_o    (received),
    .expected_o    (expected),
    .word_errors_o (word_errors),
    .symbols_o     (symbols),
    .errors_o      (errors)
  );

  // FREQUENCY AND PHASE LOOP
  logic        early;
  fll_mode_e   fll_mode;
  logic [8:0]  ring;
  logic [3:0]  pdtrim;
  logic [15:0] ref_count;
  logic        tick, centred, detuned, lock_ok, pdtrim_rail, freq_lost, active;

  sync_2ff u_early_sync (
    .clk_i  (clk_word_i),
    .rst_ni (rst_word_n),
    .d_i    (early_i),
    .q_o    (early)
  );

  fll #(
    .RingMin (RingMin)
  ) u_fll (
    .clk_i         (clk_word_i),
    .rst_ni        (rst_word_n),
    .mode_i        (fll_mode),
    .ring_init_i   (cfg.ring),
    .pdtrim_init_i (cfg.pdtrim),
    .track_en_i    (cfg.ring_track_en),
    .ref_gray_i    (ref_gray),
    .early_i       (early),
    .word_i        (word),
    .ring_o        (ring),
    .pdtrim_o      (pdtrim),
    .tick_o        (tick),
    .ref_count_o   (ref_count),
    .centred_o     (centred),
    .detuned_o     (detuned),
    .lock_ok_o     (lock_ok),
    .pdtrim_rail_o (pdtrim_rail),
    .active_o      (active),
    .freq_lost_o   (freq_lost)
  );

  // THRESHOLDS
  thr_mode_e         thr_mode;
  logic [5:0][7:0]   thr;
  logic signed [7:0] mid_offset;
  logic              thr_done, thr_rail, thr_walk_fail, load;
  logic [3:0]        range;

  thr_adapt u_thr_adapt (
    .clk_i           (clk_word_i),
    .rst_ni          (rst_word_n),
    .mode_i          (thr_mode),
    .load_i          (load),
    .thr_init_i      (cfg.thr),
    .settle_words_i  (cfg.settle_words),
    .observe_words_i (cfg.observe_words),
    .walk_limit_i    (cfg.walk_limit),
    .range_i         (cfg.range),
    .range_offset_i  (cfg.range_offset),
    .odd_first_i     (odd_first),
    .mid_offset_i    (mid_offset),
    .word_i          (word),
    .compare_i       (compare),
    .received_i      (received),
    .expected_i      (expected),
    .thr_o           (thr),
    .range_o         (range),
    .skip_o          (skip),
    .done_o          (thr_done),
    .rail_o          (thr_rail),
    .walk_fail_o     (thr_walk_fail)
  );

  // PHASE SEARCH
  logic phase_start, phase_done, phase_fail;

  phase_search u_phase_search (
    .clk_i          (clk_word_i),
    .rst_ni         (rst_word_n),
    .load_i         (load),
    .sel_init_i     (cfg.sel),
    .fine_init_i    (cfg.fine),
    .start_i        (phase_start),
    .k_i            (cfg.phase_k),
    .fine_last_i    (cfg.fine_last),
    .settle_words_i (cfg.settle_words),
    .relock_words_i (cfg.relock_words),
    .dwell_words_i  (cfg.dwell_words),
    .locked_i       (locked),
    .word_errors_i  (word_errors),
    .sel_o          (sel),
    .fine_o         (fine),
    .mid_offset_o   (mid_offset),
    .restart_o      (search_restart),
    .done_o         (phase_done),
    .fail_o         (phase_fail)
  );

  // SEQUENCER
  seq_state_e state;
  fail_e      fail;
  logic       inj_en, offset_done, trained;

  seq u_seq (
    .clk_i            (clk_word_i),
    .rst_ni           (rst_word_n),
    .enable_i         (cfg.seq_en),
    .restart_i        (config_restart),
    .watchdog_fail_i  (watchdog_fail),
    .offset_en_i      (cfg.offset_en),
    .thr_track_en_i   (cfg.thr_track_en),
    .check_en_i       (cfg.check_en),
    .freq_timeout_i   (cfg.freq_timeout),
    .offset_timeout_i (cfg.offset_timeout),
    .lock_timeout_i   (cfg.lock_timeout),
    .phase_timeout_i  (cfg.phase_timeout),
    .train_timeout_i  (cfg.train_timeout),
    .tick_i           (tick),
    .centred_i        (centred),
    .detuned_i        (detuned),
    .lock_ok_i        (lock_ok),
    .freq_lost_i      (freq_lost),
    .active_i         (active),
    .locked_i         (locked),
    .fll_mode_o       (fll_mode),
    .full_locked_i    (full_locked),
    .checker_hold_o   (checker_hold),
    .checker_restart_o (seq_restart),
    .thr_done_i       (thr_done),
    .thr_rail_i       (thr_rail),
    .thr_walk_fail_i  (thr_walk_fail),
    .thr_mode_o       (thr_mode),
    .phase_done_i     (phase_done),
    .phase_fail_i     (phase_fail),
    .phase_start_o    (phase_start),
    .load_o           (load),
    .inj_en_o         (inj_en),
    .state_o          (state),
    .fail_o           (fail),
    .offset_done_o    (offset_done),
    .trained_o        (trained)
  );

  // registered, because the watchdog takes it into ref_clk
  always_ff @(posedge clk_word_i or negedge rst_word_n) begin
    if (!rst_word_n) begin
      in_run <= 1'b0;
    end else begin
      in_run <= state == SeqRun;
    end
  end

  // STATUS
  assign status.state       = state;
  assign status.fail        = fail;
  assign status.locked      = locked;
  assign status.pdtrim_rail = pdtrim_rail;
  assign status.watchdog    = watchdog_seen;
  assign status.watchdog_fires = watchdog_fires_seen;
  assign status.offset_done = offset_done;
  assign status.trained     = trained;
  assign status.ring        = ring;
  assign status.pdtrim      = pdtrim;
  assign status.sel         = sel;
  assign status.fine        = fine;
  assign status.edge_e      = edge_e;
  assign status.edge_o      = edge_o;
  assign status.odd_first   = odd_first;
  assign status.thr         = thr;
  assign status.ref_count   = ref_count;
  assign status.symbols     = symbols;
  assign status.errors      = errors;

  // SLICE CODES
  assign ring_o   = ring;
  assign inj_o    = inj_en ? cfg.inj : 4'd0;
  assign pw_o     = cfg.pw;
  assign pdtrim_o = pdtrim;
  assign sel_o    = sel;
  assign fine_o   = fine;
  assign edge_e_o = edge_e;
  assign edge_o_o = edge_o;
  assign th_eh_o  = thr[0];
  assign th_em_o  = thr[1];
  assign th_el_o  = thr[2];
  assign th_oh_o  = thr[3];
  assign th_om_o  = thr[4];
  assign th_ol_o  = thr[5];
  assign rng_eh_o = range[0];
  assign rng_el_o = range[1];
  assign rng_oh_o = range[2];
  assign rng_ol_o = range[3];

endmodule
