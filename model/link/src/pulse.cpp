// =============================================================================
// pulse.cpp    front-end pulse convolved with each tap path
// =============================================================================
#include "link/pulse.hpp"

#include <algorithm>
#include <tuple>
#include <utility>
#include <cmath>

namespace link_model {
namespace {

// clamped linear interpolation
double held(const measure::Waveform& w, double t) {
  if (t <= w.t.front()) return w.v.front();
  if (t >= w.t.back()) return w.v.back();
  return w.at(t);
}

}  // namespace

// -------------------------------------------------------------- pulse peak
double Pulse::peak_time() const {
  std::size_t best = 0;
  for (std::size_t i = 1; i < v.size(); ++i)
    if (v[i] > v[best]) best = i;
  return start + step * static_cast<double>(best);
}

double Pulse::peak() const {
  return v.empty() ? 0.0 : *std::max_element(v.begin(), v.end());
}

// ------------------------------------------------------------ construction
PulseSource::PulseSource(const Params& params, Channel channel, double grid_step)
    : params_(params), channel_(channel), grid_(grid_step) {
  if (channel == Channel::short_channel && !params.has_short)
    throw measure::Error(params.folder + ": a long-only folder has no short-channel pulse");
  for (int g = 0; g < 2; ++g)
    if (params.has_tap_steps[static_cast<std::size_t>(g)])
      for (int k = 0; k < 3; ++k)
        components_[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)] =
            component(params.step[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)]);
  for (const FilterStep& f : params.filter_steps)
    filters_.push_back({f.gsel, f.tap0, f.tap1, f.tap2, component(f.step)});
  std::sort(filters_.begin(), filters_.end(), [](const FilterComponent& a, const FilterComponent& b) {
    return std::tie(a.gsel, a.tap0, a.tap2, a.tap1) < std::tie(b.gsel, b.tap0, b.tap2, b.tap1);
  });
}

// --------------------------------------------------------- one step
// Take the step's derivative on the grid itself, so a pulse of area A
// through a unit step keeps area A.
Pulse PulseSource::component(const measure::Waveform& step) const {
  const measure::Waveform& front =
      channel_ == Channel::long_channel ? params_.pulse_long : params_.pulse_short;

  // front-end pulse, zero outside its file
  const long front_first = static_cast<long>(std::floor(front.t.front() / grid_));
  const long front_last = static_cast<long>(std::ceil(front.t.back() / grid_));
  std::vector<double> front_grid(static_cast<std::size_t>(front_last - front_first + 1));
  for (long i = front_first; i <= front_last; ++i) {
    const double t = static_cast<double>(i) * grid_;
    front_grid[static_cast<std::size_t>(i - front_first)] =
        (t < front.t.front() || t > front.t.back()) ? 0.0 : front.at(t);
  }

  // step increments, ends held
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

// ------------------------------------------------------ the taps' sum
// summer load at the codes
Pulse PulseSource::taps_sum(const TapCodes& codes) const {
  const std::array<int, 3> code = {codes.tap0, codes.tap1, codes.tap2};
  const int g = codes.gsel ? 1 : 0;
  if (!params_.has_tap_steps[static_cast<std::size_t>(g)])
    throw measure::Error(params_.folder + ": no whole filter's steps at codes " +
                         std::to_string(codes.tap0) + ", " + std::to_string(codes.tap1) + ", " +
                         std::to_string(codes.tap2) + ", gain select " + std::to_string(g) +
                         ", and no taps' steps at that gain select");
  std::array<double, 3> weight{};
  double G = params_.summer_g_none, C = params_.summer_c_none;
  for (std::size_t k = 0; k < 3; ++k) {
    weight[k] = static_cast<double>(code[k]) / params_.tap_full[k];
    G += weight[k] * (params_.summer_g_tap[k] - params_.summer_g_none);
    C += weight[k] * (params_.summer_c_tap[k] - params_.summer_c_none);
  }
  if (!(G > 0) || !(C > 0))
    throw measure::Error(params_.folder + ": the summer's conductance or capacitance at codes " +
                         std::to_string(codes.tap0) + ", " + std::to_string(codes.tap1) + ", " +
                         std::to_string(codes.tap2) + " is not positive");
  double start = 0, end = 0;
  bool any = false;
  for (int k = 0; k < 3; ++k) {
    const Pulse& c = components_[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)];
    if (!any || c.start < start) start = c.start;
    if (!any || c.end() > end) end = c.end();
    any = true;
  }
  // ten time constants of tail
  end += 10 * C / G;
  Pulse p;
  p.step = grid_;
  p.start = start;
  p.v.assign(static_cast<std::size_t>(std::llround((end - start) / grid_)) + 1, 0.0);
  std::vector<double> x(p.v.size(), 0.0);
  for (std::size_t k = 0; k < 3; ++k) {
    if (weight[k] == 0.0) continue;
    const double direct = weight[k] * params_.summer_c_tap[k] / C;
    const double through =
        weight[k] * (params_.summer_g_tap[k] - G * params_.summer_c_tap[k] / C);
    const Pulse& c = components_[k][static_cast<std::size_t>(g)];
    const std::size_t offset =
        static_cast<std::size_t>(std::llround((c.start - start) / grid_));
    for (std::size_t i = 0; i < c.v.size(); ++i) {
      p.v[offset + i] += direct * c.v[i];
      x[offset + i] += through * c.v[i];
    }
  }
  // trapezoid low pass
  const double hold = (2 * C - G * grid_) / (2 * C + G * grid_);
  const double gain = grid_ / (2 * C + G * grid_);
  double y = 0, x_last = 0;
  for (std::size_t i = 0; i < p.v.size(); ++i) {
    y = hold * y + gain * (x[i] + x_last);
    x_last = x[i];
    p.v[i] += y;
  }
  return p;
}

