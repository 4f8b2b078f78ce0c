#pragma once

#include <string>

namespace crux {

enum Slicer { kEvenUpper, kEvenMiddle, kEvenLower, kOddUpper, kOddMiddle, kOddLower, kSlicers };

struct Corner {
  // CTLE
  double ctle_dc_gain_db;
  double ctle_zero_hz;               // inf for none
  double ctle_pole1_hz;
  double ctle_pole2_hz;              // inf for none

  // THRESHOLDS
  double slicer_offset_even_upper_mv;
  double slicer_offset_even_middle_mv;
  double slicer_offset_even_lower_mv;
  double slicer_offset_odd_upper_mv;
  double slicer_offset_odd_middle_mv;
  double slicer_offset_odd_lower_mv;
  double dac_step_mv;                // at the DAC output
  double dac_range_offset_lsb;       // added away from zero by the range bit
  double dac_ratio;                  // threshold at the slicer over DAC output, range 0
  double dac_ratio_range;            // the same with the range bit set

  // CLOCK
  double ring_offset_pct;            // free-running 2 f0 against the baud, ring fast positive
  double lock_range_above_pct;       // data above f0, PRBS7 PAM4 crossings
  double lock_range_below_pct;
  double crossing_edge_ui;           // 0-100% edge of the CTLE output, for symbol-driven runs
  double pulse_delay_ps;             // data crossing to injection
  double clock_delay_ps;             // ring phase to the sampling edge
  double pd_offset_ps;               // phase_det sampling instant after injection, pdtrim 0
  double pd_trim_step_ps;
  double fine_step_ps;
  double handoff_ps;                 // even data change after a clk_fix rising edge, sel 0 and fine 0

  // RING AGAINST ITS CODE, injection off: f = ring_ref_mhz (1 + slope (code - ring_ref_code) / 100)
  double ring_ref_code;
  double ring_ref_mhz;
  double ring_slope_pct_per_code;
  double ring_stop_code;             // below this code the ring does not run

  // EYE AT THE SLICER INPUTS, behind the channel and the CTLE, at the best common phase
  double eye_outer_mv;               // mean of the +3 level, differential
  double eye_inner_mv;               // mean of the +1 level
  double eye_isi_mv;                 // half the peak-to-peak spread of a level from the pattern
  double eye_width_ui;               // width of the worst eye at its threshold

  double slicer_offset_mv(Slicer slicer) const;
};

// Every key must appear exactly once; anything else throws std::runtime_error naming the line.
Corner read_corner(const std::string &path);
Corner parse_corner(const std::string &text, const std::string &source);

// One key by name, checked as the reader checks it; throws on an unknown key or a bad value.
void set_parameter(Corner &corner, const std::string &key, double value);
double get_parameter(const Corner &corner, const std::string &key);

}  // namespace crux
