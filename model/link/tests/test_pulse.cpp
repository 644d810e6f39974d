// =============================================================================
// test_pulse.cpp    pulse, sampled eye and bathtub on hand cases
// =============================================================================
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

#include "check.hpp"
#include "link/link.hpp"
#include "link/pulse.hpp"
#include "link/signal.hpp"
#include "link/static_eye.hpp"
#include "link/statistical_eye.hpp"

using namespace link_model;

namespace {

// ------------------------------------------------------------- hand case
// triangle front end, ideal taps
constexpr double T = 500e-12;
constexpr double P = 0.2;
constexpr double centre = 3e-9;

measure::Waveform triangle() {
  measure::Waveform w;
  for (int i = 0; i <= 8000; ++i) {
    const double t = i * 1e-12;
    w.t.push_back(t);
    w.v.push_back(P * std::max(0.0, 1.0 - std::fabs(t - centre) / T));
  }
  return w;
}

// step k UIs late
measure::Waveform ideal_step(double delay, double amplitude) {
  measure::Waveform w;
  w.t = {-1e-12, delay, delay + 2e-9};
  w.v = {0.0, amplitude, amplitude};
  // rise within one grid step
  w.t.insert(w.t.begin() + 1, delay - 1e-12);
  w.v.insert(w.v.begin() + 1, 0.0);
  return w;
}

Params hand_params() {
  Params p;
  p.ui = T;
  p.step_amplitude = 0.25;
  p.tap_full = {15, 31, 7};
  p.pulse_long = triangle();
  p.pulse_short = triangle();
  p.has_tap_steps = {true, true};
  // ideal summer load
  p.summer_g_none = 1.8e-3;
  p.summer_c_none = 290e-15;
  p.summer_g_tap = {1.8e-3, 1.8e-3, 1.8e-3};
  p.summer_c_tap = {290e-15, 290e-15, 290e-15};
  for (int g = 0; g < 2; ++g) {
    p.step[0][static_cast<std::size_t>(g)] = ideal_step(0.0, 0.25);
    p.step[1][static_cast<std::size_t>(g)] = ideal_step(T, -0.25);
    p.step[2][static_cast<std::size_t>(g)] = ideal_step(2 * T, 0.25);
  }
  return p;
}

}  // namespace

// ---------------------------------------------------------------- the pulse
// cursors at 15, 10, 2
TEST_CASE(known_pulse_codes) {
  const Params params = hand_params();
  const PulseSource source(params, Channel::long_channel);
  const Pulse p = source.pulse({15, 10, 2, 0});
  CHECK_NEAR(p.at(centre), P, 1e-9);
  CHECK_NEAR(p.at(centre + T), -P * 10.0 / 31.0, 1e-9);
  CHECK_NEAR(p.at(centre + 2 * T), P * 2.0 / 7.0, 1e-9);
  CHECK_NEAR(p.at(centre + 3 * T), 0.0, 1e-9);
  CHECK_NEAR(p.at(centre - T), 0.0, 1e-9);
  CHECK_NEAR(p.peak_time(), centre, 1e-13);
  // half way between cursors
  CHECK_NEAR(p.at(centre + T / 2), 0.5 * P * (1.0 - 10.0 / 31.0), 1e-9);
}

// ----------------------------------------------------- the summer's load
// pulse area under load
TEST_CASE(summer_load_pulse) {
  Params params = hand_params();
  params.summer_g_tap = {1.84e-3, 1.92e-3, 1.82e-3};
  params.summer_c_tap = {287e-15, 309e-15, 295e-15};
  params.summer_c_none = 288e-15;
  const PulseSource source(params, Channel::long_channel);
  const Pulse p = source.pulse({15, 10, 2, 0});
  const double w1 = 10.0 / 31.0, w2 = 2.0 / 7.0;
  const double G = 1.8e-3 + 0.04e-3 + w1 * 0.12e-3 + w2 * 0.02e-3;
  const double area_hand = P * T * (1.84e-3 - w1 * 1.92e-3 + w2 * 1.82e-3) / G;
  double area = 0;
  for (double v : p.v) area += v * p.step;
  std::printf("  area %.6e V s (hand %.6e), G %.6e S\n", area, area_hand, G);
  CHECK_NEAR(G, 1.88442e-3, 1e-8);
  CHECK_NEAR(area_hand, 0.92370e-10, 1e-15);
  CHECK_NEAR(area, area_hand, 1e-4 * area_hand);
  CHECK_NEAR(p.at(centre + 5 * T), 0.0, 1e-6);
  // cursor within 7 % of P
  CHECK(std::fabs(p.at(centre) / P - 1.0) < 0.07);
}

