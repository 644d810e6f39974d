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
// x^7 + x^6 + 1 from the all-ones state, one period.
const std::array<std::uint8_t, 127>& prbs7_period();

// --------------------------------------------------------------- PRBS31
// x^31 + x^28 + 1 from the all-ones state: the first 2^24 bits, used as a
// loop. A run from bit 0 meets its seam only after 16 777 216 bits.
const std::vector<std::uint8_t>& prbs31_bits();

// ------------------------------------------------------------- far end
// Bit n starts at start + n * period. Before `first_bit`, from `last_bit`
// on (and always when silent) the line idles at 0 V differential; between
// them bit n is PRBS7 bit (n - first_bit + pattern_offset) mod 127, or the
// PRBS31 loop's, sent as +-1/2 of the pulse's 800 mVppd step.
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

// v(t) = sum_n symbol(n) * p(t - start - n period): the pulse files hold the
// response to one UI at the "1" level from idle, and a symbol is +1 or -1.
double slicer_input(const Pulse& pulse, const FarEnd& far_end, double t);

// ------------------------------------------------------- slicer offsets
// One path offset shared by all eight slicers plus each slicer's own, from
// a fixed seed. Box-Muller on mt19937_64 keeps the draw the same on any
// standard library.
std::array<double, 8> draw_offsets(const Params& params);

// ---------------------------------------------------------- clock edges
// Each crossing's nominal offset plus a fixed-seed draw of its mismatch at
// edge_sigma, less the draws' mean: the mismatch run that sets the sigma
// measures each edge from the mean of its eight, and the phase loop takes
// out a shift they share.
std::array<double, 8> draw_edges(const Params& params);

// ----------------------------------------------------------- ring phase
// The frequency relaxes to its target with time constant tau after a code
// change, so the phase in cycles is, from the last change at t_a,
//   phase(t) = phase_a + f_t (t - t_a) + (f_a - f_t) tau (1 - exp(-(t - t_a) / tau)).
class RingPhase {
 public:
  RingPhase(double tau, double frequency, double phase0);
  void set_target(double time, double frequency);
  double phase_at(double time) const;
  double frequency_at(double time) const;
  // Earliest time at or after the last change where the phase reaches `phase`.
  double time_of(double phase) const;
  double target() const { return target_; }

 private:
  double tau_;
  double anchor_time_ = 0, anchor_phase_ = 0, anchor_frequency_ = 0;
  double target_ = 0;
};

}  // namespace link_model
