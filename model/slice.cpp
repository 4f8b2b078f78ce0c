#include "slice.h"

#include <algorithm>
#include <cmath>

#include "thresholds.h"

namespace crux {

namespace {

constexpr double kSetupUi = 0.1;    // demux retiming flop, data change to its capture instant
constexpr double kHoldUi = 0.1;
// demux14 captures 147 to 264 ps after its clk_fix edge (demux14_tb at the four corners), so its
// bad zone is centred half a UI before the start of the span that choose_edges gives an edge.
constexpr double kCaptureUi = kEdgeFromUi - 0.5;
constexpr int kWordLatency = 3;     // clk_fix cycles from hand-off to the word presented at clk_sym
constexpr double kLookAheadUi = 0.5;
constexpr size_t kErrorsKept = 1 << 16;

long positive_mod(long value, long modulus) { return ((value % modulus) + modulus) % modulus; }

double level_mv(const Corner &corner, int level) {
  switch (level) {
    case 3: return corner.eye_outer_mv;
    case 1: return corner.eye_inner_mv;
    case -1: return -corner.eye_inner_mv;
    case -3: return -corner.eye_outer_mv;
    default: return 0;
  }
}

double &slicer_offset(Corner &corner, Slicer slicer) {
  switch (slicer) {
    case kEvenUpper: return corner.slicer_offset_even_upper_mv;
    case kEvenMiddle: return corner.slicer_offset_even_middle_mv;
    case kEvenLower: return corner.slicer_offset_even_lower_mv;
    case kOddUpper: return corner.slicer_offset_odd_upper_mv;
    case kOddMiddle: return corner.slicer_offset_odd_middle_mv;
    default: return corner.slicer_offset_odd_lower_mv;
  }
}

// The edge leaves a level this far from the symbol centre, so that the worst middle-eye
// transition (the inner level at its lowest toward the far outer level) crosses zero at
// eye_width_ui / 2. The edge reaches the mean of the two symbols at their boundary.
double transition_from(const Corner &corner) {
  double inner = corner.eye_inner_mv - corner.eye_isi_mv;
  double share = inner / (inner + corner.eye_outer_mv);
  double from = (corner.eye_width_ui / 2 - share) / (1 - 2 * share);
  return std::clamp(from, 0.0, 0.45);
}

bool same_clock_codes(const SliceCodes &a, const SliceCodes &b) {
  return a.ring == b.ring && a.inj == b.inj && a.pdtrim == b.pdtrim && a.sel == b.sel &&
         a.fine == b.fine;
}

}  // namespace

void prbs7_levels(int *levels) {
  unsigned state = 0x7F;
  auto next_bit = [&state]() {
    unsigned bit = ((state >> 6) ^ (state >> 5)) & 1;
    state = ((state << 1) | bit) & 0x7F;
    return bit;
  };
  for (int k = 0; k < 127; ++k) {
    unsigned msb = next_bit();
    unsigned lsb = next_bit();
    // Gray: 00 -3, 01 -1, 11 +1, 10 +3
    levels[k] = msb ? (lsb ? 1 : 3) : (lsb ? -1 : -3);
  }
}

Slice::Slice(const Corner &corner, uint64_t seed, double baud)
    : corner_(corner), baud_(baud), handoff_ui_(corner.handoff_ps * 1e-12 * baud), noise_source_(seed), violation_source_(seed + 1) {
  prbs7_levels(pattern_);
  transition_from_ui_ = transition_from(corner_);
  built_ = codes_;
  rebuild_clock();
  next_reference_ = 8 / baud_;
}

// CASE HOOKS

void Slice::set_data_rate(double offset, double drift_per_second) {
  data_offset_ = offset - drift_per_second * now_;
  data_drift_ = drift_per_second;
}

void Slice::set_ring_drift(double drift_per_second) { ring_drift_ = drift_per_second; }
void Slice::set_ring_offset(double offset) { ring_offset_ = offset; }

void Slice::set_reference_offset(double offset) { reference_offset_ = offset; }

void Slice::pause_data(double start, double end) {
  pause_start_ = start;
  pause_end_ = end;
}

void Slice::set_signal(bool present) { signal_ = present; }

void Slice::add_slicer_offset(Slicer slicer, double mv) { slicer_offset(corner_, slicer) += mv; }

void Slice::add_detector_offset(double ps) {
  corner_.pd_offset_ps += ps;
  rebuild_clock();
}

void Slice::set_stop_code(double code) { corner_.ring_stop_code = code; }

void Slice::set_outer_level(double mv) {
  corner_.eye_outer_mv = mv;
  transition_from_ui_ = transition_from(corner_);
}

void Slice::set_codes(const SliceCodes &codes) {
  requested_ = codes;
  if (!frozen_) codes_ = codes;
}

void Slice::freeze_codes(bool frozen) {
  frozen_ = frozen;
  if (!frozen) codes_ = requested_;
}

// MEASUREMENTS

double Slice::ring_mhz(int code) const {
  if (code < corner_.ring_stop_code) return 0;
  return corner_.ring_ref_mhz * (1 + corner_.ring_slope_pct_per_code * (code - corner_.ring_ref_code) / 100);
}

double Slice::data_rate() const { return baud_ * (1 + data_offset_ + data_drift_ * now_); }

double Slice::mean_phase_error_ui(double since) const {
  double sum = 0;
  long count = 0;
  for (const auto &[time, error] : errors_) {
    if (time >= since) {
      sum += error;
      ++count;
    }
  }
  return count ? sum / count : NAN;
}

double Slice::ring_error() const {
  return 2 * ring_mhz() * 1e6 * (1 + ring_offset_ + ring_drift_ * now_) / data_rate() - 1;
}

double Slice::mean_sample_offset_ui(int bank) const {
  return offset_count_[bank] ? offset_sum_[bank] / offset_count_[bank] : NAN;
}

void Slice::clear_sample_offsets() {
  for (int bank = 0; bank < 2; ++bank) {
    offset_sum_[bank] = 0;
    offset_count_[bank] = 0;
  }
}

double Slice::handoff_ui() const {
  return handoff_ui_ + codes_.sel / 4.0 + codes_.fine * corner_.fine_step_ps * 1e-12 * baud_;
}

double Slice::capture_margin_ui(int bank) const {
  double change = handoff_ui() + bank;
  int edge = bank ? codes_.edge_odd : codes_.edge_even;
  long capture = static_cast<long>(std::ceil(change + kSetupUi - kCaptureUi));
  if (positive_mod(capture, 2) != edge) ++capture;
  double instant = capture + kCaptureUi;
  return std::min(instant - change, change + 2 - instant);
}

double Slice::threshold_mv(Slicer slicer) const {
  return crux::threshold_mv(corner_, slicer, codes_.thr[slicer], codes_.range[slicer]);
}

// DATA

void Slice::extend_data(double until) {
  while (next_start_ <= until) {
    double rate = baud_ * (1 + data_offset_ + data_drift_ * next_start_);
    Symbol symbol{next_start_, 1 / rate, 0, 0};
    bool paused = next_start_ >= pause_start_ && next_start_ < pause_end_;
    if (!signal_) {
      symbol.level = 0;
    } else if (paused) {
      symbol.level = hold_level_;
    } else {
      symbol.level = pattern_[next_pattern_ % 127];
      hold_level_ = symbol.level;
    }
    ++next_pattern_;
    next_start_ += symbol.ui;
    symbols_.push_back(symbol);
  }
}

const Slice::Symbol &Slice::symbol_at(double time, long &index) {
  auto after = std::upper_bound(symbols_.begin(), symbols_.end(), time,
                                [](double t, const Symbol &s) { return t < s.start; });
  index = std::max<long>(0, (after - symbols_.begin()) - 1);
  return symbols_[index];
}

double Slice::sample_mv(double time) {
  long index;
  const Symbol &symbol = symbol_at(time, index);
  auto mv = [this](long k) {
    const Symbol &s = symbols_[k];
    if (s.level == 0) return 0.0;
    int before = k > 0 ? symbols_[k - 1].level : s.level;
    int after = k + 1 < static_cast<long>(symbols_.size()) ? symbols_[k + 1].level : s.level;
    return level_mv(corner_, s.level) + corner_.eye_isi_mv * (before + after) / 6.0;
  };

  double here = mv(index);
  double from_centre = (time - symbol.start) / symbol.ui - 0.5;
  last_offset_ = from_centre;
  double distance = std::fabs(from_centre);
  double value = here;
  if (distance > transition_from_ui_) {
    long neighbour = from_centre > 0 ? index + 1 : index - 1;
    if (neighbour >= 0 && neighbour < static_cast<long>(symbols_.size())) {
      double share = 0.5 * (distance - transition_from_ui_) / (0.5 - transition_from_ui_);
      value = (1 - share) * here + share * mv(neighbour);
    }
  }
  return value + noise_(noise_source_);
}

uint8_t Slice::decide_bits(int bank, double mv) const {
  int base = bank ? kOddUpper : kEvenUpper;
  auto slicer_out = [&](int offset) {
    int slicer = base + offset;
    return decide(corner_, static_cast<Slicer>(slicer), codes_.thr[slicer], codes_.range[slicer], mv);
  };
  bool high = slicer_out(0), middle = slicer_out(1), low = slicer_out(2);
  return static_cast<uint8_t>((middle << 1) | (low ^ high));
}

// CLOCK

void Slice::rebuild_clock() {
  double local = clock_ ? clock_->time() : 0;
  double at = clock_base_time_ + local;
  double phase = clock_ ? phase_base_ + clock_->phase_ui(local) : 0;

  const SliceCodes &codes = codes_;
  double ui = 1 / data_rate();
  double ring_hz = ring_mhz(codes.ring) * 1e6 * (1 + ring_offset_ + ring_drift_ * at);
  stopped_ = ring_hz <= 0;

  Corner clock_corner = corner_;
  clock_corner.ring_offset_pct = stopped_ ? -100 : 100 * (2 * ring_hz * ui - 1);
  double strength = codes.inj / 12.0;
  if (codes.inj > 0) {
    clock_corner.lock_range_above_pct *= strength;
    clock_corner.lock_range_below_pct *= strength;
  }

  phase_base_ = 2 * static_cast<long>(std::floor(phase / 2));
  double start = phase - phase_base_;
  clock_base_time_ = at;
  built_at_ = at;
  clock_ = std::make_unique<Clock>(clock_corner, ui, start, ClockCodes{codes.sel, codes.fine, codes.pdtrim});
  built_ = codes;

  // absolute indices of the first edge and sample the new clock emits
  long first_edge = phase_base_ + static_cast<long>(std::ceil(start));
  long first_sample = phase_base_ + static_cast<long>(std::ceil(start - codes.sel / 4.0));
  skip_edges_ = std::max(0L, next_edge_ - first_edge);
  next_edge_ = std::max(next_edge_, first_edge);
  for (int bank = 0; bank < 2; ++bank) {
    long first = first_sample + positive_mod(bank - first_sample, 2);
    emitted_sample_[bank] = first;
  }
}

void Slice::advance_clock(double until) {
  // a drifting rate is followed in steps of 100 ns
  bool drifting = data_drift_ != 0 || ring_drift_ != 0;
  if (!same_clock_codes(codes_, built_) || (drifting && clock_reach_ - built_at_ > 100e-9)) rebuild_clock();
  extend_data(until + 4 / baud_);

  // injection, one pulse for each middle crossing
  if (!stopped_ && built_.inj > 0) {
    for (;;) {
      long index = crossing_symbol_ - first_symbol_;
      if (index < 0) {
        crossing_symbol_ = first_symbol_;
        continue;
      }
      if (index + 1 >= static_cast<long>(symbols_.size())) break;
      const Symbol &from = symbols_[index], &to = symbols_[index + 1];
      double crossing = to.start;
      bool middle = from.level != 0 && to.level != 0 && (from.level > 0) != (to.level > 0);
      if (middle) crossing += from.ui * crossing_offset_ui(from.level, to.level, corner_.crossing_edge_ui);
      double pulse = crossing + corner_.pulse_delay_ps * 1e-12;
      if (pulse > until) break;
      ++crossing_symbol_;
      if (middle && pulse >= clock_base_time_ + clock_->time()) clock_->inject(crossing - clock_base_time_);
    }
  } else {
    // crossings while injection is off never reach the ring
    while (crossing_symbol_ - first_symbol_ + 1 < static_cast<long>(symbols_.size()) &&
           symbols_[crossing_symbol_ - first_symbol_ + 1].start <= until)
      ++crossing_symbol_;
  }
  clock_->run_to(until - clock_base_time_);

  for (double edge : clock_->ring_edges()) {
    if (skip_edges_ > 0) {
      --skip_edges_;
      continue;
    }
    edges_.emplace_back(clock_base_time_ + edge, next_edge_++);
  }
  take_samples();
  for (const Detection &detection : clock_->detections())
    detections_.push_back({clock_base_time_ + detection.time, detection.early});
  double pulse_time = clock_base_time_ + clock_->time();
  for (double error : clock_->errors_ui()) errors_.emplace_back(pulse_time, error);
  while (errors_.size() > kErrorsKept) errors_.erase(errors_.begin(), errors_.begin() + kErrorsKept / 4);
  clock_->clear_outputs();
  clock_reach_ = until;

  // symbols far behind the clock are no longer sampled
  while (symbols_.size() > 64 && symbols_[32].start < until - 16 / baud_ &&
         crossing_symbol_ - first_symbol_ > 32) {
    symbols_.pop_front();
    ++first_symbol_;
  }
}

void Slice::take_samples() {
  double handoff = handoff_ui_ + built_.sel / 4.0 + built_.fine * corner_.fine_step_ps * 1e-12 * baud_;
  for (int bank = 0; bank < 2; ++bank) {
    for (double local : clock_->samples(bank)) {
      long index = emitted_sample_[bank];
      emitted_sample_[bank] += 2;
      if (index <= last_sample_[bank]) continue;
      last_sample_[bank] = index;
      ++sampled_;

      uint8_t bits = decide_bits(bank, sample_mv(clock_base_time_ + local));
      offset_sum_[bank] += last_offset_;
      ++offset_count_[bank];

      // retiming on the bank's edge, then hand-off on the next clk_fix rising edge
      double change = index + handoff;
      int edge = bank ? codes_.edge_odd : codes_.edge_even;
      long capture = static_cast<long>(std::ceil(change + kSetupUi - kCaptureUi));
      if (positive_mod(capture, 2) != edge) ++capture;
      if (capture + kCaptureUi - change > 2 - kHoldUi) bits = static_cast<uint8_t>(violation_source_() & 3);
      long handoff_edge = capture + (positive_mod(capture, 2) == 0 ? 2 : 1);
      long slot = handoff_edge / 2;
      Captured &place = captured_[bank][positive_mod(slot, kCaptureSlots)];
      place.index = slot;
      place.bits = bits;
    }
  }
}

// EVENTS

SliceEvent Slice::next_event() {
  double step = kLookAheadUi / baud_;
  for (;;) {
    bool ring_first = !edges_.empty() && edges_.front().first <= next_reference_;
    if (!ring_first && clock_reach_ < next_reference_) {
      advance_clock(clock_reach_ + step);
      continue;
    }

    if (!ring_first) {
      now_ = next_reference_;
      clocks_.ref_clk = !clocks_.ref_clk;
      next_reference_ += 8 / (baud_ * (1 + reference_offset_));
      update_early();
      return kReferenceEdge;
    }

    auto [time, index] = edges_.front();
    edges_.pop_front();
    now_ = std::max(now_, time);
    ring_index_ = index;
    if (positive_mod(index, 4) != 0) continue;

    long phase = positive_mod(index, 16);
    clocks_.clk_sym = positive_mod(index, 8) < 4;
    clocks_.clk_word = phase < 8;
    if (positive_mod(index, 8) == 4) present_words(index + 4);
    update_early();
    return kRingEdge;
  }
}

void Slice::update_early() {
  while (!detections_.empty() && detections_.front().time <= now_) {
    early_ = detections_.front().early;
    detections_.pop_front();
  }
}

void Slice::present_words(long rising_index) {
  long newest = rising_index / 2 - kWordLatency;
  uint8_t *word[2] = {&word_even_, &word_odd_};
  for (int bank = 0; bank < 2; ++bank) {
    *word[bank] = 0;
    for (int j = 0; j < 4; ++j) {
      long slot = newest - 3 + j;
      const Captured &place = captured_[bank][positive_mod(slot, kCaptureSlots)];
      if (place.index == slot) held_[bank] = place.bits;
      *word[bank] |= static_cast<uint8_t>(held_[bank] << (2 * j));
    }
  }
}

void Slice::words(uint8_t &even, uint8_t &odd) const {
  even = word_even_;
  odd = word_odd_;
}

}  // namespace crux
