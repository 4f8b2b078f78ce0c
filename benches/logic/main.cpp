#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <functional>
#include <map>
#include <memory>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vlogic_top.h"
#include "corner.h"
#include "slice.h"
#include "thresholds.h"
#include "verilated.h"

namespace {

using crux::Slice;

// SEQUENCER STATES AND FAIL CODES (crux_pkg)
enum State { kReset, kFreq, kOffset, kLock, kPhase, kTrain, kRun, kFail };
const char *const kStateNames[] = {"RESET", "FREQ", "OFFSET", "LOCK", "PHASE", "TRAIN", "RUN", "FAIL"};
enum FailCode { kFailLock = 4, kFailTrainRail = 8, kFailWatchdog = 10, kFailCheck = 11 };

// REGISTERS
constexpr uint8_t kAddrCtrl = 0x00, kAddrClock = 0x04, kAddrPhase = 0x08, kAddrTiming = 0x20, kAddrThrEven = 0x0C, kAddrThrOdd = 0x10, kAddrTimeoutB = 0x18, kAddrTimeoutC = 0x1C, kAddrStatus = 0x40,
                  kAddrCodes = 0x44, kAddrLiveEven = 0x48, kAddrLiveOdd = 0x4C, kAddrSymbols = 0x54,
                  kAddrErrors = 0x58;

// CTRL: the enables of reset, and with threshold tracking; bit 5 says a PRBS7 pattern is checked
constexpr uint32_t kCtrlReset = 0x2F, kCtrlTrack = 0x3F, kCtrlTrackMission = 0x1F;

constexpr double kUs = 1e-6;
constexpr double kBringUpLimit = 6000 * kUs;
constexpr int kRingMid = 256, kRingMin = 32;

int signed_code(uint8_t code) { return static_cast<int8_t>(code); }

struct Options {
  std::string params, case_name, log, codes, trace;
  double baud = crux::kBaud;
};

class Bench {
 public:
  Bench(const Options &options)
      : options_(options),
        corner_(crux::read_corner(options.params)),
        slice_(corner_, 1, options.baud),
        log_(options.log.empty() ? "/dev/null" : options.log, std::ios::app) {
    crux::dpi_attach(&slice_);
    context_.commandArgs(0, static_cast<const char **>(nullptr));
    top_ = std::make_unique<Vlogic_top>(&context_);
    if (!options.trace.empty()) {
      trace_.open(options.trace);
      trace_ << "time_us,state,ring,eh,em,el,oh,om,ol,sel,fine,pdtrim,early,early_ref,walked,errors\n";
    }
    // The flops reset on a falling edge, so the clocks run at the slice's own codes until the reset
    // synchronizers are out of reset, and then reset falls.
    slice_.freeze_codes(true);
    top_->rst_ni = 1;
    run_for(0.5 * kUs);
    top_->rst_ni = 0;
    top_->eval();
    slice_.freeze_codes(false);
    run_for(0.2 * kUs);
    top_->rst_ni = 1;
    configure();
  }

  // The corner's own figures, written after every external reset as firmware would write them.
  // PHASE sweeps the fine codes that fill a sel step at the measured fine step, and TRAIN takes
  // the outer DACs' range offset.
  void configure() {
    fine_last_ = std::clamp(static_cast<int>(std::lround(0.25 / (corner_.fine_step_ps * 1e-12 * options_.baud))) - 1, 0, 7);
    write(kAddrPhase, 8u << 16 | static_cast<uint32_t>(fine_last_) << 24);
    int range_offset = std::clamp(static_cast<int>(std::lround(corner_.dac_range_offset_lsb)), 0, 63);
    write(kAddrTimeoutC, (read(kAddrTimeoutC) & 0x03FFFFFF) | static_cast<uint32_t>(range_offset) << 26);
  }

  int fine_last() const { return fine_last_; }

  ~Bench() { top_->final(); }

  Slice &slice() { return slice_; }
  Vlogic_top &top() { return *top_; }
  double now() const { return slice_.time(); }
  int state() const { return top_->state_o; }
  int visits(int state) const { return visits_[state]; }
  long word_cycles() const { return word_cycles_; }
  void reset(bool low) { top_->rst_ni = !low; top_->eval(); }

  // EVENTS
  void step() {
    slice_.next_event();
    const crux::SliceClocks &clocks = slice_.clocks();
    bool word_rose = clocks.clk_word && !top_->clk_word_i;
    top_->clk_sym_i = clocks.clk_sym;
    top_->clk_word_i = clocks.clk_word;
    top_->ref_clk_i = clocks.ref_clk;
    context_.time(static_cast<uint64_t>(slice_.time() * 1e12));
    top_->eval();
    if (word_rose) on_word();
  }

  void run_for(double seconds) { run_until(now() + seconds, {}); }

  // Runs until done() holds or the time is reached; true if done() held
  bool run_until(double limit, const std::function<bool()> &done) {
    while (now() < limit) {
      if (done && done()) return true;
      step();
    }
    return done && done();
  }

  bool wait_state(int wanted, double seconds) {
    return run_until(now() + seconds, [&] { return state() == wanted; });
  }

  bool wait_settled(double seconds) {
    return run_until(now() + seconds, [&] { return state() == kRun || state() == kFail; });
  }

  // APB, three clk_word cycles; false if clk_word stops
  bool apb(bool write, uint8_t address, uint32_t data, uint32_t *read = nullptr) {
    if (!next_word_edge()) return false;
    top_->psel_i = 1;
    top_->pwrite_i = write;
    top_->paddr_i = address;
    top_->pwdata_i = data;
    top_->eval();
    if (!next_word_edge()) return false;
    top_->penable_i = 1;
    top_->eval();
    if (read) *read = top_->prdata_o;
    bool ok = next_word_edge();
    top_->psel_i = 0;
    top_->penable_i = 0;
    top_->pwrite_i = 0;
    top_->eval();
    return ok;
  }

  uint32_t read(uint8_t address) {
    uint32_t value = 0;
    if (!apb(false, address, 0, &value)) throw std::runtime_error("APB read with clk_word stopped");
    return value;
  }

  void write(uint8_t address, uint32_t value) {
    if (!apb(true, address, value)) throw std::runtime_error("APB write with clk_word stopped");
  }

  // zero errors over a window of RUN
  void count(double seconds, uint32_t &symbols, uint32_t &errors) {
    write(kAddrSymbols, 0);
    run_for(seconds);
    symbols = read(kAddrSymbols);
    errors = read(kAddrErrors);
  }

