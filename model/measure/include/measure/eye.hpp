// =============================================================================
// eye.hpp    eye height and width from a waveform
// =============================================================================
#pragma once

#include <cstddef>
#include <cstdint>
#include <limits>
#include <vector>

#include "measure/io.hpp"

namespace measure {

// ------------------------------------------------------------------ options
struct EyeOptions {
  double ui = 500e-12;      // unit interval, s
  double t0 = 0.0;          // bit 0 centre guess, s
  double t_first = -std::numeric_limits<double>::infinity();  // window, s
  double t_last = std::numeric_limits<double>::infinity();    // all by default
  long lat_min = -8;        // latency range from t0, UI
  long lat_max = 8;
  int phases = 128;         // grid points a UI
};

// ------------------------------------------------------------------- result
struct EyePoint {
  double phase_ui;  // offset from the best phase, UI
  double min1;      // min(v | bit = 1), V
  double max0;      // max(v | bit = 0), V
};

struct EyeResult {
  double height_v = 0;     // inner height, V, negative closed
  double width_ui = 0;     // opening at 0 V, UI
  long latency_ui = 0;     // whole part of best shift
  double phase_ui = 0;     // fractional part, UI
  double t_bit0 = 0;       // bit 0 centre, s
  std::size_t bits = 0;    // bits used
  std::size_t ones = 0;
  std::size_t zeros = 0;
  std::vector<EyePoint> profile;  // one UI either side
};

// latency, height, then width
EyeResult measure_eye(const Waveform& w, const std::vector<std::uint8_t>& bits,
                      const EyeOptions& opt);

}  // namespace measure