// ------------------------------------------------ whole filter's steps
// ideal taps scaled by 0.9
measure::Waveform filter_step(int tap1, double scale) {
  measure::Waveform w;
  for (int i = -1; i <= 3000; ++i) {
    const double t = i * 1e-12;
    double v = (t >= 0 ? 1.0 : 0.0) - (t >= T ? tap1 / 31.0 : 0.0) + (t >= 2 * T ? 2.0 / 7.0 : 0.0);
    w.t.push_back(t);
    w.v.push_back(scale * 0.25 * v);
  }
  return w;
}

// steps used where they bracket
TEST_CASE(filter_steps_used) {
  Params params = hand_params();
  for (int tap1 : {0, 31}) {
    FilterStep f;
    f.gsel = 0;
    f.tap0 = 15;
    f.tap1 = tap1;
    f.tap2 = 2;
    f.step = filter_step(tap1, 0.9);
    params.filter_steps.push_back(f);
  }
  const PulseSource source(params, Channel::long_channel);
  CHECK(source.measured({15, 10, 2, 0}));
  CHECK(!source.measured({15, 10, 3, 0}));
  CHECK(!source.measured({15, 10, 2, 1}));
  const Pulse p = source.pulse({15, 10, 2, 0});
  CHECK_NEAR(p.at(centre), 0.9 * P, 1e-9);
  CHECK_NEAR(p.at(centre + T), -0.9 * P * 10.0 / 31.0, 1e-9);
  CHECK_NEAR(p.at(centre + 2 * T), 0.9 * P * 2.0 / 7.0, 1e-9);
  const Pulse q = source.pulse({15, 10, 3, 0});
  CHECK_NEAR(q.at(centre + T), -P * 10.0 / 31.0, 1e-9);
  CHECK_NEAR(q.at(centre + 2 * T), P * 3.0 / 7.0, 1e-9);

  // codes off the steps refused
  params.has_tap_steps = {false, false};
  const PulseSource tables_only(params, Channel::long_channel);
  CHECK_NEAR(tables_only.pulse({15, 10, 2, 0}).at(centre), 0.9 * P, 1e-9);
  bool refused = false;
  try {
    tables_only.pulse({15, 10, 3, 0});
  } catch (const measure::Error& e) {
    refused = std::string(e.what()).find("no taps' steps") != std::string::npos;
  }
  CHECK(refused);
  // every tap at 0
  const Pulse nil = tables_only.pulse({0, 0, 0, 0});
  CHECK_NEAR(nil.peak(), 0.0, 1e-15);
  CHECK_NEAR(nil.at(centre), 0.0, 1e-15);
}