  int threshold(int slicer) const { return signed_code(top_->th_o[slicer]); }

  std::ofstream &log() { return log_; }

 private:
  bool next_word_edge() {
    long start = word_cycles_;
    return run_until(now() + 2 * kUs, [&] { return word_cycles_ > start; });
  }

  void on_word() {
    ++word_cycles_;
    int now_state = state();
    if (now_state != last_state_) {
      ++visits_[now_state];
      log_ << std::fixed;
      log_.precision(1);
      log_ << now() / kUs << " us: " << kStateNames[now_state] << ", fail " << int(top_->fail_o)
           << ", ring " << int(top_->ring_o) << ", pdtrim " << int(top_->pdtrim_o) << ", sel "
           << int(top_->sel_o) << ", fine " << int(top_->fine_o) << ", thresholds";
      for (int slicer = 0; slicer < crux::kSlicers; ++slicer) log_ << " " << threshold(slicer);
      if (now_state == kTrain) {
        log_ << "phase codes clean";
        for (int code = 0; code < 8 * (fine_last_ + 1); ++code) log_ << (code % (fine_last_ + 1) ? "" : " ") << (top_->phase_pass_o >> code & 1);
      }
      log_ << "\n";
      last_state_ = now_state;
    }
    if (trace_.is_open() && word_cycles_ % 32 == 0) {
      trace_ << now() / kUs << "," << now_state << "," << int(top_->ring_o);
      for (int slicer = 0; slicer < crux::kSlicers; ++slicer) trace_ << "," << threshold(slicer);
      trace_ << "," << int(top_->sel_o) << "," << int(top_->fine_o) << "," << int(top_->pdtrim_o) << "," << int(top_->early_count_o) << "," << int(top_->early_ref_o) << ","
             << int(top_->thr_slicer_o) << "," << top_->errors_o << "\n";
    }
  }

  Options options_;
  crux::Corner corner_;
  Slice slice_;
  std::ofstream log_;
  std::ofstream trace_;
  VerilatedContext context_;
  std::unique_ptr<Vlogic_top> top_;
  int fine_last_ = 6;
  long word_cycles_ = 0;
  int last_state_ = -1;
  int visits_[8] = {};
};

// CHECKS
class Checks {
 public:
  Checks(const std::string &name, std::ofstream &log) : name_(name), log_(log) {}

  void expect(bool condition, const std::string &what) {
    std::printf("check %s %s: %s\n", name_.c_str(), condition ? "ok" : "FAIL", what.c_str());
    log_ << "check " << (condition ? "ok" : "FAIL") << ": " << what << "\n";
    failures_ += !condition;
  }

  void near(double value, double wanted, double tolerance, const std::string &what) {
    std::ostringstream text;
    text << what << " " << value << " (expected " << wanted << " +- " << tolerance << ")";
    expect(std::fabs(value - wanted) <= tolerance, text.str());
  }

  int failures() const { return failures_; }

