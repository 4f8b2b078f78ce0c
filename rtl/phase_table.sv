// Demux retiming edges and the pair-order bit for each phase code, one table for every corner.
module phase_table #(
  // Bit 8*sel + fine, written by benches/logic/phase_table.py. Each code takes the edge that keeps
  // the data change farthest from demux14's bad zones at every corner, over two measurements of
  // the change at sel 0 and fine 0: the lane's (0.65 UI at ff_cold to 1.05 UI at ss_hot) and the
  // corner files' handoff_ps from the block runs, which read 0.13 to 0.23 UI later. The worst
  // corner then keeps 162 ps from a bad zone.
  parameter logic [63:0] EdgeEven = 64'h013F_FFFF_FEC0_0000,
  // The odd bank's symbol of a word comes first when the even bank retimes on the falling edge,
  // because that path hands off one UI sooner (lane runs at ss_cold: edge_e 0 even first, 1 odd).
  parameter logic [63:0] OddFirst = 64'h013F_FFFF_FEC0_0000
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
