// Eye at a node from its waveform and the bits that were sent.
//
// Bit n of the sent stream is centred at t0 + (L + phi) * UI + n * UI, with
// t0 the caller's first guess, L an integer latency in [lat_min, lat_max] and
// phi a phase in [-1/2, 1/2) UI. The waveform is resampled by linear
// interpolation onto a grid of `phases` points a UI anchored at t0; a shift s
// (grid steps) stands for L * phases + phi * phases.
//
//   1. Latency: the shift over the search range that maximises
//      mean(v | bit = 1) - mean(v | bit = 0) (the main cursor); a tie goes to
//      the shift nearest the guess.
//   2. Height: within one UI centred there, the inner height
//      h(s) = min(v | 1) - max(v | 0); eye height = max h, and the best phase
//      is that shift (the middle of the longest run of shifts that share the
//      maximum, where a waveform has a flat top).
//   3. Width: the phases of one UI as a circle, cut at a closed phase c
//      (the last at or before the best phase, so the cut falls outside the
//      opening): the longest run of shifts, starting in the UI after c, at
//      which every 1 sample is > 0 and every 0 sample < 0. A run is followed
//      to its end in time, its ends placed where the margin
//      m(s) = min(min(v | 1), -max(v | 0)) crosses zero by linear
//      interpolation between grid points; the width is capped at 1 UI (also
//      the width when no phase of a UI is closed).
// Every shift of steps 2 and 3 uses one set of bits: those whose samples
// within two UIs of the latency found in step 1 lie inside the time window.
#pragma once

#include <cstddef>
#include <cstdint>
#include <limits>
#include <vector>

#include "measure/io.hpp"

namespace measure {

struct EyeOptions {
  double ui = 500e-12;      // unit interval, s
  double t0 = 0.0;          // first guess: centre of bit 0 at this node, s
  double t_first = -std::numeric_limits<double>::infinity();  // window, s
  double t_last = std::numeric_limits<double>::infinity();    // (default: all)
  long lat_min = -8;        // latency search range, UI, relative to t0
  long lat_max = 8;
  int phases = 128;         // grid points a UI (64 or more)
};

struct EyePoint {
  double phase_ui;  // offset from the best phase, UI
  double min1;      // min(v | bit = 1), V
  double max0;      // max(v | bit = 0), V
};

struct EyeResult {
  double height_v = 0;     // inner height at the best phase, V (< 0: closed)
  double width_ui = 0;     // horizontal opening at 0 V, UI
  long latency_ui = 0;     // integer part of the best shift, UI
  double phase_ui = 0;     // fractional part, UI, in [-1/2, 1/2)
  double t_bit0 = 0;       // centre of bit 0 at the best phase, s
  std::size_t bits = 0;    // bits used
  std::size_t ones = 0;
  std::size_t zeros = 0;
  std::vector<EyePoint> profile;  // one UI either side of the best phase
};

EyeResult measure_eye(const Waveform& w, const std::vector<std::uint8_t>& bits,
                      const EyeOptions& opt);

}  // namespace measure
