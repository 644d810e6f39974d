// =============================================================================
// signal.hpp    far end, slicer input, offsets and ring phase
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <limits>
#include <vector>

#include "link/params.hpp"
#include "link/pulse.hpp"

namespace link_model {

// ---------------------------------------------------------------- PRBS7
// x^7 + x^6 + 1, one period
const std::array<std::uint8_t, 127>& prbs7_period();

// --------------------------------------------------------------- PRBS31
// x^31 + x^28 + 1, first 2^24 bits
const std::vector<std::uint8_t>& prbs31_bits();

// ------------------------------------------------------------- far end
struct FarEnd {
  double start = 0;          // s
  double period = 500e-12;   // s
  long first_bit = 0;
  long last_bit = std::numeric_limits<long>::max();
  long pattern_offset = 0;
  bool silent = false;
  bool long_sequence = false;   // PRBS31

  int symbol(long n) const;  // +1, -1, or 0 when idle
  std::uint8_t bit(long n) const { return symbol(n) > 0 ? 1 : 0; }
};

// sum of symbols times pulses
double slicer_input(const Pulse& pulse, const FarEnd& far_end, double t);

// ------------------------------------------------------- slicer offsets
// Draw by Box-Muller on mt19937_64, which keeps the draw the same on any
// standard library.
std::array<double, 8> draw_offsets(const Params& params);

// ---------------------------------------------------------- clock edges
// Subtract the draws' mean, since the phase loop takes out a shift the eight
// edges share.
std::array<double, 8> draw_edges(const Params& params);

// ----------------------------------------------------------- ring phase
// first-order frequency settling
class RingPhase {
 public:
  RingPhase(double tau, double frequency, double phase0);
  void set_target(double time, double frequency);
  double phase_at(double time) const;
  double frequency_at(double time) const;
  // earliest time at a phase
  double time_of(double phase) const;
  double target() const { return target_; }

 private:
  double tau_;
  double anchor_time_ = 0, anchor_phase_ = 0, anchor_frequency_ = 0;
  double target_ = 0;
};

}  // namespace link_model
