#pragma once

#include <vector>

#include "corner.h"

namespace crux {

constexpr double kPatternDensity = 64.0 / 127.0;   // middle crossings a symbol, PRBS7 PAM4

struct ClockCodes {
  int phase_sel = 0;    // 0 to 7, a quarter UI a step
  int fine = 0;         // 0 to 7
  int pdtrim = 0;       // 0 to 15
};

struct Detection {
  double time;          // phase_det sampling instant
  bool early;
};

// The ring's phase is counted in UI of the injection grid, unwrapped, so one ring period is 2 UI
// and ph0 rises at even phases. Free-running, it advances by 1 + offset a UI. A pulse that meets
// it at a phase error e from the nearest whole UI moves it by pull - strength sin(2 pi e), where
// strength and pull come from the two sides of the lock range measured on PRBS7 PAM4 data.
class Clock {
 public:
  Clock(const Corner &corner, double ui, double start_phase_ui = 0, ClockCodes codes = {});

  void inject(double crossing);       // a middle crossing of the data
  void run_to(double time);
  void clear_outputs();

  double phase_ui(double time) const;
  double time() const { return time_; }
  double strength_ui() const { return strength_; }
  double pull_ui() const { return pull_; }

  const std::vector<double> &ring_edges() const { return ring_edges_; }
  const std::vector<double> &samples(int bank) const { return samples_[bank]; }
  const std::vector<double> &errors_ui() const { return errors_; }
  const std::vector<Detection> &detections() const { return detections_; }

 private:
  double ui_;
  double rate_;                        // phase a second
  double strength_;
  double pull_;
  double pulse_delay_;
  double sample_delay_;
  double detector_delay_;
  double sample_phase_;

  double time_ = 0;
  double phase_;
  long next_edge_;
  long next_sample_;

  std::vector<double> ring_edges_;
  std::vector<double> samples_[2];    // even bank at 2k + phase_sel / 4, odd one UI later
  std::vector<double> errors_;
  std::vector<Detection> detections_;
};

double wrapped_ui(double phase);

// A linear edge of edge_ui from level a to level b crosses zero at a / (a - b) of its way
double crossing_offset_ui(int from, int to, double edge_ui);

// Middle crossings of a symbol stream, symbol k held from k ui to (k + 1) ui
std::vector<double> middle_crossings(const int *symbols, long count, double ui, double edge_ui);

}  // namespace crux
