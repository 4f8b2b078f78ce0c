#include "demux.h"

#include <cmath>

namespace crux {

Edges choose_edges(double handoff_ui) {
  double position = handoff_ui - 2.0 * std::floor(handoff_ui / 2.0);
  int even = kEdgeFromUi <= position && position < kEdgeFromUi + 1.0 ? 0 : 1;
  return {even, 1 - even};
}

}  // namespace crux
