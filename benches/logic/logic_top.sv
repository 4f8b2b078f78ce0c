// Top of the logic bench: rx_logic closed around the slice model through DPI-C.
module logic_top
  import crux_pkg::*;
(
  input  logic        clk_word_i,
  input  logic        clk_sym_i,
  input  logic        ref_clk_i,
  input  logic        rst_ni,

  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  // slice codes and a view of the sequencer for the cases
  output logic [8:0]  ring_o,
  output logic [3:0]  inj_o,
  output logic [2:0]  pw_o,
  output logic [3:0]  pdtrim_o,
  output logic [2:0]  sel_o,
  output logic [2:0]  fine_o,
  output logic        edge_e_o,
  output logic        edge_o_o,
  output logic [7:0]  th_o [6],
  output logic [3:0]  rng_o,
  output logic [2:0]  state_o,
  output logic [3:0]  fail_o,
  output logic        locked_o,
  output logic        checking_o,
  output logic        odd_first_o,
  output logic [10:0] early_count_o,
  output logic [10:0] early_ref_o,
  output logic [63:0] phase_pass_o,
  output logic [2:0]  thr_slicer_o,  // slicer under walk
  output logic [31:0] errors_o
);

  import "DPI-C" function void slice_codes(
    input int ring, input int inj, input int pw, input int pdtrim, input int sel, input int fine,
    input int edge_e, input int edge_o, input int th_eh, input int th_em, input int th_el,
    input int th_oh, input int th_om, input int th_ol, input int rng_eh, input int rng_el,
    input int rng_oh, input int rng_ol);
  import "DPI-C" function void slice_words(output byte even, output byte odd);
  import "DPI-C" function bit slice_early();

  logic [7:0] de_q, do_q;
  logic       early_q;
  logic       rng_eh, rng_el, rng_oh, rng_ol;

  rx_logic dut (
    .clk_word_i (clk_word_i),
    .clk_sym_i  (clk_sym_i),
    .ref_clk_i  (ref_clk_i),
    .rst_ni     (rst_ni),
    .psel_i     (psel_i),
    .penable_i  (penable_i),
    .pwrite_i   (pwrite_i),
    .paddr_i    (paddr_i),
    .pwdata_i   (pwdata_i),
    .prdata_o   (prdata_o),
    .pready_o   (pready_o),
    .pslverr_o  (pslverr_o),
    .de_i       (de_q),
    .do_i       (do_q),
    .early_i    (early_q),
    .ring_o     (ring_o),
    .inj_o      (inj_o),
    .pw_o       (pw_o),
    .pdtrim_o   (pdtrim_o),
    .sel_o      (sel_o),
    .fine_o     (fine_o),
    .edge_e_o   (edge_e_o),
    .edge_o_o   (edge_o_o),
    .th_eh_o    (th_o[0]),
    .th_em_o    (th_o[1]),
    .th_el_o    (th_o[2]),
    .th_oh_o    (th_o[3]),
    .th_om_o    (th_o[4]),
    .th_ol_o    (th_o[5]),
    .rng_eh_o   (rng_eh),
    .rng_el_o   (rng_el),
    .rng_oh_o   (rng_oh),
    .rng_ol_o   (rng_ol)
  );

  assign rng_o       = {rng_ol, rng_oh, rng_el, rng_eh};
  assign state_o     = dut.u_seq.state_q;
  assign fail_o      = dut.u_seq.fail_q;
  assign locked_o    = dut.u_prbs7_check.locked_q;
  assign checking_o  = dut.u_seq.check_q;
  assign odd_first_o = dut.odd_first;
  assign early_count_o = dut.u_fll.early_last_q;
  assign early_ref_o   = dut.u_fll.early_ref_q;
  assign phase_pass_o  = dut.u_phase_search.pass_q;
  assign thr_slicer_o  = dut.u_thr_adapt.slicer_q;
  assign errors_o      = dut.u_prbs7_check.errors_q;

  // CODES TO THE SLICE
  // The watchdog loads the mid ring code while clk_word is stopped, so the codes follow every change.
  always_comb begin
    slice_codes(int'(ring_o), int'(inj_o), int'(pw_o), int'(pdtrim_o), int'(sel_o), int'(fine_o),
                int'(edge_e_o), int'(edge_o_o), int'(th_o[0]), int'(th_o[1]), int'(th_o[2]),
                int'(th_o[3]), int'(th_o[4]), int'(th_o[5]), int'(rng_eh), int'(rng_el),
                int'(rng_oh), int'(rng_ol));
  end

  // DEMUX WORDS AND PHASE DETECTOR
  // The demux latches its words on clk_sym falling, so they are stable at the logic's rising edge.
  always_ff @(negedge clk_sym_i) begin
    byte even, odd;
    slice_words(even, odd);
    de_q <= even;
    do_q <= odd;
  end

  always_ff @(negedge clk_word_i) begin
    early_q <= slice_early();
  end

endmodule
