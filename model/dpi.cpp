#include "slice.h"

namespace crux {

namespace {
Slice *attached = nullptr;
}

void dpi_attach(Slice *slice) { attached = slice; }

}  // namespace crux

// DPI-C imports of the logic bench's top. An unattached slice answers with idle words.
extern "C" {

void slice_codes(int ring, int inj, int pw, int pdtrim, int sel, int fine, int edge_e, int edge_o,
                 int th_eh, int th_em, int th_el, int th_oh, int th_om, int th_ol, int rng_eh,
                 int rng_el, int rng_oh, int rng_ol) {
  if (!crux::attached) return;
  crux::SliceCodes codes;
  codes.ring = ring;
  codes.inj = inj;
  codes.pw = pw;
  codes.pdtrim = pdtrim;
  codes.sel = sel;
  codes.fine = fine;
  codes.edge_even = edge_e;
  codes.edge_odd = edge_o;
  int thresholds[crux::kSlicers] = {th_eh, th_em, th_el, th_oh, th_om, th_ol};
  for (int slicer = 0; slicer < crux::kSlicers; ++slicer)
    codes.thr[slicer] = static_cast<signed char>(thresholds[slicer]);
  codes.range[crux::kEvenUpper] = rng_eh;
  codes.range[crux::kEvenLower] = rng_el;
  codes.range[crux::kOddUpper] = rng_oh;
  codes.range[crux::kOddLower] = rng_ol;
  crux::attached->set_codes(codes);
}

void slice_words(char *even, char *odd) {
  uint8_t e = 0, o = 0;
  if (crux::attached) crux::attached->words(e, o);
  *even = static_cast<char>(e);
  *odd = static_cast<char>(o);
}

unsigned char slice_early(void) { return crux::attached && crux::attached->early() ? 1 : 0; }

}
