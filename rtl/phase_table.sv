// Demux retiming edges and the pair-order bit for each phase code, one table for every corner.
module phase_table #(
  // Bit 8*sel + fine. The values follow choose_edges in benches/lane.py (the rising edge serves
  // data changes 0.76 to 1.76 UI after a clk_fix rising edge), applied to the middle of the four
  // corners' data-change times: the measured change at sel 0 and fine 0 (0.65 UI at ff_cold to
  // 1.05 UI at ss_hot) plus 0.25 UI a sel step and each corner's own fine table. The worst corner
  // then keeps 0.19 UI (152 ps) from a bad zone.
  parameter logic [63:0] EdgeEven = 64'h0FFF_FFFF_F000_0000,
  // The odd bank's symbol of a word comes first when the even bank retimes on the falling edge,
  // because that path hands off one UI sooner (lane runs at ss_cold: edge_e 0 even first, 1 odd).
  parameter logic [63:0] OddFirst = 64'h0FFF_FFFF_F000_0000
) (
  input  logic [2:0] sel_i,
  input  logic [2:0] fine_i,
  output logic       edge_e_o,
  output logic       edge_o_o,
  output logic       odd_first_o
);

  logic [5:0] code;
  assign code = {sel_i, fine_i};

  assign edge_e_o    = EdgeEven[code];
  assign edge_o_o    = ~EdgeEven[code];
  assign odd_first_o = OddFirst[code];

endmodule
