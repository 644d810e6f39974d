// =============================================================================
// test_drift.cpp    ring table drift under a trained link
// =============================================================================
#include <cmath>

#include "check.hpp"
#include "link/drift.hpp"

using namespace link_model;

namespace {

// synthetic folder
const Params& synthetic() {
  static const Params p = read_params(std::string(LINK_CASES) + "/synthetic");
  return p;
}

// synthetic table scaled
Params scaled(double scale) {
  Params p = read_model_text(std::string(LINK_CASES) + "/synthetic/model.txt");
  for (auto& band : p.ring)
    for (auto& f : band.frequency) f *= scale;
  return p;
}

}  // namespace

// ------------------------------------------------------------------ cases
// a quarter of the way
TEST_CASE(blend_tables) {
  Params to = scaled(0.9);
  auto& b2 = to.ring[2];
  b2.fine = {0, 511};
  b2.frequency = {0.9 * 423.5e6, 0.9 * 537.845e6};
  const Params blend = [&] {
    Params p;
    p.ring = blend_ring(synthetic(), to, 0.25);
    return p;
  }();
  CHECK_EQ(static_cast<int>(blend.ring[2].fine.size()), 9);
  CHECK_EQ(static_cast<int>(blend.ring[5].fine.size()), 2);
  CHECK_NEAR(blend.ring_frequency(2, 64), 427.9195e6, 1e3);
  CHECK_NEAR(blend.ring_frequency(5, 0), 0.975 * 563.6785e6, 1e3);
}

// 500 MHz in band 2
TEST_CASE(code_for_frequency) {
  CHECK_NEAR(fine_for(synthetic(), 2, 500e6), 328.959, 1e-3);
  CHECK(std::isnan(fine_for(synthetic(), 2, 540e6)));
  CHECK(std::isnan(fine_for(synthetic(), 2, 420e6)));
}

// ring 1 % slower
TEST_CASE(drift_within_range) {
  DriftOptions o;
  o.ppm = 300;
  o.hold_bits = 16384;
  const auto r = run_drift(synthetic(), scaled(0.99), o);
  std::printf("  band %d fine %d to %d, needed %.1f to %.1f, steps %d, spare %d codes "
              "%.2f %%, errors %ld of %ld, lock lost %ld words\n",
              r.band, r.fine_start, r.fine_end, r.needed_start, r.needed_end, r.steps,
              r.spare_codes, r.spare_pct, r.errors, r.bits, r.lock_lost_words);
  CHECK(r.ready);
  CHECK_EQ(r.band, 2);
  CHECK_NEAR(r.needed_end, 353.225, 0.01);
  CHECK(std::abs(r.fine_end - 353) <= 3);
  CHECK(r.steps >= 40);
  CHECK(r.in_range);
  CHECK_EQ(r.errors, 0L);
  CHECK_EQ(r.lock_lost_words, 0L);
  CHECK(!r.slip);
  CHECK(r.held);
}

// ring 8 % slower, code pinned
TEST_CASE(drift_beyond_range) {
  DriftOptions o;
  o.ppm = -300;
  o.step_lsb = 1.0;
  o.hold_bits = 4096;
  const auto r = run_drift(synthetic(), scaled(0.92), o);
  std::printf("  band %d fine %d to %d, max %d, spare %d codes, errors %ld of %ld\n",
              r.band, r.fine_start, r.fine_end, r.fine_max, r.spare_codes, r.errors, r.bits);
  CHECK(r.ready);
  CHECK(!r.in_range);
  CHECK(std::isnan(r.needed_end));
  CHECK_EQ(r.fine_max, 511);
  CHECK_EQ(r.spare_codes, 0);
  CHECK(!r.held);
}

TEST_MAIN