 private:
  std::string name_;
  std::ofstream &log_;
  int failures_ = 0;
};

std::string format(const char *pattern, double value) {
  char text[128];
  std::snprintf(text, sizeof text, pattern, value);
  return text;
}

// EXPECTED CODES FROM THE MODEL
// The DAC code whose threshold lies nearest a voltage, range bit as given
int code_for(const crux::Corner &corner, crux::Slicer slicer, double mv, bool range) {
  int best = 0;
  double best_error = 1e9;
  for (int code = crux::kCodeMin; code <= crux::kCodeMax; ++code) {
    double error = std::fabs(crux::threshold_mv(corner, slicer, code, range) - mv);
    if (error < best_error) {
      best_error = error;
      best = code;
    }
  }
  return best;
}

// Bring-up to RUN, and what RUN must hold: the codes against the model's levels, the sampling
// phase, the frequency and zero errors over a counted window.
void check_run(Bench &bench, Checks &checks, double count_seconds = 100 * kUs) {
  const crux::Corner &corner = bench.slice().corner();
  double middle = (corner.eye_outer_mv + corner.eye_inner_mv) / 2;
  for (int bank = 0; bank < 2; ++bank) {
    int base = bank ? crux::kOddUpper : crux::kEvenUpper;
    const char *name = bank ? "odd" : "even";
    bool range_upper = bench.top().rng_o >> (bank * 2) & 1;
    bool range_lower = bench.top().rng_o >> (bank * 2 + 1) & 1;
    checks.near(bench.threshold(base), code_for(corner, crux::Slicer(base), middle, range_upper), 6,
                std::string(name) + " upper code");
    checks.near(bench.threshold(base + 1), code_for(corner, crux::Slicer(base + 1), 0, false), 3,
                std::string(name) + " middle code");
    checks.near(bench.threshold(base + 2), code_for(corner, crux::Slicer(base + 2), -middle, range_lower), 6,
                std::string(name) + " lower code");
  }

  // one edge table serves every corner, so the edge need not be the corner's own choice
  crux::Edges rule = bench.slice().rule_edges();
  bench.log() << "hand-off " << bench.slice().handoff_ui() << " UI, edges " << int(bench.top().edge_e_o)
              << int(bench.top().edge_o_o) << ", the corner's own rule " << rule.even << rule.odd << "\n";
  for (int bank = 0; bank < 2; ++bank)
    checks.expect(bench.slice().capture_margin_ui(bank) * 800 >= 150,
                  std::string(bank ? "odd" : "even") +
                      format(" demux capture from a data change %.0f ps (at least 150)",
                             bench.slice().capture_margin_ui(bank) * 800));

  bench.slice().clear_sample_offsets();
  double start = bench.now();
  uint32_t symbols = 0, errors = 0;
  bench.count(count_seconds, symbols, errors);
  checks.expect(bench.state() == kRun, std::string("still in RUN: ") + kStateNames[bench.state()]);
  checks.expect(errors == 0, "errors in RUN " + std::to_string(errors));
  checks.expect(symbols >= 0.9 * count_seconds * crux::kBaud, "symbols counted " + std::to_string(symbols));
  checks.near(bench.slice().ring_error() * 100, 0, 0.1, "free-running ring against the data, %");
  // against the zero-offset lock phase, sin(2 pi e) = c / R averaged over the pattern
  double centre = (corner.lock_range_above_pct - corner.lock_range_below_pct) / 2;
  double half_width = (corner.lock_range_above_pct + corner.lock_range_below_pct) / 2;
  double zero_offset = std::asin(centre / half_width) / (2 * M_PI);
  double phase = bench.slice().mean_phase_error_ui(start);
  checks.near(phase, zero_offset, 0.02, "mean phase error met by the pulses, UI");
  for (int bank = 0; bank < 2; ++bank)
    checks.near(bench.slice().mean_sample_offset_ui(bank), 0, 0.03,
                std::string(bank ? "odd" : "even") + " sampling instant from the eye centre, UI");
}

bool bring_up(Bench &bench, Checks &checks) {
  bool settled = bench.wait_settled(kBringUpLimit);
  checks.expect(settled && bench.state() == kRun,
                std::string("bring-up reaches RUN, state ") + kStateNames[bench.state()] + " fail " +
                    std::to_string(int(bench.top().fail_o)) + format(" at %.0f us", bench.now() / kUs));
  return bench.state() == kRun;
}

uint32_t clock_word(int ring, int inj) { return ring | inj << 12 | 3 << 16 | 8 << 20; }

// CASES

int centre_code(const crux::Corner &corner);

constexpr int kWindowWords = 1024;

// Ring code changes over ten reference windows of RUN
void check_ring_steady(Bench &bench, Checks &checks) {
  int last = bench.top().ring_o, changes = 0, lowest = last, highest = last;
  long end = bench.word_cycles() + 10L * kWindowWords;
  bench.run_until(bench.now() + 1000 * kUs, [&] {
    int ring = bench.top().ring_o;
    changes += ring != last;
    last = ring;
    lowest = std::min(lowest, ring);
    highest = std::max(highest, ring);
    return bench.word_cycles() >= end;
  });
  checks.expect(changes <= 1, "ring code changes in ten windows of RUN " + std::to_string(changes) + ", codes " +
                                  std::to_string(lowest) + " to " + std::to_string(highest));
}

void case_bring_up(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  uint32_t status = bench.read(kAddrStatus);
  int pdtrim = bench.top().pdtrim_o;
  bench.log() << "pdtrim " << pdtrim << ", rail bit " << (status >> 9 & 1) << "\n";
  checks.expect(!(status >> 9 & 1) || pdtrim == 0 || pdtrim == 15,
                "a trim rail in STATUS only with pdtrim at a rail: " + std::to_string(pdtrim));
  check_run(bench, checks);
  check_ring_steady(bench, checks);
}

void case_start_off(Bench &bench, Checks &checks) {
  const crux::Corner &corner = bench.slice().corner();
  int code = static_cast<int>(std::lround(centre_code(corner) + 3.0 / corner.ring_slope_pct_per_code));
  bench.write(kAddrClock, clock_word(code, 12));
  bench.run_for(1 * kUs);
  checks.near(bench.slice().ring_error() * 100, 3, 0.3, "ring at the start against the data, %");
  if (bring_up(bench, checks)) check_run(bench, checks);
}

void case_drift(Bench &bench, Checks &checks) {
  bench.slice().set_data_rate(0.001, 0);
  if (!bring_up(bench, checks)) return;
  int ring_before = bench.top().ring_o;
  int freq_before = bench.visits(kFreq);
  double slope = bench.slice().corner().ring_slope_pct_per_code;
  bench.slice().set_ring_drift(0.01 / 2e-3);
  uint32_t symbols = 0, errors = 0;
  bench.count(2000 * kUs, symbols, errors);
  bench.slice().set_ring_drift(0);
  int moved = int(bench.top().ring_o) - ring_before;
  checks.expect(bench.state() == kRun && bench.visits(kFreq) == freq_before, "RUN throughout, no return to FREQ");
  checks.expect(errors == 0, "errors over the drift " + std::to_string(errors));
  checks.expect(symbols >= 0.9 * 2000 * kUs * crux::kBaud, "symbols counted " + std::to_string(symbols));
  checks.near(moved, -1.0 / slope, 2.5, "ring code moved, LSB");
}

void case_no_signal(Bench &bench, Checks &checks) {
  bench.slice().set_signal(false);
  bool settled = bench.wait_settled(kBringUpLimit);
  checks.expect(settled && bench.state() == kFail, std::string("ends in FAIL: ") + kStateNames[bench.state()]);
  uint32_t status = bench.read(kAddrStatus);
  checks.expect((status & 7) == kFail, "status reads FAIL");
  checks.expect((status >> 4 & 15) == kFailLock, "status fail code " + std::to_string(status >> 4 & 15) + " (LOCK time-out 4)");
  checks.expect(bench.top().fail_o == kFailLock, "sequencer fail code LOCK time-out");
}

// The ring code that centres the free-running ring on the data
int centre_code(const crux::Corner &corner) {
  return static_cast<int>(std::lround(corner.ring_ref_code +
                                      (625.0 / corner.ring_ref_mhz - 1) * 100 / corner.ring_slope_pct_per_code));
}

// ring = 0 written in RUN stops clk_word, the watchdog loads the mid code, and bring-up runs again
bool stop_and_recover(Bench &bench, Checks &checks, const std::string &which) {
  bench.apb(true, kAddrClock, clock_word(0, 12));
  bool clamped = bench.run_until(bench.now() + 2 * kUs, [&] { return bench.top().ring_o == kRingMin; });
  checks.expect(clamped, which + "ring code clamped to " + std::to_string(kRingMin));
  bool stopped = bench.run_until(bench.now() + 2 * kUs, [&] { return bench.slice().ring_mhz() == 0; });
  checks.expect(stopped, which + "ring stopped");

  // the bench's own time-out counts ref_clk, which keeps running
  double stop_time = bench.now();
  bool restored = bench.run_until(bench.now() + 40 * kUs, [&] { return bench.top().ring_o == kRingMid; });
  checks.expect(restored, which + format("watchdog loads the mid ring code, after %.1f us", (bench.now() - stop_time) / kUs));
  checks.expect(bench.slice().ring_mhz() > 0, which + "ring running again");
  bool settled = bench.wait_settled(kBringUpLimit);
  checks.expect(settled && bench.state() == kRun, which + "back to RUN: " + kStateNames[bench.state()] + " fail " +
                                                      std::to_string(int(bench.top().fail_o)));
  if (bench.state() != kRun) return false;
  // RUN reaches the count on ref_clk and the count comes back through two flops each way
  bench.run_for(1 * kUs);
  uint32_t status = bench.read(kAddrStatus);
  checks.expect(status >> 10 & 1, which + "status shows the watchdog");
  checks.expect((status >> 13 & 3) == 0, which + "restart count cleared by RUN: " + std::to_string(status >> 13 & 3));
  uint32_t symbols = 0, errors = 0;
  bench.count(100 * kUs, symbols, errors);
  checks.expect(errors == 0 && symbols > 0, which + "errors after the restart " + std::to_string(errors));
  return true;
}

void case_ring_zero(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  // on this die the ring stops below code 48, so the clamped code stops clk_word
  bench.slice().set_stop_code(48);
  if (!stop_and_recover(bench, checks, "first stop: ")) return;
  // RUN in between, so a second stop is again a first restart
  stop_and_recover(bench, checks, "second stop after RUN: ");
}

void case_ring_zero_stall(Bench &bench, Checks &checks) {
  // On this die the ring stops three codes above the code that centres it, so the FREQ walk from
  // the mid code after the watchdog stops it again.
  // Where the corner's own centring code lies above the mid code, this die's ring runs faster, so
  // that its centring code lies 10 codes below the mid code and the walk from it goes down.
  const crux::Corner &corner = bench.slice().corner();
  int centre = centre_code(corner);
  if (centre > kRingMid - 10) {
    centre = kRingMid - 10;
    bench.slice().set_ring_offset(625.0 / bench.slice().ring_mhz(centre) - 1);
  }
  int stop = centre + 3;
  bench.slice().set_stop_code(stop);
  bench.log() << "stop code " << stop << ", centre code " << centre << "\n";
  bench.apb(true, kAddrClock, clock_word(0, 12));
  bool stopped = bench.run_until(bench.now() + 4 * kUs, [&] { return bench.slice().ring_mhz() == 0; });
  checks.expect(stopped, "ring stopped at the clamped code");

  bool failed = bench.run_until(bench.now() + kBringUpLimit, [&] { return bench.state() == kFail; });
  checks.expect(failed && bench.top().fail_o == kFailWatchdog,
                std::string("ends in FAIL: ") + kStateNames[bench.state()] + " fail " + std::to_string(int(bench.top().fail_o)) +
                    format(" at %.0f us", bench.now() / kUs));
  if (!failed) return;
  bench.run_for(2 * kUs);
  checks.expect(bench.top().ring_o == kRingMid && bench.slice().ring_mhz() > 0, "ring held at the mid code and running");
  uint32_t status = bench.read(kAddrStatus);
  checks.expect((status & 7) == kFail && (status >> 4 & 15) == kFailWatchdog,
                "status reads FAIL code " + std::to_string(status >> 4 & 15));
  checks.expect((status >> 10 & 1) && (status >> 13 & 3) == 3, "status shows the watchdog and two restarts");
  bench.run_for(100 * kUs);
  checks.expect(bench.state() == kFail && bench.top().ring_o == kRingMid, "FAIL kept, no further walk");
}

void case_train_fail(Bench &bench, Checks &checks) {
  const crux::Corner &corner = bench.slice().corner();
  double span = crux::threshold_mv(corner, crux::kEvenUpper, crux::kCodeMax, false);
  bench.slice().set_outer_level(span + 20);
  bool settled = bench.wait_settled(kBringUpLimit);
  checks.expect(settled && bench.state() == kFail, std::string("ends in FAIL: ") + kStateNames[bench.state()]);
  checks.expect(bench.top().fail_o == kFailTrainRail, "fail code TRAIN_FAIL at a rail: " + std::to_string(int(bench.top().fail_o)));
  uint32_t status = bench.read(kAddrStatus);
  checks.expect((status >> 4 & 15) == kFailTrainRail, "status fail code " + std::to_string(status >> 4 & 15));
  // TRAIN walks the even lower slicer first, and the -3 level lies beyond its span
  int lower = bench.threshold(crux::kEvenLower);
  checks.expect(lower == crux::kCodeMin, "even lower code kept at the rail: " + std::to_string(lower));
  std::vector<int> kept;
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) kept.push_back(bench.threshold(slicer));
  bench.run_for(50 * kUs);
  bool same = true;
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) same &= kept[slicer] == bench.threshold(slicer);
  checks.expect(same, "codes kept in FAIL");
  uint32_t live = bench.read(kAddrLiveEven);
  checks.expect(signed_code(live >> 16 & 0xFF) == lower, "live even codes read back");
}

