// =============================================================================
// test_eye.cpp    eye on a waveform known by hand
// =============================================================================
#include "check.hpp"
#include "measure/eye.hpp"
#include "synth.hpp"

namespace {

// known NRZ waveform
struct Case {
  std::vector<std::uint8_t> bits = synth::prbs7(254);
  synth::Nrz nrz;
  measure::EyeOptions opt;
  Case() {
    nrz.bits = &bits;
    // guess 2.7 UI early
    opt.t0 = nrz.tc0 - 2.7 * nrz.T;
    opt.lat_min = -2;
    opt.lat_max = 6;
  }
  measure::EyeResult run() const { return measure::measure_eye(nrz.sample(), bits, opt); }
};

}  // namespace

// ---------------------------------------------------------------- open eyes
TEST_CASE(raised_cosine_isi) {
  Case c;
  CHECK_NEAR(c.nrz.height(), 0.150, 1e-12);
  CHECK_NEAR(c.nrz.width_ui(), 0.9, 1e-12);
  CHECK_NEAR(c.nrz.best_phase(), -58.78e-12, 0.01e-12);
  const auto r = c.run();
  std::printf("  height %.4f mV, width %.5f UI, latency %ld, phase %.4f UI, t_bit0 %.4e s, bits %zu\n",
              1e3 * r.height_v, r.width_ui, r.latency_ui, r.phase_ui, r.t_bit0, r.bits);
  CHECK_NEAR(r.height_v, 0.150, 0.5e-3);
  CHECK_NEAR(r.width_ui, 0.9, 0.005);
  CHECK_EQ(r.latency_ui, 3L);
  CHECK_NEAR(r.phase_ui, -0.3 + c.nrz.best_phase() / c.nrz.T, 2.0 / 128);
  CHECK_NEAR(r.t_bit0, c.nrz.tc0 + c.nrz.best_phase(), 2 * c.opt.ui / 128);
  CHECK_EQ(r.bits, 254u);
  CHECK_EQ(r.ones + r.zeros, r.bits);
  // profile's top and leading edge
  CHECK_EQ(r.profile.size(), 257u);
  CHECK_NEAR(r.profile[128].phase_ui, 0.0, 1e-12);
  CHECK_NEAR(r.profile[128].min1, 0.075, 0.5e-3);
  CHECK_NEAR(r.profile[128].max0, -0.075, 0.5e-3);
  CHECK(r.profile[128 - 52].min1 < 0 && r.profile[128 - 46].min1 > 0);
}

TEST_CASE(closed_eye) {
  Case c;
  c.nrz.beta = 1.2;  // post-cursor closes it
  const auto r = c.run();
  std::printf("  height %.4f mV, width %.5f UI\n", 1e3 * r.height_v, r.width_ui);
  CHECK_NEAR(r.height_v, 2 * 0.15 * (1 - 1.2), 0.5e-3);  // -60 mV
  CHECK_EQ(r.width_ui, 0.0);
  CHECK_EQ(r.latency_ui, 3L);
}

TEST_CASE(clean_full_width) {
  Case c;
  c.nrz.beta = 0.0;  // open over the UI
  const auto r = c.run();
  std::printf("  height %.4f mV, width %.5f UI\n", 1e3 * r.height_v, r.width_ui);
  CHECK_NEAR(r.height_v, 0.300, 0.5e-3);
  CHECK_NEAR(r.width_ui, 1.0, 0.005);
}

TEST_CASE(phase_grid_64) {
  Case c;
  c.opt.phases = 64;
  const auto r = c.run();
  std::printf("  height %.4f mV, width %.5f UI\n", 1e3 * r.height_v, r.width_ui);
  CHECK_NEAR(r.height_v, 0.150, 0.5e-3);
  CHECK_NEAR(r.width_ui, 0.9, 0.01);
  CHECK_NEAR(r.t_bit0, c.nrz.tc0 + c.nrz.best_phase(), 2 * c.opt.ui / 64);
}

// ----------------------------------------------------------------- refusals
TEST_CASE(window_outside_waveform) {
  Case c;
  const auto w = c.nrz.sample();
  auto o = c.opt;
  o.t_last = w.t.back() + 1e-9;
  CHECK_THROWS(measure::measure_eye(w, c.bits, o));
  o = c.opt;
  o.t_first = 5e-9;
  o.t_last = 4e-9;
  CHECK_THROWS(measure::measure_eye(w, c.bits, o));
  o = c.opt;
  o.phases = 32;  // too coarse
  CHECK_THROWS(measure::measure_eye(w, c.bits, o));
  o = c.opt;
  o.t0 = 1e-6;  // no bit inside
  CHECK_THROWS(measure::measure_eye(w, c.bits, o));
}

TEST_CASE(one_value_only) {
  Case c;
  const std::vector<std::uint8_t> ones(254, 1);
  CHECK_THROWS(measure::measure_eye(c.nrz.sample(), ones, c.opt));
}

TEST_MAIN