// ------------------------------------------------------ the whole filter
std::pair<long, long> PulseSource::bracket(const TapCodes& codes) const {
  const int g = codes.gsel ? 1 : 0;
  long below = -1, above = -1;
  for (std::size_t i = 0; i < filters_.size(); ++i) {
    const FilterComponent& f = filters_[i];
    if (f.gsel != g || f.tap0 != codes.tap0 || f.tap2 != codes.tap2) continue;
    if (f.tap1 <= codes.tap1) below = static_cast<long>(i);
    if (f.tap1 >= codes.tap1 && above < 0) above = static_cast<long>(i);
  }
  if (below < 0 || above < 0) return {-1, -1};
  return {below, above};
}

bool PulseSource::measured(const TapCodes& codes) const { return bracket(codes).first >= 0; }

Pulse PulseSource::pulse(const TapCodes& codes) const {
  const int g = codes.gsel ? 1 : 0;
  if (g == 1 && !params_.has_short)
    throw measure::Error(params_.folder + ": a long-only folder has no gain-select-1 steps");
  Pulse p;
  const auto [below, above] = bracket(codes);
  if (codes.tap0 == 0 && codes.tap1 == 0 && codes.tap2 == 0) {
    // every slice off
    p.step = grid_;
    p.v.assign(3, 0.0);
    return p;
  } else if (below < 0) {
    p = taps_sum(codes);
  } else {
    // linear in tap 1
    const FilterComponent& a = filters_[static_cast<std::size_t>(below)];
    const FilterComponent& b = filters_[static_cast<std::size_t>(above)];
    const double x = a.tap1 == b.tap1 ? 0.0
                                      : static_cast<double>(codes.tap1 - a.tap1) / (b.tap1 - a.tap1);
    p.step = grid_;
    p.start = std::min(a.pulse.start, b.pulse.start);
    const double end = std::max(a.pulse.end(), b.pulse.end());
    p.v.assign(static_cast<std::size_t>(std::llround((end - p.start) / grid_)) + 1, 0.0);
    for (const auto& [c, w] : {std::pair<const Pulse*, double>{&a.pulse, 1.0 - x},
                               std::pair<const Pulse*, double>{&b.pulse, x}}) {
      if (w == 0.0) continue;
      const std::size_t offset =
          static_cast<std::size_t>(std::llround((c->start - p.start) / grid_));
      for (std::size_t i = 0; i < c->v.size(); ++i) p.v[offset + i] += w * c->v[i];
    }
  }
  // silent ends trimmed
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