void case_slicer_offset(Bench &bench, Checks &checks) {
  bench.slice().add_slicer_offset(crux::kEvenMiddle, 50);
  bench.slice().add_slicer_offset(crux::kOddMiddle, -50);
  if (bring_up(bench, checks)) check_run(bench, checks);
}

void case_slicer_offset_fast(Bench &bench, Checks &checks) {
  // Data 0.1% fast, and a ring that FREQ left one count low (0.1% fast), so a small detune can
  // leave the ring near the data rate, where the sampling phase hardly slips.
  bench.slice().add_slicer_offset(crux::kEvenMiddle, 50);
  bench.slice().add_slicer_offset(crux::kOddMiddle, -50);
  bench.slice().set_data_rate(0.001, 0);
  bool offset = bench.wait_state(kOffset, kBringUpLimit);
  checks.expect(offset, "reaches OFFSET");
  // ring_error() is against the data, which runs 0.1% fast
  double against_reference = (1 + bench.slice().ring_error()) * 1.001 - 1;
  bench.slice().set_ring_offset(1.001 / (1 + against_reference) - 1);
  bool locking = bench.wait_state(kLock, kBringUpLimit);
  checks.expect(bench.slice().ring_error() >= 0.003,
                format("ring against the data at the end of OFFSET %.3f %% (at least 0.3)", bench.slice().ring_error() * 100));
  checks.expect(locking, "OFFSET ends");
  bench.slice().set_ring_offset(0);
  if (bring_up(bench, checks)) check_run(bench, checks);
}

void case_pause(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  bench.run_for(30 * kUs);
  int ring_before = bench.top().ring_o;
  int freq_before = bench.visits(kFreq);
  double start = bench.now() + 1 * kUs;
  bench.slice().pause_data(start, start + 40 * kUs);
  int lowest = ring_before, highest = ring_before;
  bench.run_until(start + 40 * kUs, [&] {
    lowest = std::min<int>(lowest, bench.top().ring_o);
    highest = std::max<int>(highest, bench.top().ring_o);
    return false;
  });
  checks.expect(highest - ring_before <= 1 && ring_before - lowest <= 1,
                "ring code held through the pause: " + std::to_string(lowest) + " to " + std::to_string(highest) +
                    " from " + std::to_string(ring_before));
  bench.run_for(30 * kUs);
  checks.expect(bench.state() == kRun && bench.visits(kFreq) == freq_before, "RUN kept, no return to FREQ");
  uint32_t symbols = 0, errors = 0;
  bench.count(100 * kUs, symbols, errors);
  checks.expect(errors == 0 && symbols > 0, "errors after the pause " + std::to_string(errors));
}