// ------------------------------------------------------------ PRBS7 eye
// hand eye height and centre
TEST_CASE(known_pulse_eye) {
  const Params params = hand_params();
  const PulseSource source(params, Channel::long_channel);
  const Pulse p = source.pulse({15, 10, 2, 0});
  const double w0 = 1.0, w1 = 10.0 / 31.0, w2 = 2.0 / 7.0;

  // cursor instants from the bits
  FarEnd far_end;
  far_end.period = T;
  far_end.first_bit = 0;
  for (long n = 2; n < 40; ++n) {
    const double expected = P *
        (w0 * far_end.symbol(n) - w1 * far_end.symbol(n - 1) + w2 * far_end.symbol(n - 2));
    CHECK_NEAR(slicer_input(p, far_end, centre + n * T), expected, 1e-9);
  }

  const PatternWave wave = pattern_wave(p, T);
  const auto eye = pattern_eye(wave);
  auto hand = [&](double x) {
    return 2 * P * (w0 * (1 - x) - std::fabs(w0 * x - w1 * (1 - x)) -
                std::fabs(w2 * (1 - x) - w1 * x) - w2 * x);
  };
  const double x1 = w1 / (w0 + w1);
  std::printf("  height %.4f mV (hand %.4f), centre %.4e s (hand %.4e), width %.4f UI\n",
              1e3 * eye.height_v, 1e3 * hand(x1), eye.t_bit0, centre - x1 * T, eye.width_ui);
  CHECK_NEAR(hand(0), 0.156682, 1e-6);
  CHECK_NEAR(hand(x1), 0.219625, 1e-6);
  CHECK_NEAR(eye.height_v, hand(x1), 0.1e-3);       // 1 ps phase grid
  CHECK_NEAR(eye.t_bit0, centre - x1 * T, 1.5e-12);

  // at t_c, the cursors' sum
  double at_min1, at_max0;
  eye_at(eye, T, centre, at_min1, at_max0);
  CHECK_NEAR(at_min1, 0.5 * hand(0), 1e-6);
  CHECK_NEAR(at_max0, -0.5 * hand(0), 1e-6);

  // 10 mV threshold
  const auto shifted = pattern_eye(wave, 0.010);
  double min1, max0;
  eye_at(shifted, T, centre, min1, max0);
  CHECK_NEAR(min1, 0.5 * hand(0) - 0.010, 1e-6);
  CHECK_NEAR(max0, -0.5 * hand(0) - 0.010, 1e-6);
}

// 100 ps ramp keeps area
TEST_CASE(step_derivative_area) {
  Params params = hand_params();
  measure::Waveform ramp;
  ramp.t = {-1e-12, 0.0, 100e-12, 3e-9};
  ramp.v = {0.0, 0.0, 0.5, 0.5};          // gain 2 on a 0.25 V step
  params.step[0][0] = ramp;
  const PulseSource source(params, Channel::long_channel);
  const Pulse p = source.pulse({15, 0, 0, 0});
  double area = 0;
  for (double v : p.v) area += v * p.step;
  const double front_area = P * T;        // triangle's area
  CHECK_NEAR(area, 2.0 * front_area, 1e-3 * front_area);
  CHECK_NEAR(p.peak(), 2.0 * P * (1.0 - 0.05), 2e-3);  // ramp averages 50 ps
}

// ------------------------------------------------------------- bathtub
// 7.0345 sigma inside each edge
TEST_CASE(bathtub_known) {
  EyeEdges e;
  e.open = true;
  e.left = -100e-12;
  e.right = 100e-12;
  const auto tub = bathtub(e, 2e-12, 1e-12);
  CHECK(tub.open);
  CHECK_NEAR(tub.low, -100e-12 + 7.0345 * 2e-12, 0.01e-12);
  CHECK_NEAR(tub.high, 100e-12 - 7.0345 * 2e-12, 0.01e-12);
  e.right = -100e-12 + 20e-12;            // under two 14 ps tails
  CHECK(!bathtub(e, 2e-12, 1e-12).open);
}

// ------------------------------------------------- random data's eye
// triangle of half-width T
Pulse triangle_pulse(double peak) {
  Pulse p;
  p.start = centre - T;
  p.step = 1e-12;
  for (int i = 0; i <= 1000; ++i)
    p.v.push_back(peak * (1.0 - std::fabs(i - 500) / 500.0));
  return p;
}

double q_function(double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); }

