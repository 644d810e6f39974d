// =============================================================================
// test_logic.cpp    the logic's codes against hand-worked cases
// =============================================================================
#include <cmath>

#include "check.hpp"
#include "link/link.hpp"

using namespace link_model;

namespace {

const Params& synthetic() {
  static const Params p = read_params(std::string(LINK_CASES) + "/synthetic");
  return p;
}

}  // namespace

// The synthetic comparator reads 1 (code should rise) below code 14 and 0
// from 14 up. The search ends on the sign change between 13 and 14 and
// keeps the code that reads 0: term = 14.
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

// Ring of the synthetic table at fine 256: band 2 483.8 MHz, band 3
// 532.3 MHz. The search steps up to band 3, the first at or above 500 MHz,
// then takes band 2, whose 16.2 MHz short of 500 is nearer than band 3's
// 32.3 over. In band 2 the table gives 498.08 MHz at 320 and 511.80 at
// 384, so 500 MHz falls at 328.96 and the largest code below it is 328;
// a 1024-cycle count resolves 977 ppm, 1.7 codes, so 326 to 330 pass.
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

// A reference resistor below the trim range: the comparator reads 1 at
// every code, the search walks to 31 and the bracket check times out.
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
// The limit follows the bits asked: 10^7 bits at 500 ps need 5 ms, past
// the fixed 2 ms that the command once gave every run, and the limit
// holds them at a far end 2000 ppm slow after the whole training
// allowance.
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

// A run that fails on purpose: cut 5 us after ready it compares fewer
// bits than the 20000 asked, and require_bits refuses it with a message
// that gives both counts. The same run with the limit for its bits
// compares them all and passes.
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