void case_detector_offset(Bench &bench, Checks &checks) {
  // phase_det samples 120 ps ahead of its balance at pdtrim 0. With the corner files' instants it
  // balances where the pulse's phase error wraps, half a UI after the zero-offset lock phase.
  const crux::Corner &corner = bench.slice().corner();
  double centre = (corner.lock_range_above_pct - corner.lock_range_below_pct) / 2;
  double half_width = (corner.lock_range_above_pct + corner.lock_range_below_pct) / 2;
  double balance_ps = (0.5 - std::asin(centre / half_width) / (2 * M_PI)) / bench.slice().data_rate() * 1e12;
  bench.slice().add_detector_offset(balance_ps - 120 - corner.pd_offset_ps);
  int wanted = static_cast<int>(std::lround(120 / corner.pd_trim_step_ps));
  if (!bring_up(bench, checks)) return;
  checks.near(bench.top().pdtrim_o, wanted, 1, "pdtrim");
  uint32_t status = bench.read(kAddrStatus);
  checks.expect(!(status >> 9 & 1), "no trim rail");
  check_run(bench, checks);
}

void case_reentry(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  bench.run_for(20 * kUs);
  std::vector<int> before = {bench.top().sel_o, bench.top().fine_o};
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) before.push_back(bench.threshold(slicer));
  int offsets = bench.visits(kOffset), phases = bench.visits(kPhase), trains = bench.visits(kTrain);
  int freqs = bench.visits(kFreq), locks = bench.visits(kLock);

  bench.slice().set_reference_offset(-0.02);
  bool left = bench.wait_state(kFreq, 100 * kUs);
  bench.slice().set_reference_offset(0);
  checks.expect(left, "a 2% reference excursion takes RUN back to FREQ");
  bool back = bench.wait_state(kRun, 2000 * kUs);
  checks.expect(back, std::string("back to RUN: ") + kStateNames[bench.state()]);
  checks.expect(bench.visits(kFreq) == freqs + 1 && bench.visits(kLock) == locks + 1, "return through FREQ and LOCK");
  checks.expect(bench.visits(kOffset) == offsets && bench.visits(kPhase) == phases && bench.visits(kTrain) == trains,
                "no OFFSET, PHASE or TRAIN on the return");
  std::vector<int> after = {bench.top().sel_o, bench.top().fine_o};
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) after.push_back(bench.threshold(slicer));
  checks.expect(after == before, "phase and threshold codes kept");
  if (back) {
    uint32_t symbols = 0, errors = 0;
    bench.count(100 * kUs, symbols, errors);
    checks.expect(errors == 0 && symbols > 0, "errors after the return " + std::to_string(errors));
  }
}

void case_span_limit(Bench &bench, Checks &checks) {
  // outer slicers on the range bit, outer level 50 mV inside the span
  const crux::Corner &corner = bench.slice().corner();
  double span = crux::threshold_mv(corner, crux::kEvenUpper, crux::kCodeMax, true) -
                corner.slicer_offset_even_upper_mv;
  bench.slice().set_outer_level(span - 50);
  bench.write(kAddrThrEven, 3u << 24);
  bench.write(kAddrThrOdd, 3u << 24);
  if (bring_up(bench, checks)) check_run(bench, checks);
}

void case_lock_no_injection(Bench &bench, Checks &checks) {
  bench.write(kAddrClock, clock_word(kRingMid, 0));
  bool locking = bench.wait_state(kLock, kBringUpLimit);
  checks.expect(locking, "reaches LOCK");
  // the ring drifts to 0.25% off the data once FREQ has centred it, whatever FREQ left
  bench.run_for(2 * kUs);
  int ring = bench.top().ring_o;
  bench.slice().set_ring_offset(1.0025 / (1 + bench.slice().ring_error()) - 1);
  bool settled = bench.wait_settled(2000 * kUs);
  checks.expect(settled && bench.state() == kFail && bench.top().fail_o == kFailLock,
                std::string("LOCK times out: ") + kStateNames[bench.state()] + " fail " + std::to_string(int(bench.top().fail_o)));
  checks.expect(bench.visits(kPhase) == 0, "never reaches PHASE");
  checks.expect(bench.top().ring_o == ring, "ring code held in LOCK");
}

void case_reset(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  std::vector<int> before = {bench.top().ring_o};
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) before.push_back(bench.threshold(slicer));
  bench.run_for(37.3 * kUs);
  bench.reset(true);
  bench.run_for(1 * kUs);
  bool reset_values = bench.top().ring_o == kRingMid && bench.state() == kReset && bench.top().sel_o == 0 &&
                      bench.top().fine_o == 0;
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) reset_values &= bench.threshold(slicer) == 0;
  checks.expect(reset_values, "reset values while reset is asserted");
  bench.reset(false);
  bench.run_for(0.2 * kUs);
  bench.configure();
  if (!bring_up(bench, checks)) return;
  checks.near(bench.top().ring_o, before[0], 3, "ring code against the first bring-up");
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer)
    checks.near(bench.threshold(slicer), before[slicer + 1], 4, "threshold code against the first bring-up");
  check_run(bench, checks);
}

void case_edge_start(Bench &bench, Checks &checks) {
  // a first bring-up finds the eye centre, and the phase code half a UI from it samples on the edge
  if (!bring_up(bench, checks)) return;
  int sel = (bench.top().sel_o + 2) % 8, fine = bench.top().fine_o;
  bench.log() << "centre sel " << int(bench.top().sel_o) << " fine " << fine << ", start at sel " << sel << "\n";

  // the PHASE write restarts bring-up with every threshold at code 0
  bench.write(kAddrPhase, sel | fine << 4 | 1 << 9 | 8 << 16 | bench.fine_last() << 24);
  bool locking = bench.wait_state(kLock, kBringUpLimit);
  checks.expect(locking, "reaches LOCK again");
  bool moved = false, checker_locked = false;
  bench.run_until(bench.now() + kBringUpLimit, [&] {
    moved |= bench.top().sel_o != sel || bench.top().fine_o != fine;
    checker_locked |= bench.top().locked_o;
    return bench.state() != kLock;
  });
  uint32_t even = bench.read(kAddrThrEven), odd = bench.read(kAddrThrOdd);
  int configured[crux::kSlicers] = {signed_code(even & 0xFF), 0, signed_code(even >> 16 & 0xFF),
                                    signed_code(odd & 0xFF), 0, signed_code(odd >> 16 & 0xFF)};
  for (int slicer : {crux::kEvenUpper, crux::kEvenLower, crux::kOddUpper, crux::kOddLower})
    checks.expect(bench.threshold(slicer) == configured[slicer],
                  "outer code untrained at the end of LOCK: " + std::to_string(bench.threshold(slicer)) + " (configured " +
                      std::to_string(configured[slicer]) + ")");
  bench.log() << "MSB checker locked at some time in LOCK: " << checker_locked << "\n";
  checks.expect(!moved, "phase code held at the edge through LOCK");
  checks.expect(bench.state() == kPhase, std::string("LOCK goes on to PHASE: ") + kStateNames[bench.state()]);
  if (bring_up(bench, checks)) check_run(bench, checks);
}

