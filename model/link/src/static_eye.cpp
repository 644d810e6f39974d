// =============================================================================
// static_eye.cpp    PRBS7 eye, edges and bathtub from a pulse
// =============================================================================
#include "link/static_eye.hpp"

#include <algorithm>
#include <cmath>

#include "link/signal.hpp"

namespace link_model {

// ------------------------------------------------------- periodic PRBS7
PatternWave pattern_wave(const Pulse& pulse, double period) {
  PatternWave out;
  out.period = period;
  out.centre_guess = pulse.peak_time();
  const std::size_t count = 2 * 127;
  for (std::size_t n = 0; n < count; ++n) out.bits.push_back(prbs7_period()[n % 127]);

  FarEnd far_end;
  far_end.period = period;
  far_end.first_bit = -127L * 100000L;   // endless pattern
  const double grid = 1e-12;
  const double from = out.centre_guess - 3 * period;
  const double to = out.centre_guess + (static_cast<double>(count) + 3) * period;
  const std::size_t points = static_cast<std::size_t>((to - from) / grid) + 1;
  out.wave.t.resize(points);
  out.wave.v.resize(points);
  for (std::size_t i = 0; i < points; ++i) {
    const double t = from + grid * static_cast<double>(i);
    out.wave.t[i] = t;
    out.wave.v[i] = slicer_input(pulse, far_end, t);
  }
  return out;
}

// pattern eye
measure::EyeResult pattern_eye(const PatternWave& pattern, double threshold) {
  measure::Waveform shifted = pattern.wave;
  if (threshold != 0.0)
    for (double& v : shifted.v) v -= threshold;
  measure::EyeOptions options;
  options.ui = pattern.period;
  options.t0 = pattern.centre_guess;
  options.lat_min = -2;
  options.lat_max = 2;
  options.phases = 500;   // 1 ps at 2 Gb/s
  return measure::measure_eye(shifted, pattern.bits, options);
}

// --------------------------------------------------------------- edges
EyeEdges eye_edges(const measure::EyeResult& eye, double period) {
  EyeEdges out;
  const auto& p = eye.profile;
  const std::size_t middle = p.size() / 2;
  auto margin = [&](std::size_t i) { return std::min(p[i].min1, -p[i].max0); };
  if (!(margin(middle) > 0)) return out;
  out.open = true;

  std::size_t i = middle;
  while (i > 0 && margin(i - 1) > 0) --i;
  double left = p[i].phase_ui;
  if (i > 0) {
    const double a = margin(i - 1), b = margin(i);
    left = p[i - 1].phase_ui + (p[i].phase_ui - p[i - 1].phase_ui) * (-a) / (b - a);
  }
  std::size_t j = middle;
  while (j + 1 < p.size() && margin(j + 1) > 0) ++j;
  double right = p[j].phase_ui;
  if (j + 1 < p.size()) {
    const double a = margin(j), b = margin(j + 1);
    right = p[j].phase_ui + (p[j + 1].phase_ui - p[j].phase_ui) * a / (a - b);
  }
  out.left = eye.t_bit0 + left * period;
  out.right = eye.t_bit0 + right * period;
  return out;
}

// inner levels at a time
void eye_at(const measure::EyeResult& eye, double period, double time,
            double& min1, double& max0) {
  const auto& p = eye.profile;
  const double x = (time - eye.t_bit0) / period;
  if (x <= p.front().phase_ui) { min1 = p.front().min1; max0 = p.front().max0; return; }
  if (x >= p.back().phase_ui) { min1 = p.back().min1; max0 = p.back().max0; return; }
  const double step = p[1].phase_ui - p[0].phase_ui;
  const std::size_t i = static_cast<std::size_t>((x - p.front().phase_ui) / step);
  const std::size_t j = std::min(i + 1, p.size() - 1);
  const double f = (x - p[i].phase_ui) / step;
  min1 = p[i].min1 + (p[j].min1 - p[i].min1) * f;
  max0 = p[i].max0 + (p[j].max0 - p[i].max0) * f;
}

// median zero crossing
double median_crossing(const PatternWave& pattern, const measure::EyeResult& eye) {
  const auto& w = pattern.wave;
  const double grid = w.t[1] - w.t[0];
  const double period = pattern.period;
  std::vector<double> crossings;
  for (std::size_t n = 0; n + 1 < pattern.bits.size(); ++n) {
    if (pattern.bits[n] == pattern.bits[n + 1]) continue;
    const double boundary = eye.t_bit0 + (static_cast<double>(n) + 0.5) * period;
    if (boundary - period / 2 < w.t.front() || boundary + period / 2 > w.t.back()) continue;
    const std::size_t a = static_cast<std::size_t>((boundary - period / 2 - w.t.front()) / grid);
    const std::size_t b = std::min(w.t.size() - 1,
        static_cast<std::size_t>((boundary + period / 2 - w.t.front()) / grid));
    double best = 0;
    bool found = false;
    for (std::size_t i = a; i < b; ++i) {
      const double v0 = w.v[i], v1 = w.v[i + 1];
      if ((v0 > 0) == (v1 > 0)) continue;
      const double t = w.t[i] + grid * v0 / (v0 - v1);
      if (!found || std::fabs(t - boundary) < std::fabs(best)) {
        best = t - boundary;
        found = true;
      }
    }
    if (found) crossings.push_back(best);
  }
  if (crossings.empty()) return 0.0;
  std::nth_element(crossings.begin(), crossings.begin() + static_cast<long>(crossings.size() / 2),
                   crossings.end());
  return crossings[crossings.size() / 2];
}

// ------------------------------------------------------------- bathtub
double pattern_rate(const EyeEdges& edges, double sigma, double time) {
  if (!(sigma > 0)) return (time > edges.left && time < edges.right) ? 0.0 : 1.0;
  auto q = [](double x) { return 0.5 * std::erfc(x / std::sqrt(2.0)); };
  return q((time - edges.left) / sigma) + q((edges.right - time) / sigma);
}

Bathtub bathtub(const EyeEdges& edges, double sigma, double ber) {
  Bathtub out;
  if (!edges.open || !(edges.right > edges.left)) return out;
  auto rate = [&](double t) { return pattern_rate(edges, sigma, t); };
  const double middle = 0.5 * (edges.left + edges.right);
  if (rate(middle) > ber) return out;
  double a = edges.left, b = middle;
  for (int i = 0; i < 100; ++i) {
    const double m = 0.5 * (a + b);
    (rate(m) > ber ? a : b) = m;
  }
  out.low = b;
  a = middle;
  b = edges.right;
  for (int i = 0; i < 100; ++i) {
    const double m = 0.5 * (a + b);
    (rate(m) > ber ? b : a) = m;
  }
  out.high = a;
  out.open = true;
  return out;
}

}  // namespace link_model
