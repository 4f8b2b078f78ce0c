#include "thresholds.h"

#include <stdexcept>
#include <string>

namespace crux {

double threshold_mv(const Corner &corner, Slicer slicer, int code, bool range) {
  if (code < kCodeMin || code > kCodeMax)
    throw std::out_of_range("DAC code " + std::to_string(code) + " outside -128 to 127");

  // Code 0 counts as positive: the range legs follow the offset-binary MSB
  double steps = code;
  double ratio = corner.dac_ratio;
  if (range) {
    steps += code >= 0 ? corner.dac_range_offset_lsb : -corner.dac_range_offset_lsb;
    ratio = corner.dac_ratio_range;
  }
  return ratio * corner.dac_step_mv * steps + corner.slicer_offset_mv(slicer);
}

bool decide(const Corner &corner, Slicer slicer, int code, bool range, double input_mv) {
  return input_mv > threshold_mv(corner, slicer, code, range);
}

}  // namespace crux