void case_check_fail(Bench &bench, Checks &checks) {
  // the even upper slicer moves 200 mV up once TRAIN has set it, so every +3 reads +1
  bool checking = bench.run_until(bench.now() + kBringUpLimit, [&] { return bench.top().checking_o; });
  checks.expect(checking && bench.state() == kTrain, "TRAIN done, full checker awaited");
  bench.slice().add_slicer_offset(crux::kEvenUpper, 200);
  bool settled = bench.wait_settled(200 * kUs);
  checks.expect(settled && bench.state() == kFail && bench.top().fail_o == kFailCheck,
                std::string("ends in FAIL: ") + kStateNames[bench.state()] + " fail " + std::to_string(int(bench.top().fail_o)));
  checks.expect(bench.visits(kRun) == 0, "never in RUN");
  uint32_t status = bench.read(kAddrStatus);
  checks.expect((status >> 4 & 15) == kFailCheck && (status >> 8 & 1), "status fail code 11 with the MSB checker locked: " +
                                                                          std::to_string(status >> 4 & 15));
}

void case_ctrl_live(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  bench.run_for(10 * kUs);
  int resets = bench.visits(kReset), freqs = bench.visits(kFreq);

  // threshold tracking on, the other enables as at reset, and TIMING rewritten with its reset value
  uint32_t timing = bench.read(kAddrTiming);
  bench.write(kAddrCtrl, kCtrlTrack);
  bench.write(kAddrTiming, timing);
  bench.run_for(20 * kUs);
  checks.expect(bench.state() == kRun && bench.visits(kReset) == resets && bench.visits(kFreq) == freqs,
                std::string("RUN kept through the CTRL and TIMING writes: ") + kStateNames[bench.state()]);
  checks.expect((bench.read(kAddrCtrl) & 0x3F) == kCtrlTrack, "CTRL reads back with thr_track_en");
  uint32_t symbols = 0, errors = 0;
  bench.count(200 * kUs, symbols, errors);
  checks.expect(bench.state() == kRun && bench.visits(kReset) == resets, "RUN kept while counting");
  checks.expect(errors == 0, "errors with threshold tracking " + std::to_string(errors));
  // the two levels next to the walked threshold are left out in one bank, a quarter of the symbols
  checks.expect(symbols >= 0.6 * 200 * kUs * crux::kBaud, "symbols counted " + std::to_string(symbols));
}

std::vector<int> thresholds(Bench &bench) {
  std::vector<int> codes;
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) codes.push_back(bench.threshold(slicer));
  return codes;
}

bool back_in_run(Bench &bench, Checks &checks) {
  bool back = bench.run_until(bench.now() + 2000 * kUs, [&] { return bench.state() == kRun && bench.top().locked_o; });
  checks.expect(back, std::string("back in RUN with the checker locked: ") + kStateNames[bench.state()] + " fail " +
                          std::to_string(int(bench.top().fail_o)));
  return back;
}

void count_clean(Bench &bench, Checks &checks, const std::string &what) {
  uint32_t symbols = 0, errors = 0;
  bench.count(100 * kUs, symbols, errors);
  checks.expect(bench.state() == kRun, what + ", still in RUN: " + kStateNames[bench.state()]);
  checks.expect(errors == 0, what + ", errors " + std::to_string(errors));
  checks.expect(symbols >= 0.6 * 100 * kUs * crux::kBaud, what + ", symbols counted " + std::to_string(symbols));
}

// Loss of signal in RUN: no activity, so the ring code, pdtrim and thresholds hold, and RUN comes
// back error-free once the signal returns.
void signal_loss(Bench &bench, Checks &checks, double seconds) {
  if (!bring_up(bench, checks)) return;
  bench.run_for(20 * kUs);
  int ring = bench.top().ring_o, pdtrim = bench.top().pdtrim_o, lowest = ring, highest = ring;
  std::vector<int> before = thresholds(bench);
  bool pdtrim_held = true, thresholds_held = true;
  bench.slice().set_signal(false);
  bench.run_until(bench.now() + seconds, [&] {
    lowest = std::min<int>(lowest, bench.top().ring_o);
    highest = std::max<int>(highest, bench.top().ring_o);
    pdtrim_held &= bench.top().pdtrim_o == pdtrim;
    thresholds_held &= thresholds(bench) == before;
    return false;
  });
  bench.slice().set_signal(true);
  checks.expect(highest - ring <= 1 && ring - lowest <= 1, "ring code held without signal: " + std::to_string(lowest) +
                                                               " to " + std::to_string(highest) + " from " + std::to_string(ring));
  checks.expect(pdtrim_held, "pdtrim held without signal");
  checks.expect(thresholds_held, "thresholds held without signal");
  if (!back_in_run(bench, checks)) return;
  bench.run_for(20 * kUs);
  count_clean(bench, checks, format("after a %.0f us loss of signal", seconds / kUs));
}

void case_signal_loss_40us(Bench &bench, Checks &checks) { signal_loss(bench, checks, 40 * kUs); }
void case_signal_loss_300us(Bench &bench, Checks &checks) { signal_loss(bench, checks, 300 * kUs); }
void case_signal_loss_1ms(Bench &bench, Checks &checks) { signal_loss(bench, checks, 1000 * kUs); }

