#include "clock.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace crux {

namespace {

long parity(long index) { return ((index % 2) + 2) % 2; }

void check_code(const char *name, int code, int largest) {
  if (code < 0 || code > largest)
    throw std::out_of_range(std::string(name) + " " + std::to_string(code) + " outside 0 to " +
                            std::to_string(largest));
}

}  // namespace

double wrapped_ui(double phase) { return phase - std::floor(phase + 0.5); }

Clock::Clock(const Corner &corner, double ui, double start_phase_ui, ClockCodes codes)
    : ui_(ui), phase_(start_phase_ui) {
  if (!(ui > 0) || !std::isfinite(ui)) throw std::invalid_argument("UI must be positive");
  check_code("phase_sel", codes.phase_sel, 7);
  check_code("fine", codes.fine, 7);
  check_code("pdtrim", codes.pdtrim, 15);

  // Lock window sin(2 pi e) = (offset + centre) / half width, both from the sides
  double half_width = (corner.lock_range_above_pct + corner.lock_range_below_pct) / 2 / 100;
  double centre = (corner.lock_range_above_pct - corner.lock_range_below_pct) / 2 / 100;
  strength_ = half_width / kPatternDensity;
  pull_ = centre / kPatternDensity;

  rate_ = (1 + corner.ring_offset_pct / 100) / ui;
  pulse_delay_ = corner.pulse_delay_ps * 1e-12;
  sample_delay_ = (corner.clock_delay_ps + codes.fine * corner.fine_step_ps) * 1e-12;
  detector_delay_ = (corner.pd_offset_ps + codes.pdtrim * corner.pd_trim_step_ps) * 1e-12;
  sample_phase_ = codes.phase_sel / 4.0;

  next_edge_ = static_cast<long>(std::ceil(phase_));
  next_sample_ = static_cast<long>(std::ceil(phase_ - sample_phase_));
}

double Clock::phase_ui(double time) const { return phase_ + (time - time_) * rate_; }

void Clock::run_to(double time) {
  if (time < time_) throw std::invalid_argument("the clock cannot run backwards");
  double target = phase_ui(time);

  // A mark passed by a pulse's forward step falls at the pulse
  while (next_edge_ <= target) {
    double at = time_ + (next_edge_ - phase_) / rate_;
    ring_edges_.push_back(std::max(at, time_));
    ++next_edge_;
  }
  while (next_sample_ + sample_phase_ <= target) {
    double at = time_ + (next_sample_ + sample_phase_ - phase_) / rate_;
    samples_[parity(next_sample_)].push_back(std::max(at, time_) + sample_delay_);
    ++next_sample_;
  }

  time_ = time;
  phase_ = target;
}

void Clock::inject(double crossing) {
  double at = crossing + pulse_delay_;
  if (at < time_) throw std::invalid_argument("crossings must come in time order");
  run_to(at);

  double error = wrapped_ui(phase_);
  errors_.push_back(error);
  detections_.push_back({at + detector_delay_, wrapped_ui(error + detector_delay_ * rate_) > 0});

  phase_ += pull_ - strength_ * std::sin(2 * M_PI * error);
}

void Clock::clear_outputs() {
  ring_edges_.clear();
  samples_[0].clear();
  samples_[1].clear();
  errors_.clear();
  detections_.clear();
}

double crossing_offset_ui(int from, int to, double edge_ui) {
  if ((from > 0) == (to > 0)) throw std::invalid_argument("no middle crossing between these levels");
  return edge_ui * (static_cast<double>(from) / (from - to) - 0.5);
}

std::vector<double> middle_crossings(const int *symbols, long count, double ui, double edge_ui) {
  std::vector<double> times;
  for (long k = 0; k + 1 < count; ++k) {
    int from = symbols[k], to = symbols[k + 1];
    if ((from > 0) != (to > 0)) times.push_back((k + 1 + crossing_offset_ui(from, to, edge_ui)) * ui);
  }
  return times;
}

}  // namespace crux
