// =============================================================================
// test_ring.cpp    ring phase against the far end, settling, table
// =============================================================================
#include <cmath>

#include "check.hpp"
#include "link/params.hpp"
#include "link/signal.hpp"

using namespace link_model;

// ------------------------------------------------------------------ cases
// far end at +300 ppm
TEST_CASE(phase_slope_300ppm) {
  const double ui = 500e-12;
  RingPhase ring(2e-9, 500e6, 0.0);
  FarEnd far_end;
  far_end.period = ui / (1.0 + 300e-6);
  double first = 0, last = 0;
  const long cycles = 1000;
  for (long c = 0; c <= cycles; ++c) {
    const double t = ring.time_of(static_cast<double>(c));
    const double bit_phase = (t - far_end.start) / far_end.period - 4.0 * static_cast<double>(c);
    if (c == 0) first = bit_phase;
    last = bit_phase;
  }
  const double slope = (last - first) / (4.0 * cycles);   // UI a bit
  std::printf("  slope %.6e UI a bit\n", slope);
  CHECK_NEAR(slope, 300e-6, 1e-9);
  CHECK_NEAR(last - first, 1.2, 1e-6);
}

// fine step at 10 ns
TEST_CASE(fine_step_settling) {
  const double tau = 2e-9, f0 = 500e6, f1 = 500.3e6;
  RingPhase ring(tau, f0, 0.25);
  ring.set_target(10e-9, f1);
  const double phase10 = 0.25 + f0 * 10e-9;
  for (double dt : {1e-9, 5e-9, 20e-9}) {
    const double expected = phase10 + f1 * dt + (f0 - f1) * tau * (1 - std::exp(-dt / tau));
    CHECK_NEAR(ring.phase_at(10e-9 + dt), expected, 1e-9);
    CHECK_NEAR(ring.time_of(expected), 10e-9 + dt, 1e-17);
  }
  CHECK_NEAR(ring.frequency_at(10e-9 + tau), f1 + (f0 - f1) / std::exp(1.0), 1e-3);
  // later change from frequency reached
  ring.set_target(12e-9, f0);
  CHECK_NEAR(ring.frequency_at(12e-9), f1 + (f0 - f1) * std::exp(-1.0), 1e-3);
}

// synthetic ring table
TEST_CASE(ring_table_interpolation) {
  const auto p = read_params(std::string(LINK_CASES) + "/synthetic");
  const auto& b2 = p.ring[2];
  // between codes 256 and 320
  const double f256 = b2.frequency[4], f320 = b2.frequency[5];
  CHECK_NEAR(p.ring_frequency(2, 300), f256 + (f320 - f256) * 44.0 / 64.0, 1e-3);
  // a band with its ends only
  const auto& b5 = p.ring[5];
  CHECK_NEAR(p.ring_frequency(5, 100), b5.frequency[0] + (b5.frequency[1] - b5.frequency[0]) * 100.0 / 511.0, 1e-3);
  // outside the DAC, ends held
  CHECK_NEAR(p.ring_frequency(5, 600), b5.frequency[1], 1e-3);
}

TEST_MAIN
