#pragma once

#ifdef __cplusplus
extern "C" {
#endif

typedef struct crux_corner crux_corner;
typedef struct crux_clock crux_clock;

enum crux_output {
  CRUX_RING_EDGES,        // ph0 crossings, rising at even phases
  CRUX_EVEN_SAMPLES,
  CRUX_ODD_SAMPLES,
  CRUX_ERRORS,            // phase error met by each pulse, UI
  CRUX_DETECTION_TIMES,
  CRUX_DETECTION_EARLY,   // 1 early, 0 late
};

// Calls that can fail return 0 (or -1 for a count, NULL for an object) and leave the reason here
const char *crux_error(void);

crux_corner *crux_corner_read(const char *path);
void crux_corner_free(crux_corner *corner);
int crux_corner_set(crux_corner *corner, const char *key, double value);
int crux_corner_get(const crux_corner *corner, const char *key, double *value);

int crux_ctle_filter(const crux_corner *corner, double step, double *wave, long size);
int crux_threshold_mv(const crux_corner *corner, int slicer, int code, int range, double *value);
int crux_decide(const crux_corner *corner, int slicer, int code, int range, double input_mv);   // 1, 0 or -1
int crux_choose_edges(double handoff_ui, int *even, int *odd);
long crux_middle_crossings(const int *symbols, long count, double ui, double edge_ui, double *times,
                           long capacity);

crux_clock *crux_clock_new(const crux_corner *corner, double ui, double start_phase_ui, int phase_sel,
                           int fine, int pdtrim);
void crux_clock_free(crux_clock *clock);
int crux_clock_inject(crux_clock *clock, const double *crossings, long count);
int crux_clock_run_to(crux_clock *clock, double time);
long crux_clock_output(const crux_clock *clock, int which, double *values, long capacity);

#ifdef __cplusplus
}
#endif