// two cursors, closed form
TEST_CASE(random_eye_two_cursors) {
  const Pulse p = triangle_pulse(P);
  const double u = 0.0396, sigma = 2e-12;
  const double xa = T * (1 - u / P) / 2, xb = T * (1 + u / P) / 2;
  CHECK_NEAR(xa, 200.5e-12, 1e-18);
  CHECK_NEAR(xb, 299.5e-12, 1e-18);
  StatisticalEyeOptions o;
  o.from = centre - 0.75 * T;
  o.to = centre + 0.75 * T;
  o.jitter = sigma;
  o.thresholds = {u};
  const StatisticalEye eye = statistical_eye(p, T, o);

  // height, no jitter or threshold
  for (double x : {-200e-12, -50e-12, 0.0, 120e-12, 240e-12}) {
    const std::size_t i = static_cast<std::size_t>(std::lround((centre + x - o.from) / o.grid));
    // within two voltage steps
    CHECK_NEAR(eye.height[i], 2 * P * (1 - 2 * std::fabs(x) / T), 1.05e-4);
  }
  CHECK_NEAR(eye.best_height, 2 * P, 1e-4);
  CHECK_NEAR(eye.best_time, centre, 0.5e-12);
  CHECK_NEAR(eye.width, T, 1e-12);

  // error rate against closed form
  auto ber = [&](double x) {
    return 0.25 * (q_function((xa - x) / sigma) + q_function((xb - x) / sigma) +
                   q_function((xa + x) / sigma) + q_function((xb + x) / sigma));
  };
  for (double x : {0.0, 180e-12, 190e-12, 197e-12, 200e-12, 204e-12, 260e-12, 299e-12, -195e-12}) {
    const std::size_t i = static_cast<std::size_t>(std::lround((centre + x - o.from) / o.grid));
    const double got = eye.error_rate[0][i], hand = ber(x);
    std::printf("  x %6.1f ps  rate %.4e (hand %.4e)\n", 1e12 * x, got, hand);
    if (hand > 1e-20) CHECK(std::fabs(got / hand - 1) < 1e-6);
    else CHECK(got < 1e-20);
  }

  // bathtub ends by bisection
  double a = 0, b = xa;
  for (int i = 0; i < 200; ++i) {
    const double m = 0.5 * (a + b);
    (ber(m) > 1e-12 ? b : a) = m;
  }
  const Bathtub tub = statistical_bathtub(eye, 0, centre, 1e-12);
  std::printf("  bathtub %.3f to %.3f ps from the centre (hand +-%.3f)\n",
              1e12 * (tub.low - centre), 1e12 * (tub.high - centre), 1e12 * a);
  CHECK(tub.open);
  // log rate linear between phases
  CHECK_NEAR(tub.high - centre, a, 0.05e-12);
  CHECK_NEAR(centre - tub.low, a, 0.05e-12);

  // threshold past the level
  o.thresholds = {1.5 * P};
  const StatisticalEye shut = statistical_eye(p, T, o);
  const Bathtub closed = statistical_bathtub(shut, 0, centre, 1e-12);
  CHECK(!closed.open);
  CHECK_NEAR(closed.low, closed.high, 1e-18);
}

// ------------------------------------------------------- bathtub file
// The triangle above through train's own slicer eyes and writer, data
// slicers at u, 0, -u and u: the file's 1e-12 crossings, read from its
// rows as a straight line in the rate's logarithm, against
// statistical_bathtub's ends and bathtub()'s. Slicers 0 and 3 also meet
// the closed form of random_eye_two_cursors, 7.0 sigma in from x_a, and
// PRBS7's edges at x_a give ends at x_a - 7.0345 sigma.
struct Crossings {
  double low = NAN, high = NAN;   // UI from the eye centre
};

// From the row nearest phase 0 outwards to the first row above the rate
Crossings crossings(const std::vector<std::vector<double>>& rows, std::size_t column, double rate) {
  auto log_of = [](double r) { return std::log(std::max(r, 1e-300)); };
  auto between = [&](std::size_t a, std::size_t b) {
    const double la = log_of(rows[a][column]), lb = log_of(rows[b][column]);
    return rows[a][0] + (rows[b][0] - rows[a][0]) * (std::log(rate) - la) / (lb - la);
  };
  Crossings out;
  std::size_t middle = 0;
  for (std::size_t i = 1; i < rows.size(); ++i)
    if (std::fabs(rows[i][0]) < std::fabs(rows[middle][0])) middle = i;
  for (std::size_t i = middle; i + 1 < rows.size(); ++i)
    if (rows[i + 1][column] > rate) { out.high = between(i, i + 1); break; }
  for (std::size_t i = middle; i > 0; --i)
    if (rows[i - 1][column] > rate) { out.low = between(i, i - 1); break; }
  return out;
}

