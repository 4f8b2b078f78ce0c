#include "ctle.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace crux {

namespace {

double time_constant(double frequency) {
  return std::isinf(frequency) ? 0.0 : 1.0 / (2 * M_PI * frequency);
}

double slower_pole(const Corner &corner) {
  return std::max(time_constant(corner.ctle_pole1_hz), time_constant(corner.ctle_pole2_hz));
}

double faster_pole(const Corner &corner) {
  return std::min(time_constant(corner.ctle_pole1_hz), time_constant(corner.ctle_pole2_hz));
}

}  // namespace

Section::Section(double tau_zero, double tau_pole, double step) {
  if (!(step > 0)) throw std::invalid_argument("sample step must be positive");
  if (tau_pole == 0) {
    if (tau_zero != 0) throw std::invalid_argument("a zero without a pole is improper");
    return;
  }

  // The bilinear map moves a corner f to tan(pi f T) / (pi f T) of itself: 2% at f T = 0.075,
  // and 27% at the limit of f T = 0.25 taken here
  if (tau_pole < step / (2 * M_PI * 0.25) || (tau_zero > 0 && tau_zero < step / (2 * M_PI * 0.25)))
    throw std::invalid_argument("sample step too coarse for the CTLE's corners");

  // s = (2 / T)(1 - 1/z) / (1 + 1/z)
  double k = 2 / step;
  double a0 = 1 + k * tau_pole;
  b0_ = (1 + k * tau_zero) / a0;
  b1_ = (1 - k * tau_zero) / a0;
  a1_ = (1 - k * tau_pole) / a0;
}

double Section::operator()(double x) {
  double y = b0_ * x + b1_ * x1_ - a1_ * y1_;
  x1_ = x;
  y1_ = y;
  return y;
}

void Section::reset() { x1_ = y1_ = 0; }

Ctle::Ctle(const Corner &corner, double step)
    : gain_(std::pow(10.0, corner.ctle_dc_gain_db / 20)),
      first_(time_constant(corner.ctle_zero_hz), slower_pole(corner), step),
      second_(0, faster_pole(corner), step) {}

double Ctle::operator()(double x) { return second_(first_(gain_ * x)); }

void Ctle::filter(double *wave, long size) {
  for (long index = 0; index < size; ++index) wave[index] = (*this)(wave[index]);
}

void Ctle::reset() {
  first_.reset();
  second_.reset();
}

}  // namespace crux
