// =============================================================================
// test_logic.cpp    the logic's codes against hand-worked cases
// =============================================================================
#include <cmath>

#include "check.hpp"
#include "link/link.hpp"

using namespace link_model;

namespace {

// synthetic folder
const Params& synthetic() {
  static const Params p = read_params(std::string(LINK_CASES) + "/synthetic");
  return p;
}

}  // namespace

// ------------------------------------------------------------- codes found
// sign change at 14
TEST_CASE(termination_code) {
  RunOptions o;
  o.bits = 0;
  o.time_limit = 100e-6;
  o.stop = [](const LinkState& s) { return s.cal_done; };
  const auto r = run_link(synthetic(), o);
  std::printf("  cal_done %d timeout %d term %d at %.2f us\n", r.state.cal_done,
              r.state.cal_timeout, r.term, 1e6 * r.state.time);
  CHECK(r.state.cal_done);
  CHECK(!r.state.cal_timeout);
  CHECK_EQ(r.term, 14);
}

// band 2, fine near 328
TEST_CASE(frequency_codes) {
  const Params& p = synthetic();
  int hand_band = -1;
  for (int b = 0; b < 8; ++b)
    if (p.ring_frequency(b, 256) >= 500e6) { hand_band = b; break; }
  if (hand_band > 0 && 500e6 - p.ring_frequency(hand_band - 1, 256) <
                           p.ring_frequency(hand_band, 256) - 500e6)
    --hand_band;
  int hand_fine = 0;
  for (int f = 0; f < 512; ++f)
    if (p.ring_frequency(hand_band, f) < 500e6) hand_fine = f;
  CHECK_EQ(hand_band, 2);
  CHECK_EQ(hand_fine, 328);

  RunOptions o;
  o.bits = 0;
  o.time_limit = 200e-6;
  o.stop = [](const LinkState& s) { return s.fll_done || s.fll_timeout; };
  const auto r = run_link(p, o);
  std::printf("  fll_done %d timeout %d band %d fine %d at %.2f us\n", r.state.fll_done,
              r.state.fll_timeout, r.band, r.fine, 1e6 * r.state.time);
  CHECK(r.state.fll_done);
  CHECK_EQ(r.band, hand_band);
  CHECK(std::abs(r.fine - hand_fine) <= 2);
}

// reference below trim range
TEST_CASE(calibration_timeout) {
  RunOptions o;
  o.bits = 0;
  o.calibration = Calibration::stuck_high;
  o.time_limit = 150e-6;
  o.stop = [](const LinkState& s) { return s.cal_done; };
  const auto r = run_link(synthetic(), o);
  std::printf("  cal_done %d timeout %d term %d at %.2f us\n", r.state.cal_done,
              r.state.cal_timeout, r.term, 1e6 * r.state.time);
  CHECK(r.state.cal_done);
  CHECK(r.state.cal_timeout);
  CHECK_EQ(r.term, 31);
}

// ------------------------------------------------------------- run length
// limit follows the bits
TEST_CASE(time_limit_follows_bits) {
  const double ui = 500e-12;
  const long bits = 10000000;
  const double limit = time_limit_for(bits, ui);
  std::printf("  %ld bits: %.3f ms\n", bits, 1e3 * limit);
  CHECK(limit > 2e-3 + bits * ui);
  CHECK(limit >= training_allowance + static_cast<double>(bits) * ui * (1 + 2000e-6));
  CHECK(time_limit_for(2 * bits, ui) > limit);
  CHECK_NEAR(time_limit_for(0, ui), training_allowance, 1e-15);
}

// run cut short, refused
TEST_CASE(bits_short_of_asked) {
  RunOptions o;
  o.channel = Channel::long_channel;
  o.ppm = 300;
  o.seed = 7;
  o.bits = 16;
  o.time_limit = time_limit_for(o.bits, synthetic().ui);
  o.stop = [](const LinkState& s) { return s.ready; };
  const auto trained = run_link(synthetic(), o);
  CHECK(trained.state.ready);

  o.stop = nullptr;
  o.bits = 20000;
  o.time_limit = trained.train_time + 5e-6;
  const auto cut = run_link(synthetic(), o);
  std::printf("  cut at %.2f us: %ld bits compared\n", 1e6 * o.time_limit, cut.bits);
  CHECK(cut.state.ready);
  CHECK(cut.bits < o.bits);
  bool refused = false;
  try {
    require_bits(cut, o.bits);
  } catch (const measure::Error& e) {
    std::printf("  refused as expected: %s\n", e.what());
    refused = std::string(e.what()).find("of the 20000 bits asked") != std::string::npos;
  }
  CHECK(refused);

  o.time_limit = time_limit_for(o.bits, synthetic().ui);
  const auto whole = run_link(synthetic(), o);
  CHECK_EQ(whole.bits, 20000L);
  require_bits(whole, o.bits);
}

TEST_MAIN