TEST_CASE(bathtub_file) {
  const Pulse p = triangle_pulse(P);
  const double u = 0.0396, sigma = margin_jitter;
  const double xa = T * (1 - u / P) / 2, xb = T * (1 + u / P) / 2;
  const std::array<double, 8> offsets = {u, 0.01, 0.0, 0.01, -u, 0.01, u, 0.01};
  RunResult r;
  r.period = T;
  r.eyes = slicer_eyes(p, T, offsets, true);
  for (std::size_t j = 0; j < 4; ++j) {
    r.sampled_low[j] = r.eyes.slicer[j].centre - 30e-12;
    r.sampled_high[j] = r.eyes.slicer[j].centre + 10e-12;
  }
  set_margins(r);

  // written and read back
  const std::string path = std::string(LINK_SCRATCH) + "/bathtub_file.txt";
  std::FILE* f = std::fopen(path.c_str(), "w");
  CHECK(f != nullptr);
  if (!f) return;
  write_bathtub(f, "test_pulse bathtub_file", "at their nominal crossings", r);
  CHECK(std::fclose(f) == 0);
  std::ifstream in(path);
  std::string line;
  std::vector<std::string> head;
  std::vector<std::vector<double>> rows;
  while (std::getline(in, line)) {
    if (line.rfind("#", 0) == 0) { head.push_back(line); continue; }
    std::istringstream fields(line);
    std::vector<double> row;
    for (double v; fields >> v;) row.push_back(v);
    rows.push_back(row);
  }
  CHECK(!head.empty() && head[0] == "# bathtub curves of the link model: test_pulse bathtub_file");
  // every 1/128 UI over the random eye, half a UI and ten sigma either side
  CHECK(rows.size() == 139);
  if (rows.size() != 139) return;
  for (std::size_t i = 0; i < rows.size(); ++i) {
    CHECK(rows[i].size() == 9);
    CHECK_NEAR(rows[i][0], (static_cast<double>(i) - 69) / 128, 1e-12);
  }

  // the closed form's random end, as in random_eye_two_cursors
  auto ber = [&](double x) {
    return 0.25 * (q_function((xa - x) / sigma) + q_function((xb - x) / sigma) +
                   q_function((xa + x) / sigma) + q_function((xb + x) / sigma));
  };
  double a = 0, b = xa;
  for (int i = 0; i < 200; ++i) {
    const double m = 0.5 * (a + b);
    (ber(m) > 1e-12 ? b : a) = m;
  }
  const double prbs7_end = xa - 7.034484 * sigma;

  // A chord of the tail's logarithm over the file's 3.9 ps steps falls
  // below it by up to h^2 / (8 sigma^2) = 0.48, where the logarithm climbs
  // 3.5 a ps, so a row crossing may lie 0.14 ps outward of the 1 ps phases'.
  const double tolerance = 0.2e-12 / T;
  for (std::size_t j = 0; j < 4; ++j) {
    const auto& e = r.eyes.slicer[j];
    const Bathtub tub = statistical_bathtub(r.eyes.random, j, e.centre, 1e-12);
    const Bathtub tub_prbs7 = bathtub(e.edges, sigma, 1e-12);
    const Crossings random = crossings(rows, 1 + j, 1e-12);
    const Crossings prbs7 = crossings(rows, 5 + j, 1e-12);
    std::printf("  slicer %zu random %.5f to %.5f UI (ends %.5f to %.5f), "
                "prbs7 %.5f to %.5f UI (ends %.5f to %.5f)\n", j,
                random.low, random.high, (tub.low - e.centre) / T, (tub.high - e.centre) / T,
                prbs7.low, prbs7.high, (tub_prbs7.low - e.centre) / T, (tub_prbs7.high - e.centre) / T);
    CHECK(tub.open && tub_prbs7.open);
    CHECK_NEAR(random.low, (tub.low - e.centre) / T, tolerance);
    CHECK_NEAR(random.high, (tub.high - e.centre) / T, tolerance);
    CHECK_NEAR(prbs7.low, (tub_prbs7.low - e.centre) / T, tolerance);
    CHECK_NEAR(prbs7.high, (tub_prbs7.high - e.centre) / T, tolerance);
    if (j == 0 || j == 3) {
      CHECK_NEAR(e.centre, centre, 0.5e-12);
      CHECK_NEAR(random.high, a / T, tolerance);
      CHECK_NEAR(random.low, -a / T, tolerance);
      CHECK_NEAR(prbs7.high, prbs7_end / T, tolerance);
      CHECK_NEAR(prbs7.low, -prbs7_end / T, tolerance);
    }

    // the slicer's header line: ends, samples and margins at 4 decimals
    const std::string name = "# slicer " + std::to_string(j) + " ";
    std::string slicer_line;
    for (const auto& h : head)
      if (h.rfind(name, 0) == 0) slicer_line = h;
    double v[11] = {};
    std::size_t k = 9;
    CHECK(std::sscanf(slicer_line.c_str(), "# slicer %zu %lf %lf %lf %lf %lf %lf %lf %lf %lf %lf %lf",
                      &k, &v[0], &v[1], &v[2], &v[3], &v[4], &v[5], &v[6], &v[7], &v[8], &v[9],
                      &v[10]) == 12);
    CHECK(k == j);
    CHECK_NEAR(v[0], 1e3 * offsets[2 * j], 1e-3);
    CHECK(v[1] < -0.5 && v[2] > 0.5);
    CHECK_NEAR(v[3], (tub.low - e.centre) / T, 0.6e-4);
    CHECK_NEAR(v[4], (tub.high - e.centre) / T, 0.6e-4);
    CHECK_NEAR(v[5], (tub_prbs7.low - e.centre) / T, 0.6e-4);
    CHECK_NEAR(v[6], (tub_prbs7.high - e.centre) / T, 0.6e-4);
    CHECK_NEAR(v[7], -30e-12 / T, 0.6e-4);
    CHECK_NEAR(v[8], 10e-12 / T, 0.6e-4);
    CHECK_NEAR(v[9], std::min(-30e-12 - (tub.low - e.centre), tub.high - e.centre - 10e-12) / T, 0.6e-4);
    CHECK_NEAR(v[10], r.slicer_margin_prbs7[j] / T, 0.6e-4);
  }
}

