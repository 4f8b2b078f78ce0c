#pragma once

#include <cstdint>
#include <deque>
#include <memory>
#include <random>
#include <vector>

#include "clock.h"
#include "corner.h"
#include "demux.h"

namespace crux {

constexpr double kBaud = 1.25e9;

// Codes from the logic, as its ports give them
struct SliceCodes {
  int ring = 256;
  int inj = 0;
  int pw = 3;
  int pdtrim = 8;
  int sel = 0;
  int fine = 0;
  int edge_even = 0;
  int edge_odd = 1;
  int thr[kSlicers] = {0, 0, 0, 0, 0, 0};   // two's complement, even bank then odd, upper first
  bool range[kSlicers] = {false, false, false, false, false, false};   // outer slicers only
};

// Clock levels after an event
struct SliceClocks {
  bool clk_sym = false;
  bool clk_word = false;
  bool ref_clk = false;
};

enum SliceEvent { kRingEdge, kReferenceEdge };

// The receiver slice seen from the logic: a PRBS7 PAM4 source, the eye at the slicers, the
// injection-locked ring, clk_buf, the slicers and their DACs, the demux and phase_det.
class Slice {
 public:
  Slice(const Corner &corner, uint64_t seed = 1, double baud = kBaud);

  // CASE HOOKS
  void set_data_rate(double offset, double drift_per_second);   // relative to the baud
  void set_ring_drift(double drift_per_second);                 // free-running frequency
  void set_ring_offset(double offset);
  void set_reference_offset(double offset);
  void pause_data(double start, double end);                    // the line holds its last level
  void set_signal(bool present);
  void add_slicer_offset(Slicer slicer, double mv);
  void add_detector_offset(double ps);
  void set_stop_code(double code);
  void set_outer_level(double mv);

  // Frozen codes keep the slice on its own until the logic leaves its first reset
  void set_codes(const SliceCodes &codes);
  void freeze_codes(bool frozen);
  const SliceCodes &codes() const { return codes_; }

  // Advances to the next clock edge and returns its kind; clocks() then holds the new levels
  SliceEvent next_event();
  double time() const { return now_; }
  const SliceClocks &clocks() const { return clocks_; }

  // Demux words for the coming clk_sym rising edge, oldest symbol in bits 1:0
  void words(uint8_t &even, uint8_t &odd) const;
  bool early() const { return early_; }

  // MEASUREMENTS
  double ring_mhz(int code) const;
  double ring_mhz() const { return ring_mhz(codes_.ring); }
  double data_rate() const;                                     // symbols a second now
  double mean_phase_error_ui(double since) const;               // over pulses after since
  double ring_error() const;                                    // free-running 2 f against the data, now
  double mean_sample_offset_ui(int bank) const;                 // from the eye centre, since the last clear
  void clear_sample_offsets();
  double threshold_mv(Slicer slicer) const;
  double handoff_ui() const;                                    // even data change after clk_fix rising
  Edges rule_edges() const { return choose_edges(handoff_ui()); }
  double capture_margin_ui(int bank) const;                     // retiming edge to the nearer data change
  const Corner &corner() const { return corner_; }
  long symbols_sampled() const { return sampled_; }

 private:
  struct Symbol {
    double start;
    double ui;
    double mv;       // level plus pattern term
    int level;       // -3, -1, 1, 3, or 0 with no signal
  };
  struct Captured {
    long index = -1;
    uint8_t bits = 0;
  };
  static constexpr int kCaptureSlots = 64;

  void extend_data(double until);
  const Symbol &symbol_at(double time, long &index);
  double sample_mv(double time);
  void rebuild_clock();
  void advance_clock(double until);
  void take_samples();
  void update_early();
  void present_words(long rising_index);
  uint8_t decide_bits(int bank, double mv) const;

  Corner corner_;
  double baud_;
  double handoff_ui_;                // the corner's hand-off at sel 0 and fine 0
  std::mt19937_64 noise_source_;
  std::normal_distribution<double> noise_{0.0, 2.0};
  std::mt19937_64 violation_source_;

  // hooks
  double data_offset_ = 0, data_drift_ = 0, ring_drift_ = 0, ring_offset_ = 0, reference_offset_ = 0;
  double pause_start_ = -1, pause_end_ = -1;
  bool signal_ = true;

  // data
  int pattern_[127];
  std::deque<Symbol> symbols_;
  long first_symbol_ = 0;
  long next_pattern_ = 0;
  double next_start_ = 0;
  long crossing_symbol_ = 0;   // next symbol whose crossing into the following one is due
  int hold_level_ = 0;
  double transition_from_ui_;  // the edge starts leaving a level this far from the symbol centre

  // clock
  SliceCodes codes_;
  SliceCodes requested_;
  bool frozen_ = false;
  SliceCodes built_;
  std::unique_ptr<Clock> clock_;
  double clock_base_time_ = 0;   // local time zero of clock_
  long phase_base_ = 0;          // even phase count subtracted from the local phase
  double built_at_ = 0;
  long next_edge_ = 0;           // absolute index of the next ring edge
  long skip_edges_ = 0;          // edges the old clock had already emitted
  long emitted_sample_[2] = {0, 0};
  long last_sample_[2] = {-1000000, -1000000};
  bool stopped_ = false;
  double clock_reach_ = 0;

  std::deque<std::pair<double, long>> edges_;        // time, absolute phase index
  std::deque<Detection> detections_;
  std::vector<std::pair<double, double>> errors_;   // time, phase error
  Captured captured_[2][kCaptureSlots];
  long sampled_ = 0;
  double offset_sum_[2] = {0, 0};
  long offset_count_[2] = {0, 0};
  double last_offset_ = 0;

  // outputs
  double now_ = 0;
  double next_reference_ = 0;
  SliceClocks clocks_;
  long ring_index_ = -1;   // phase index of the last ring edge taken
  bool early_ = false;
  uint8_t word_even_ = 0, word_odd_ = 0;
  uint8_t held_[2] = {0, 0};
};

// The slice that the DPI-C functions of dpi.cpp drive
void dpi_attach(Slice *slice);

// PRBS7 (x^7 + x^6 + 1) PAM4 levels, Gray coded, symbol k from bits 2k and 2k + 1
void prbs7_levels(int *levels);

}  // namespace crux