// Threshold tracking through a loss of signal: the checker is not held, thr_adapt holds while it is
// unlocked, and the codes come back to their trained values.
void case_track_loss(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  std::vector<int> trained = thresholds(bench);
  bench.write(kAddrCtrl, kCtrlTrack);
  bench.run_for(100 * kUs);
  bench.slice().set_signal(false);
  bench.run_for(20 * kUs);
  bench.slice().set_signal(true);
  if (!back_in_run(bench, checks)) return;
  bench.run_for(200 * kUs);
  count_clean(bench, checks, "tracking after relock");
  // tracking off gives the walked slicer back its code
  bench.write(kAddrCtrl, kCtrlReset);
  bench.run_for(2 * kUs);
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer)
    checks.near(bench.threshold(slicer), trained[slicer], 2, "code " + std::to_string(slicer) + " against its trained value");
}

// LOCK time-out after a return from RUN (LM-1): the data steps 0.4% in RUN and RUN goes back to
// FREQ. With `retry_locks` the data comes back to the reference there and the ring is pushed 3% off
// the data on the first entry to LOCK, so that one LOCK times out and the retry from FREQ locks.
// Without it the data stays 0.4% off, which LOCK never counts as locked, so the retry times out
// too and reports FAIL code 4.
void lock_retry(Bench &bench, Checks &checks, bool retry_locks) {
  // LOCK locks in about four windows, so a time-out of 16 keeps the case short
  bench.write(kAddrTimeoutB, (bench.read(kAddrTimeoutB) & 0xFFFF0000) | 16);
  if (!bring_up(bench, checks)) return;
  int freqs = bench.visits(kFreq), locks = bench.visits(kLock), phases = bench.visits(kPhase);
  bench.slice().set_data_rate(0.004, 0);
  bool left = bench.wait_state(kFreq, 200 * kUs);
  checks.expect(left, std::string("RUN returns to FREQ after a 0.4% step of the data: ") + kStateNames[bench.state()]);
  if (!left) return;

  int blocked = 0;
  double offset = 0;
  if (retry_locks) bench.slice().set_data_rate(0, 0);
  bench.run_until(bench.now() + kBringUpLimit, [&] {
    int state = bench.state();
    if (retry_locks && state == kLock && offset == 0 && blocked == 0) {
      offset = 1.03 / (1 + bench.slice().ring_error()) - 1;
      bench.slice().set_ring_offset(offset);
      ++blocked;
    } else if (state != kLock && offset != 0) {
      offset = 0;
      bench.slice().set_ring_offset(0);
    }
    return state == kRun || state == kFail;
  });
  int freq_visits = bench.visits(kFreq) - freqs, lock_visits = bench.visits(kLock) - locks;
  checks.expect(bench.visits(kPhase) == phases, "no PHASE after the return from RUN");
  if (retry_locks) {
    checks.expect(blocked == 1, "first LOCK blocked");
    checks.expect(bench.state() == kRun, std::string("back in RUN after one retry: ") + kStateNames[bench.state()] +
                                             " fail " + std::to_string(int(bench.top().fail_o)));
    checks.expect(freq_visits == 2 && lock_visits == 2,
                  "FREQ and LOCK entered twice each: " + std::to_string(freq_visits) + ", " + std::to_string(lock_visits));
    if (bench.state() != kRun) return;
    bench.run_for(20 * kUs);
    count_clean(bench, checks, "after the retry");
  } else {
    checks.expect(bench.state() == kFail && bench.top().fail_o == kFailLock,
                  std::string("FAIL after the retry's time-out: ") + kStateNames[bench.state()] + " fail " +
                      std::to_string(int(bench.top().fail_o)));
    checks.expect(freq_visits == 2 && lock_visits == 2,
                  "FREQ and LOCK entered twice each: " + std::to_string(freq_visits) + ", " + std::to_string(lock_visits));
    uint32_t status = bench.read(kAddrStatus);
    checks.expect((status & 7) == kFail && (status >> 4 & 15) == kFailLock,
                  "status reads FAIL code " + std::to_string(status >> 4 & 15));
  }
}

void case_lock_retry(Bench &bench, Checks &checks) { lock_retry(bench, checks, true); }
void case_lock_retry_fail(Bench &bench, Checks &checks) { lock_retry(bench, checks, false); }

// Decision-directed tracking with no pattern checked: every slicer's offset drifts 20 mV up over
// 400 us, and once every slicer has walked again each code has followed by the drift in LSB. The
// checker still counts the PRBS7 data.
void case_track_drift(Bench &bench, Checks &checks) {
  if (!bring_up(bench, checks)) return;
  const crux::Corner &corner = bench.slice().corner();
  std::vector<int> trained = thresholds(bench), wanted;
  // the code that keeps each threshold where TRAIN put it, once the offset has moved 20 mV
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer) {
    bool range = slicer % 3 != 1 && (bench.top().rng_o >> (slicer / 3 * 2 + slicer % 3 / 2) & 1);
    double mv = crux::threshold_mv(corner, crux::Slicer(slicer), trained[slicer], range);
    wanted.push_back(code_for(corner, crux::Slicer(slicer), mv - 20, range));
  }
  bench.write(kAddrCtrl, kCtrlTrackMission);
  for (int step = 0; step < 20; ++step) {
    for (int slicer = 0; slicer < crux::kSlicers; ++slicer) bench.slice().add_slicer_offset(crux::Slicer(slicer), 1);
    bench.run_for(20 * kUs);
  }
  // seven changes of the walked slicer, so that every slicer has walked since the drift ended
  int changes = 0, walked = bench.top().thr_slicer_o;
  bool walked_all = bench.run_until(bench.now() + 1500 * kUs, [&] {
    changes += bench.top().thr_slicer_o != walked;
    walked = bench.top().thr_slicer_o;
    return changes >= 7;
  });
  checks.expect(walked_all, format("every slicer walked since the drift, at %.0f us", bench.now() / kUs));
  uint32_t symbols = 0, errors = 0;
  bench.count(100 * kUs, symbols, errors);
  checks.expect(bench.state() == kRun, std::string("still in RUN: ") + kStateNames[bench.state()]);
  checks.expect(errors == 0, "errors with the drift tracked " + std::to_string(errors));
  checks.expect(symbols >= 0.6 * 100 * kUs * crux::kBaud, "symbols counted " + std::to_string(symbols));
  bench.write(kAddrCtrl, kCtrlReset);
  bench.run_for(2 * kUs);
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer)
    checks.near(bench.threshold(slicer), wanted[slicer], 2,
                "code " + std::to_string(slicer) + " after the drift (trained " + std::to_string(trained[slicer]) + ")");
}

