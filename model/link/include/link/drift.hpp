// =============================================================================
// drift.hpp    training at one ring table, holding to another
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <limits>
#include <string>

#include "link/params.hpp"
#include "link/pulse.hpp"

namespace link_model {

// ---------------------------------------------------------------- options
struct DriftOptions {
  Channel channel = Channel::long_channel;
  double ppm = 0;                  // far end against the reference
  std::uint64_t seed = 1;
  int min_steps = 40;
  double step_lsb = 0.5;           // largest step, fine LSB
  long step_bits = 4096;           // held at each step
  long hold_bits = 65536;          // before and after the steps
  std::string trace_path;          // else a temporary file
  std::string trace_title;
};

// ---------------------------------------------------------------- results
struct DriftResult {
  bool ready = false;
  double train_time = -1;          // s, reset release to ready
  int band = -1;
  int fine_start = -1, fine_end = -1, fine_min = -1, fine_max = -1;

  int steps = 0;
  double step_ppm = 0;             // ring change a step
  double drift_pct = 0;            // start to end table
  double lsb_ppm = 0;              // fine LSB, trained code

  // fine at far end's rate
  double needed_start = std::numeric_limits<double>::quiet_NaN();
  double needed_end = std::numeric_limits<double>::quiet_NaN();
  bool in_range = false;           // at every step

  int spare_codes = -1;            // least, either end, any step
  double spare_pct = std::numeric_limits<double>::quiet_NaN();

  long lock_lost_words = 0;        // words without lock after ready
  long ready_lost_words = 0;
  long bits = 0, errors = -1, prbs_errors = -1;
  bool aligned = false;
  double phase_spread_ui = std::numeric_limits<double>::quiet_NaN();
  bool slip = false;
  double margin_ui = std::numeric_limits<double>::quiet_NaN();
  bool held = false;               // every condition above met
};

// tables blended at x
std::array<RingBand, 8> blend_ring(const Params& from, const Params& to, double x);

// fractional fine at a frequency
double fine_for(const Params& params, int band, double frequency);

// train, then move the table
DriftResult run_drift(const Params& start, const Params& end, const DriftOptions& options);

}  // namespace link_model
