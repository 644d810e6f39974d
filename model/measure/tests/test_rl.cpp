// =============================================================================
// test_rl.cpp    return loss of 100 ohm and 0.4 pF
// =============================================================================
#include <cmath>

#include "check.hpp"
#include "measure/return_loss.hpp"

static std::string cases(const char* f) { return std::string(MEASURE_CASES) + "/" + f; }

// closed form
static double rl_formula(double f) {
  const double x = 2 * std::acos(-1.0) * f * 100.0 * 0.4e-12;
  return -20 * std::log10(x / std::sqrt(4 + x * x));
}

static measure::RlResult rl_of(const char* file, double fmin = 10e6, double fmax = 1e9) {
  const auto pts = measure::impedance_from_table(measure::read_table(cases(file)));
  return measure::min_return_loss(pts, 100.0, fmin, fmax);
}

// ---------------------------------------------------------------- RC sweeps
TEST_CASE(rc_ngspice_four_columns) {
  CHECK_NEAR(rl_formula(1e9), 18.083, 0.001);
  const auto r = rl_of("rc_100r_0p4pf_reim.txt");
  std::printf("  rl_min %.4f dB at %.4e Hz over %zu points\n", r.rl_min_db, r.f_min_hz, r.points);
  CHECK_NEAR(r.f_min_hz, 1e9, 1.0);
  CHECK_NEAR(r.rl_min_db, rl_formula(1e9), 1e-3);
  CHECK_EQ(r.points, 21u);
  // every point against formula
  const auto pts = measure::impedance_from_table(
      measure::read_table(cases("rc_100r_0p4pf_reim.txt")));
  for (const auto& p : pts)
    CHECK_NEAR(measure::return_loss_db(p.z, 100.0), rl_formula(p.f), 1e-3);
}

TEST_CASE(rc_ngspice_three_columns) {
  const auto r = rl_of("rc_100r_0p4pf_complex.txt");
  CHECK_NEAR(r.f_min_hz, 1e9, 1.0);
  CHECK_NEAR(r.rl_min_db, rl_formula(1e9), 1e-3);
  // narrower band, top edge
  const auto r2 = rl_of("rc_100r_0p4pf_complex.txt", 10e6, 100e6);
  CHECK_NEAR(r2.f_min_hz, 1e8, 1e-1);
  CHECK_NEAR(r2.rl_min_db, rl_formula(1e8), 1e-3);
}

TEST_CASE(flat_110_ohm) {
  // flat 110 ohm, first wins
  std::vector<measure::ZPoint> pts;
  for (double f = 1e7; f <= 1.0001e9; f *= 10) pts.push_back({f, {110.0, 0.0}});
  const auto r = measure::min_return_loss(pts, 100.0, 10e6, 1e9);
  CHECK_NEAR(r.rl_min_db, 20 * std::log10(21.0), 1e-9);
  CHECK_EQ(r.f_min_hz, 1e7);
  CHECK_EQ(r.points, 3u);
  // 50 ohm reference, one side
  CHECK_NEAR(measure::return_loss_db({60.0, 0.0}, 50.0), 20 * std::log10(11.0), 1e-9);
}

// ----------------------------------------------------------------- refusals
TEST_CASE(band_not_covered) {
  CHECK_THROWS(rl_of("rc_100r_0p4pf_reim.txt", 10e6, 2e9));
  CHECK_THROWS(rl_of("rc_100r_0p4pf_reim.txt", 1e6, 1e9));
  CHECK_THROWS(rl_of("rc_100r_0p4pf_reim.txt", 1e9, 10e6));
}

TEST_CASE(band_between_points) {
  // band between two points
  CHECK_THROWS(rl_of("rc_100r_0p4pf_reim.txt", 1.05e7, 1.2e7));
}

TEST_CASE(five_columns) { CHECK_THROWS(rl_of("five_columns.txt")); }
TEST_CASE(frequency_mismatch) { CHECK_THROWS(rl_of("frequency_mismatch.txt")); }
TEST_CASE(rl_truncated) { CHECK_THROWS(rl_of("rl_truncated.txt")); }

TEST_MAIN