// A watchdog restart keeps the configuration: range bits, time-outs, enables, inj and pw
void case_watchdog_range(Bench &bench, Checks &checks) {
  // with the range bits set, code 0 already puts the outer thresholds about 100 mV from zero
  uint32_t even = (bench.read(kAddrThrEven) & 0xFF00) | 3u << 24, odd = (bench.read(kAddrThrOdd) & 0xFF00) | 3u << 24;
  uint32_t timeouts = (bench.read(kAddrTimeoutB) & 0xFFFF0000) | 80;
  bench.write(kAddrThrEven, even);
  bench.write(kAddrThrOdd, odd);
  bench.write(kAddrTimeoutB, timeouts);
  if (!bring_up(bench, checks)) return;
  bench.slice().set_stop_code(48);
  if (!stop_and_recover(bench, checks, "")) return;
  checks.expect(bench.read(kAddrThrEven) >> 24 == 3 && bench.read(kAddrThrOdd) >> 24 == 3, "range bits kept");
  checks.expect(bench.top().rng_o == 15, "range bits at the DACs");
  checks.expect(bench.read(kAddrTimeoutB) == timeouts, "time-outs kept");
  checks.expect((bench.read(kAddrClock) >> 12 & 0x7F) == (12 | 3 << 4), "inj and pw kept");
  checks.expect((bench.read(kAddrCtrl) & 0x3F) == kCtrlReset, "enables kept");
  check_run(bench, checks);
}

// TRAIN with every outer range bit set on the corner's own eye
void case_range_train(Bench &bench, Checks &checks) {
  // with the range bits set, code 0 already puts the outer thresholds about 100 mV from zero
  bench.write(kAddrThrEven, (bench.read(kAddrThrEven) & 0xFF00) | 3u << 24);
  bench.write(kAddrThrOdd, (bench.read(kAddrThrOdd) & 0xFF00) | 3u << 24);
  if (!bring_up(bench, checks)) return;
  checks.expect(bench.top().rng_o == 15, "range bits at the DACs in RUN");
  check_run(bench, checks);
}

// TRAINING MODE
int train(Bench &bench, const std::string &path) {
  Checks checks("train", bench.log());
  if (!bring_up(bench, checks)) return 1;
  uint32_t codes = bench.read(kAddrCodes), clock = bench.read(0x04), even = bench.read(kAddrLiveEven),
           odd = bench.read(kAddrLiveOdd), range_even = bench.read(kAddrThrEven), range_odd = bench.read(kAddrThrOdd);
  std::ofstream out(path);
  out << "ring = " << (codes & 0x1FF) << "\n";
  out << "inj = " << (clock >> 12 & 15) << "\n";
  out << "pw = " << (clock >> 16 & 7) << "\n";
  out << "pdtrim = " << (codes >> 12 & 15) << "\n";
  out << "sel = " << (codes >> 16 & 7) << "\n";
  out << "fine = " << (codes >> 20 & 7) << "\n";
  out << "edge_e = " << (codes >> 24 & 1) << "\n";
  out << "edge_o = " << (codes >> 25 & 1) << "\n";
  out << "odd_first = " << (codes >> 26 & 1) << "\n";
  const char *names[] = {"eh", "em", "el", "oh", "om", "ol"};
  for (int slicer = 0; slicer < 3; ++slicer) out << names[slicer] << " = " << signed_code(even >> (8 * slicer) & 0xFF) << "\n";
  for (int slicer = 0; slicer < 3; ++slicer) out << names[slicer + 3] << " = " << signed_code(odd >> (8 * slicer) & 0xFF) << "\n";
  out << "range_eh = " << (range_even >> 24 & 1) << "\n";
  out << "range_el = " << (range_even >> 25 & 1) << "\n";
  out << "range_oh = " << (range_odd >> 24 & 1) << "\n";
  out << "range_ol = " << (range_odd >> 25 & 1) << "\n";
  // a little RUN after the codes are read, so that a trace shows the state that they come from
  bench.run_for(20 * kUs);
  return out.good() ? 0 : 1;
}

const std::map<std::string, std::function<void(Bench &, Checks &)>> kCases = {
    {"bring_up", case_bring_up},
    {"start_off", case_start_off},
    {"drift", case_drift},
    {"no_signal", case_no_signal},
    {"ring_zero", case_ring_zero},
    {"ring_zero_stall", case_ring_zero_stall},
    {"train_fail", case_train_fail},
    {"slicer_offset", case_slicer_offset},
    {"pause", case_pause},
    {"slicer_offset_fast", case_slicer_offset_fast},
    {"detector_offset", case_detector_offset},
    {"reentry", case_reentry},
    {"span_limit", case_span_limit},
    {"lock_no_injection", case_lock_no_injection},
    {"reset", case_reset},
    {"ctrl_live", case_ctrl_live},
    {"edge_start", case_edge_start},
    {"check_fail", case_check_fail},
    {"signal_loss_40us", case_signal_loss_40us},
    {"signal_loss_300us", case_signal_loss_300us},
    {"signal_loss_1ms", case_signal_loss_1ms},
    {"track_loss", case_track_loss},
    {"watchdog_range", case_watchdog_range},
    {"range_train", case_range_train},
    {"lock_retry", case_lock_retry},
    {"track_drift", case_track_drift},
    {"lock_retry_fail", case_lock_retry_fail},
};

}  // namespace

int main(int argc, char **argv) {
  Options options;
  for (int i = 1; i + 1 < argc; i += 2) {
    std::string key = argv[i], value = argv[i + 1];
    if (key == "--params") options.params = value;
    else if (key == "--case") options.case_name = value;
    else if (key == "--baud") options.baud = std::stod(value);
    else if (key == "--log") options.log = value;
    else if (key == "--codes") options.codes = value;
    else if (key == "--trace") options.trace = value;
    else {
      std::fprintf(stderr, "unknown option %s\n", key.c_str());
      return 2;
    }
  }

  try {
    if (options.case_name == "train") {
      Bench bench(options);
      return train(bench, options.codes);
    }
    auto found = kCases.find(options.case_name);
    if (found == kCases.end()) {
      std::fprintf(stderr, "unknown case %s\n", options.case_name.c_str());
      return 2;
    }
    Bench bench(options);
    bench.log() << "case " << options.case_name << " on " << options.params << "\n";
    Checks checks(options.case_name, bench.log());
    found->second(bench, checks);
    std::printf("words %ld simulated_us %.1f\n", bench.word_cycles(), bench.now() / kUs);
    std::printf("result %s %s\n", options.case_name.c_str(), checks.failures() ? "fail" : "pass");
    return 0;
  } catch (const std::exception &error) {
    std::fprintf(stderr, "logic bench: %s\n", error.what());
    return 1;
  }
}
