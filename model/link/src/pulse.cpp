// =============================================================================
// pulse.cpp    front-end pulse convolved with each tap path
// =============================================================================
#include "link/pulse.hpp"

#include <algorithm>
#include <cmath>

namespace link_model {
namespace {

// Clamped linear interpolation: the first and last values hold outside.
double held(const measure::Waveform& w, double t) {
  if (t <= w.t.front()) return w.v.front();
  if (t >= w.t.back()) return w.v.back();
  return w.at(t);
}

}  // namespace

double Pulse::peak_time() const {
  std::size_t best = 0;
  for (std::size_t i = 1; i < v.size(); ++i)
    if (v[i] > v[best]) best = i;
  return start + step * static_cast<double>(best);
}

double Pulse::peak() const {
  return v.empty() ? 0.0 : *std::max_element(v.begin(), v.end());
}

PulseSource::PulseSource(const Params& params, Channel channel, double grid_step)
    : params_(params), channel_(channel), grid_(grid_step) {
  if (channel == Channel::short_channel && !params.has_short)
    throw measure::Error(params.folder + ": a long-only folder has no short-channel pulse");
  for (int k = 0; k < 3; ++k)
    for (int g = 0; g < (params.has_short ? 2 : 1); ++g)
      components_[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)] = component(k, g);
}

// --------------------------------------------------------- one tap path
// p_k[n] = sum_j p_fe[n - j] h_k[j], h_k[j] the step's rise over grid step
// j over the step amplitude: the derivative taken on the grid itself, so a
// pulse of area A through a unit step gives area A.
Pulse PulseSource::component(int tap, int gsel) const {
  const measure::Waveform& front =
      channel_ == Channel::long_channel ? params_.pulse_long : params_.pulse_short;
  const measure::Waveform& step =
      params_.step[static_cast<std::size_t>(tap)][static_cast<std::size_t>(gsel)];

  // front-end pulse, zero outside its file
  const long front_first = static_cast<long>(std::floor(front.t.front() / grid_));
  const long front_last = static_cast<long>(std::ceil(front.t.back() / grid_));
  std::vector<double> front_grid(static_cast<std::size_t>(front_last - front_first + 1));
  for (long i = front_first; i <= front_last; ++i) {
    const double t = static_cast<double>(i) * grid_;
    front_grid[static_cast<std::size_t>(i - front_first)] =
        (t < front.t.front() || t > front.t.back()) ? 0.0 : front.at(t);
  }

  // step increments; the step holds its first and last values outside
  const long step_first = static_cast<long>(std::floor(step.t.front() / grid_));
  const long step_last = static_cast<long>(std::ceil(step.t.back() / grid_));
  std::vector<double> rise(static_cast<std::size_t>(step_last - step_first + 1));
  for (long j = step_first; j <= step_last; ++j)
    rise[static_cast<std::size_t>(j - step_first)] =
        (held(step, static_cast<double>(j) * grid_) -
         held(step, static_cast<double>(j - 1) * grid_)) /
        params_.step_amplitude;

  Pulse out;
  out.step = grid_;
  out.start = static_cast<double>(front_first + step_first) * grid_;
  out.v.assign(front_grid.size() + rise.size() - 1, 0.0);
  for (std::size_t j = 0; j < rise.size(); ++j) {
    const double r = rise[j];
    if (r == 0.0) continue;
    double* o = out.v.data() + j;
    for (std::size_t i = 0; i < front_grid.size(); ++i) o[i] += front_grid[i] * r;
  }
  return out;
}

// ------------------------------------------------------ weighted sum
Pulse PulseSource::pulse(const TapCodes& codes) const {
  const std::array<int, 3> code = {codes.tap0, codes.tap1, codes.tap2};
  const int g = codes.gsel ? 1 : 0;
  if (g == 1 && !params_.has_short)
    throw measure::Error(params_.folder + ": a long-only folder has no gain-select-1 steps");
  double start = 0, end = 0;
  bool any = false;
  for (int k = 0; k < 3; ++k) {
    const Pulse& c = components_[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)];
    if (!any || c.start < start) start = c.start;
    if (!any || c.end() > end) end = c.end();
    any = true;
  }
  Pulse p;
  p.step = grid_;
  p.start = start;
  p.v.assign(static_cast<std::size_t>(std::llround((end - start) / grid_)) + 1, 0.0);
  for (int k = 0; k < 3; ++k) {
    const double weight = static_cast<double>(code[static_cast<std::size_t>(k)]) /
                          params_.tap_full[static_cast<std::size_t>(k)];
    if (weight == 0.0) continue;
    const Pulse& c = components_[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)];
    const std::size_t offset =
        static_cast<std::size_t>(std::llround((c.start - start) / grid_));
    for (std::size_t i = 0; i < c.v.size(); ++i) p.v[offset + i] += weight * c.v[i];
  }
  // trim the silent ends (bulk delay and settled tail)
  const double floor_v = 1e-7 * std::max(1e-6, std::fabs(p.peak()));
  std::size_t a = 0, b = p.v.size();
  while (a + 2 < b && std::fabs(p.v[a]) < floor_v) ++a;
  while (b > a + 2 && std::fabs(p.v[b - 1]) < floor_v) --b;
  if (a > 0) --a;
  if (b < p.v.size()) ++b;
  p.start += static_cast<double>(a) * grid_;
  p.v = std::vector<double>(p.v.begin() + static_cast<long>(a),
                            p.v.begin() + static_cast<long>(b));
  return p;
}

}  // namespace link_model
