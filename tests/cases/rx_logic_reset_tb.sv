// Reset testbench of rx_logic: no output may be unknown once reset has been asserted.
`timescale 1ps / 1fs
module rx_logic_reset_tb;

  logic clk_fix = 1'b0, ref_clk = 1'b0, rst_n = 1'b1;
  logic [2:0] divider = 3'd0;
  logic clk_sym, clk_word;

  always #800 clk_fix = ~clk_fix;
  always #6400 ref_clk = ~ref_clk;
  always @(posedge clk_fix) divider <= divider + 3'd1;
  assign clk_sym  = ~divider[1];
  assign clk_word = ~divider[2];

  // DUT
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h40;
  logic [31:0] pwdata = '0, prdata;
  logic        pready, pslverr;
  logic [7:0]  de = 8'h5A, dout = 8'hA5;
  logic        early = 1'b0;
  logic [8:0]  ring;
  logic [3:0]  inj, pdtrim;
  logic [2:0]  pw, sel, fine;
  logic        edge_e, edge_o;
  logic [7:0]  th_eh, th_em, th_el, th_oh, th_om, th_ol;
  logic        rng_eh, rng_el, rng_oh, rng_ol;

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

  // CHECKS
  int failures = 0;

  task automatic check(string when);
    logic [255:0] outputs;
    outputs = {prdata, pready, pslverr, ring, inj, pw, pdtrim, sel, fine, edge_e, edge_o,
               th_eh, th_em, th_el, th_oh, th_om, th_ol, rng_eh, rng_el, rng_oh, rng_ol};
    if ($isunknown(outputs)) begin
      $display("FAIL unknown output %s: prdata %h ring %b inj %b pw %b pdtrim %b sel %b fine %b edges %b%b thresholds %h %h %h %h %h %h ranges %b%b%b%b",
               when, prdata, ring, inj, pw, pdtrim, sel, fine, edge_e, edge_o,
               th_eh, th_em, th_el, th_oh, th_om, th_ol, rng_eh, rng_el, rng_oh, rng_ol);
      failures++;
    end
  endtask

  // every status and configuration address, read while the sequencer runs
  task automatic sweep_reads(string when);
    for (int address = 0; address <= 8'h58; address += 4) begin
      paddr = 8'(address);
      #1;
      check($sformatf("%s, address %h", when, address));
    end
    paddr = 8'h40;
  endtask

  initial begin
    #3000 rst_n = 1'b0;
    #1;
    check("at the reset edge");
    #50000;
    check("in reset");
    sweep_reads("in reset");
    rst_n = 1'b1;
    repeat (40) begin
      @(posedge clk_word);
      #100;
      check("after reset");
    end
    sweep_reads("after reset");
    if (failures == 0) $display("PASS rx_logic_reset");
    else $display("FAIL rx_logic_reset: %0d unknown outputs", failures);
    $finish;
  end

endmodule
