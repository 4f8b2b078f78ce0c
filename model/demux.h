#pragma once

namespace crux {

// Data changes from here to one UI later are retimed on clk_fix rising (benches/lane.py)
constexpr double kEdgeFromUi = 0.76;

struct Edges {
  int even;       // 0 rising, 1 falling clk_fix
  int odd;
};

// Retiming edges from where the even data changes after a clk_fix rising edge (UI, modulo 2)
Edges choose_edges(double handoff_ui);

}  // namespace crux
