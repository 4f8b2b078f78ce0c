#pragma once

#include <vector>

#include "corner.h"

namespace crux {

// One first-order section (1 + s tau_zero) / (1 + s tau_pole), bilinear on the sample step
class Section {
 public:
  Section(double tau_zero, double tau_pole, double step);
  double operator()(double x);
  void reset();

 private:
  double b0_ = 1, b1_ = 0, a1_ = 0;
  double x1_ = 0, y1_ = 0;
};

// H(s) = G (1 + s / wz) / ((1 + s / wp1)(1 + s / wp2)), with w = 2 pi f and G from dB
class Ctle {
 public:
  Ctle(const Corner &corner, double step);
  double operator()(double x);
  void filter(double *wave, long size);
  void reset();

 private:
  double gain_;
  Section first_;      // the zero over the slower pole
  Section second_;     // the faster pole
};

}  // namespace crux
