#include "corner.h"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

namespace crux {

namespace {

enum Rule { kAny, kPositive, kPositiveOrInf, kNonNegative, kRatio };

struct Key {
  const char *name;
  double Corner::*member;
  Rule rule;
};

const Key kKeys[] = {
    {"ctle_dc_gain_db", &Corner::ctle_dc_gain_db, kAny},
    {"ctle_zero_hz", &Corner::ctle_zero_hz, kPositiveOrInf},
    {"ctle_pole1_hz", &Corner::ctle_pole1_hz, kPositiveOrInf},
    {"ctle_pole2_hz", &Corner::ctle_pole2_hz, kPositiveOrInf},
    {"slicer_offset_even_upper_mv", &Corner::slicer_offset_even_upper_mv, kAny},
    {"slicer_offset_even_middle_mv", &Corner::slicer_offset_even_middle_mv, kAny},
    {"slicer_offset_even_lower_mv", &Corner::slicer_offset_even_lower_mv, kAny},
    {"slicer_offset_odd_upper_mv", &Corner::slicer_offset_odd_upper_mv, kAny},
    {"slicer_offset_odd_middle_mv", &Corner::slicer_offset_odd_middle_mv, kAny},
    {"slicer_offset_odd_lower_mv", &Corner::slicer_offset_odd_lower_mv, kAny},
    {"dac_step_mv", &Corner::dac_step_mv, kPositive},
    {"dac_range_offset_lsb", &Corner::dac_range_offset_lsb, kNonNegative},
    {"dac_ratio", &Corner::dac_ratio, kRatio},
    {"dac_ratio_range", &Corner::dac_ratio_range, kRatio},
    {"ring_offset_pct", &Corner::ring_offset_pct, kAny},
    {"lock_range_above_pct", &Corner::lock_range_above_pct, kPositive},
    {"lock_range_below_pct", &Corner::lock_range_below_pct, kPositive},
    {"crossing_edge_ui", &Corner::crossing_edge_ui, kNonNegative},
    {"pulse_delay_ps", &Corner::pulse_delay_ps, kNonNegative},
    {"clock_delay_ps", &Corner::clock_delay_ps, kNonNegative},
    {"pd_offset_ps", &Corner::pd_offset_ps, kAny},
    {"pd_trim_step_ps", &Corner::pd_trim_step_ps, kPositive},
    {"fine_step_ps", &Corner::fine_step_ps, kPositive},
    {"handoff_ps", &Corner::handoff_ps, kNonNegative},
    {"ring_ref_code", &Corner::ring_ref_code, kNonNegative},
    {"ring_ref_mhz", &Corner::ring_ref_mhz, kPositive},
    {"ring_slope_pct_per_code", &Corner::ring_slope_pct_per_code, kAny},
    {"ring_stop_code", &Corner::ring_stop_code, kNonNegative},
    {"eye_outer_mv", &Corner::eye_outer_mv, kPositive},
    {"eye_inner_mv", &Corner::eye_inner_mv, kPositive},
    {"eye_isi_mv", &Corner::eye_isi_mv, kNonNegative},
    {"eye_width_ui", &Corner::eye_width_ui, kNonNegative},
};

const Key &find_key(const std::string &name) {
  for (const Key &key : kKeys)
    if (name == key.name) return key;
  throw std::runtime_error("unknown key '" + name + "'");
}

void check_value(const Key &key, double value) {
  std::string name = key.name;
  if (std::isnan(value)) throw std::runtime_error(name + " is not a number");
  bool infinite = std::isinf(value);
  switch (key.rule) {
    case kAny:
      if (infinite) throw std::runtime_error(name + " must be finite");
      break;
    case kPositive:
      if (infinite || value <= 0) throw std::runtime_error(name + " must be positive and finite");
      break;
    case kPositiveOrInf:
      if (value <= 0) throw std::runtime_error(name + " must be positive (inf for none)");
      break;
    case kNonNegative:
      if (infinite || value < 0) throw std::runtime_error(name + " must be zero or more");
      break;
    case kRatio:
      if (infinite || value <= 0.5 || value >= 2) throw std::runtime_error(name + " must lie between 0.5 and 2");
      break;
  }
}

void check_corner(const Corner &corner) {
  if (!std::isinf(corner.ctle_zero_hz) && std::isinf(corner.ctle_pole1_hz) &&
      std::isinf(corner.ctle_pole2_hz))
    throw std::runtime_error("a finite ctle_zero_hz needs a finite pole");
  if (corner.crossing_edge_ui >= 2) throw std::runtime_error("crossing_edge_ui must be below 2");
}

std::string trimmed(const std::string &text) {
  size_t first = text.find_first_not_of(" \t\r");
  if (first == std::string::npos) return "";
  size_t last = text.find_last_not_of(" \t\r");
  return text.substr(first, last - first + 1);
}

double number(const std::string &text) {
  if (text.empty()) throw std::runtime_error("no value");
  const char *start = text.c_str();
  char *end = nullptr;
  double value = std::strtod(start, &end);
  if (end == start || *end != '\0') throw std::runtime_error("'" + text + "' is not a number");
  return value;
}

}  // namespace

double Corner::slicer_offset_mv(Slicer slicer) const {
  switch (slicer) {
    case kEvenUpper: return slicer_offset_even_upper_mv;
    case kEvenMiddle: return slicer_offset_even_middle_mv;
    case kEvenLower: return slicer_offset_even_lower_mv;
    case kOddUpper: return slicer_offset_odd_upper_mv;
    case kOddMiddle: return slicer_offset_odd_middle_mv;
    case kOddLower: return slicer_offset_odd_lower_mv;
    default: throw std::out_of_range("no such slicer");
  }
}

void set_parameter(Corner &corner, const std::string &name, double value) {
  const Key &key = find_key(name);
  check_value(key, value);
  Corner changed = corner;
  changed.*key.member = value;
  check_corner(changed);
  corner = changed;
}

double get_parameter(const Corner &corner, const std::string &name) {
  return corner.*find_key(name).member;
}

Corner parse_corner(const std::string &text, const std::string &source) {
  Corner corner{};
  std::map<std::string, int> seen;
  std::istringstream lines(text);
  std::string line;
  int number_of_line = 0;

  while (std::getline(lines, line)) {
    ++number_of_line;
    std::string where = source + ":" + std::to_string(number_of_line) + ": ";
    std::string content = trimmed(line.substr(0, line.find('#')));
    if (content.empty()) continue;

    size_t equals = content.find('=');
    if (equals == std::string::npos || content.find('=', equals + 1) != std::string::npos)
      throw std::runtime_error(where + "expected one 'key = value'");
    std::string name = trimmed(content.substr(0, equals));
    std::string value = trimmed(content.substr(equals + 1));
    if (seen.count(name))
      throw std::runtime_error(where + name + " repeats line " + std::to_string(seen[name]));

    try {
      const Key &key = find_key(name);
      double parsed = number(value);
      check_value(key, parsed);
      corner.*key.member = parsed;
    } catch (const std::runtime_error &error) {
      throw std::runtime_error(where + error.what());
    }
    seen[name] = number_of_line;
  }

  for (const Key &key : kKeys)
    if (!seen.count(key.name)) throw std::runtime_error(source + ": no " + key.name);
  try {
    check_corner(corner);
  } catch (const std::runtime_error &error) {
    throw std::runtime_error(source + ": " + error.what());
  }
  return corner;
}

Corner read_corner(const std::string &path) {
  std::ifstream file(path);
  if (!file) throw std::runtime_error(path + ": cannot open");
  std::stringstream text;
  text << file.rdbuf();
  return parse_corner(text.str(), path);
}

}  // namespace crux