// forty equal cursors, binomial
TEST_CASE(random_eye_binomial) {
  const double A = 0.4, c = 0.004;
  Pulse p;
  p.start = centre - T;
  p.step = 1e-12;
  p.v.assign(500 * 43 + 1, 0.0);
  for (int n = 0; n <= 40; ++n)
    for (int i = -500; i <= 500; ++i)
      p.v[static_cast<std::size_t>(500 * (n + 1) + i)] +=
          (n == 0 ? A : c) * (1.0 - std::fabs(i) / 500.0);
  StatisticalEyeOptions o;
  o.from = centre - 2e-12;
  o.to = centre + 2e-12;
  o.jitter = 0;
  const StatisticalEye eye = statistical_eye(p, T, o);
  CHECK_NEAR(eye.height[2], 2 * (A - 38 * c), 1e-9);
  o.error_rate = 1e-10;
  CHECK_NEAR(statistical_eye(p, T, o).height[2], 2 * (A - 36 * c), 1e-9);

  const IsiDistribution d = isi_distribution(std::vector<double>(40, c), 1e-4);
  CHECK_NEAR(d.above(39 * c), std::ldexp(1.0, -40), 1e-25);
  CHECK_NEAR(d.above(37 * c), 41 * std::ldexp(1.0, -40), 1e-23);
  CHECK_NEAR(d.below(-39 * c), std::ldexp(1.0, -40), 1e-25);
  CHECK_NEAR(d.upper(1e-12), 38 * c, 1e-12);
}

// cursor of 1.5 voltage steps
TEST_CASE(isi_split_mass) {
  const IsiDistribution d = isi_distribution({1.5e-3}, 1e-3);
  double total = 0, mean = 0;
  for (std::size_t i = 0; i < d.mass.size(); ++i) {
    total += d.mass[i];
    mean += d.mass[i] * d.value(i);
  }
  CHECK_NEAR(total, 1.0, 1e-15);
  CHECK_NEAR(mean, 0.0, 1e-18);
  CHECK_NEAR(d.above(1.5e-3), 0.25, 1e-15);
  CHECK_NEAR(d.above(0.5e-3), 0.5, 1e-15);
  CHECK_NEAR(d.below(-1.5e-3), 0.25, 1e-15);
}

TEST_MAIN
