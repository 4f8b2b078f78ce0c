#include "c_api.h"

#include <algorithm>
#include <stdexcept>
#include <string>
#include <vector>

#include "clock.h"
#include "corner.h"
#include "ctle.h"
#include "demux.h"
#include "thresholds.h"

struct crux_corner {
  crux::Corner corner;
};

struct crux_clock {
  crux::Clock clock;
};

namespace {

thread_local std::string last_error;

template <typename Call>
auto guarded(Call call, decltype(call()) failed) -> decltype(call()) {
  try {
    return call();
  } catch (const std::exception &error) {
    last_error = error.what();
    return failed;
  }
}

long copied(const std::vector<double> &from, double *values, long capacity) {
  long count = std::min<long>(from.size(), capacity);
  std::copy(from.begin(), from.begin() + count, values);
  return static_cast<long>(from.size());
}

}  // namespace

extern "C" {

const char *crux_error(void) { return last_error.c_str(); }

// CORNER
crux_corner *crux_corner_read(const char *path) {
  return guarded([&] { return new crux_corner{crux::read_corner(path)}; }, static_cast<crux_corner *>(nullptr));
}

void crux_corner_free(crux_corner *corner) { delete corner; }

int crux_corner_set(crux_corner *corner, const char *key, double value) {
  return guarded([&] {
    crux::set_parameter(corner->corner, key, value);
    return 1;
  }, 0);
}

int crux_corner_get(const crux_corner *corner, const char *key, double *value) {
  return guarded([&] {
    *value = crux::get_parameter(corner->corner, key);
    return 1;
  }, 0);
}

// BLOCKS
int crux_ctle_filter(const crux_corner *corner, double step, double *wave, long size) {
  return guarded([&] {
    crux::Ctle ctle(corner->corner, step);
    ctle.filter(wave, size);
    return 1;
  }, 0);
}

int crux_threshold_mv(const crux_corner *corner, int slicer, int code, int range, double *value) {
  return guarded([&] {
    if (slicer < 0 || slicer >= crux::kSlicers) throw std::out_of_range("no such slicer");
    *value = crux::threshold_mv(corner->corner, static_cast<crux::Slicer>(slicer), code, range != 0);
    return 1;
  }, 0);
}

int crux_decide(const crux_corner *corner, int slicer, int code, int range, double input_mv) {
  return guarded([&] {
    if (slicer < 0 || slicer >= crux::kSlicers) throw std::out_of_range("no such slicer");
    return crux::decide(corner->corner, static_cast<crux::Slicer>(slicer), code, range != 0, input_mv) ? 1 : 0;
  }, -1);
}

int crux_choose_edges(double handoff_ui, int *even, int *odd) {
  crux::Edges edges = crux::choose_edges(handoff_ui);
  *even = edges.even;
  *odd = edges.odd;
  return 1;
}

long crux_middle_crossings(const int *symbols, long count, double ui, double edge_ui, double *times,
                           long capacity) {
  return guarded([&] { return copied(crux::middle_crossings(symbols, count, ui, edge_ui), times, capacity); },
                 -1L);
}

// CLOCK
crux_clock *crux_clock_new(const crux_corner *corner, double ui, double start_phase_ui, int phase_sel,
                           int fine, int pdtrim) {
  return guarded([&] {
    crux::ClockCodes codes{phase_sel, fine, pdtrim};
    return new crux_clock{crux::Clock(corner->corner, ui, start_phase_ui, codes)};
  }, static_cast<crux_clock *>(nullptr));
}

void crux_clock_free(crux_clock *clock) { delete clock; }

int crux_clock_inject(crux_clock *clock, const double *crossings, long count) {
  return guarded([&] {
    for (long k = 0; k < count; ++k) clock->clock.inject(crossings[k]);
    return 1;
  }, 0);
}

int crux_clock_run_to(crux_clock *clock, double time) {
  return guarded([&] {
    clock->clock.run_to(time);
    return 1;
  }, 0);
}

long crux_clock_output(const crux_clock *clock, int which, double *values, long capacity) {
  return guarded([&] {
    const crux::Clock &c = clock->clock;
    std::vector<double> detections;
    switch (which) {
      case CRUX_RING_EDGES: return copied(c.ring_edges(), values, capacity);
      case CRUX_EVEN_SAMPLES: return copied(c.samples(0), values, capacity);
      case CRUX_ODD_SAMPLES: return copied(c.samples(1), values, capacity);
      case CRUX_ERRORS: return copied(c.errors_ui(), values, capacity);
      case CRUX_DETECTION_TIMES:
        for (const auto &detection : c.detections()) detections.push_back(detection.time);
        return copied(detections, values, capacity);
      case CRUX_DETECTION_EARLY:
        for (const auto &detection : c.detections()) detections.push_back(detection.early ? 1.0 : 0.0);
        return copied(detections, values, capacity);
      default: throw std::out_of_range("no such clock output");
    }
  }, -1L);
}

}  // extern "C"
