#pragma once

#include "corner.h"

namespace crux {

constexpr int kCodeMin = -128;
constexpr int kCodeMax = 127;

// Threshold at the slicer (mV, differential) for a two's complement code and the range bit:
// ratio(range) * step * (code + range * sign(code) * range_offset) + slicer offset
double threshold_mv(const Corner &corner, Slicer slicer, int code, bool range);

// The slicer's decision on a differential input (mV)
bool decide(const Corner &corner, Slicer slicer, int code, bool range, double input_mv);

}  // namespace crux
