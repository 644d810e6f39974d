// =============================================================================
// statistical_eye.cpp    eye and bathtub of random data from a pulse
// =============================================================================
#include "link/statistical_eye.hpp"

#include <algorithm>
#include <cmath>

#include "measure/io.hpp"

namespace link_model {

// ------------------------------------------------------- ISI distribution
IsiDistribution isi_distribution(std::vector<double> cursors, double step) {
  if (!(step > 0)) throw measure::Error("isi_distribution: the voltage step must be positive");
  // smallest first, so that the occupied span grows as late as it can
  for (double& c : cursors) c = std::fabs(c);
  std::sort(cursors.begin(), cursors.end());
  double total = 0;
  for (double c : cursors) total += c;
  const long half = static_cast<long>(std::ceil(total / step)) + 2 + static_cast<long>(cursors.size());
  const std::size_t size = static_cast<std::size_t>(2 * half + 1);

  std::vector<double> mass(size, 0.0), next(size, 0.0);
  std::size_t low = static_cast<std::size_t>(half), high = low;
  mass[low] = 1.0;
  for (double c : cursors) {
    const double shift = c / step;
    if (shift == 0.0) continue;
    const std::size_t whole = static_cast<std::size_t>(std::floor(shift));
    const double part = shift - static_cast<double>(whole);
    const std::size_t new_low = low - whole - 1, new_high = high + whole + 1;
    std::fill(next.begin() + static_cast<long>(new_low), next.begin() + static_cast<long>(new_high) + 1, 0.0);
    for (std::size_t i = low; i <= high; ++i) {
      const double m = 0.5 * mass[i];
      if (m == 0.0) continue;
      next[i + whole] += m * (1.0 - part);
      next[i + whole + 1] += m * part;
      next[i - whole] += m * (1.0 - part);
      next[i - whole - 1] += m * part;
    }
    std::swap(mass, next);
    low = new_low;
    high = new_high;
  }

  IsiDistribution out;
  out.step = step;
  out.first = static_cast<long>(low) - half;
  out.mass.assign(mass.begin() + static_cast<long>(low), mass.begin() + static_cast<long>(high) + 1);
  return out;
}

double IsiDistribution::below(double v) const {
  double sum = 0;
  for (std::size_t i = 0; i < mass.size() && value(i) < v; ++i) sum += mass[i];
  return sum;
}

double IsiDistribution::above(double v) const {
  double sum = 0;
  for (std::size_t i = mass.size(); i-- > 0 && value(i) > v;) sum += mass[i];
  return sum;
}

double IsiDistribution::upper(double rate) const {
  double tail = 0;
  for (std::size_t i = mass.size(); i-- > 0;) {
    if (tail + mass[i] > rate) return value(i);
    tail += mass[i];
  }
  return value(0);
}

// ---------------------------------------------------------- the eye
StatisticalEye statistical_eye(const Pulse& pulse, double period,
                               const StatisticalEyeOptions& options) {
  if (!(options.grid > 0) || !(options.to > options.from) || !(period > 0))
    throw measure::Error("statistical_eye: needs a positive grid, period and phase range");
  StatisticalEye eye;
  eye.from = options.from;
  eye.grid = options.grid;
  eye.period = period;
  const std::size_t phases =
      static_cast<std::size_t>(std::floor((options.to - options.from) / options.grid)) + 1;
  const std::size_t slicers = options.thresholds.size();
  // the voltage grid: 1/4000 of the pulse's largest value
  double peak = 0;
  for (double v : pulse.v) peak = std::max(peak, std::fabs(v));
  const double step = std::max(peak, 1e-9) / 4000.0;

  eye.height.assign(phases, 0.0);
  std::vector<std::vector<double>> raw(slicers, std::vector<double>(phases, 0.0));
  std::vector<double> others;
  for (std::size_t i = 0; i < phases; ++i) {
    const double t = eye.time(i);
    const double main = pulse.at(t);
    others.clear();
    const long n_low = static_cast<long>(std::ceil((t - pulse.end()) / period));
    const long n_high = static_cast<long>(std::floor((t - pulse.start) / period));
    for (long n = n_low; n <= n_high; ++n)
      if (n != 0) others.push_back(pulse.at(t - static_cast<double>(n) * period));
    const IsiDistribution isi = isi_distribution(others, step);
    eye.height[i] = 2.0 * (main - isi.upper(options.error_rate));
    // a 1 sent, read below the threshold; a 0 sent, read above it
    for (std::size_t k = 0; k < slicers; ++k) {
      const double threshold = options.thresholds[k];
      raw[k][i] = 0.5 * (isi.below(threshold - main) + isi.above(threshold + main));
    }
  }

  // best phase and the width round it
  std::size_t best = 0;
  for (std::size_t i = 1; i < phases; ++i)
    if (eye.height[i] > eye.height[best]) best = i;
  eye.best_height = eye.height[best];
  eye.best_time = eye.time(best);
  if (eye.best_height > 0) {
    std::size_t a = best, b = best;
    while (a > 0 && eye.height[a - 1] > 0) --a;
    while (b + 1 < phases && eye.height[b + 1] > 0) ++b;
    // ends interpolated to the zero crossing
    double left = eye.time(a), right = eye.time(b);
    if (a > 0) left -= options.grid * eye.height[a] / (eye.height[a] - eye.height[a - 1]);
    if (b + 1 < phases) right += options.grid * eye.height[b] / (eye.height[b] - eye.height[b + 1]);
    eye.width = right - left;
  }

  // jitter: the rate at t is the mean of the rate at t + j over j, Gaussian.
  // Each phase weighs the Gaussian's mass over its own grid cell, so a rate
  // that steps half way between phases gives the exact integral, tails
  // included; past the grid's ends the end values hold.
  eye.error_rate = raw;
  if (options.jitter > 0) {
    const long reach = static_cast<long>(std::ceil(9.0 * options.jitter / options.grid));
    std::vector<double> weight(static_cast<std::size_t>(2 * reach + 1));
    const double scale = options.grid / (options.jitter * std::sqrt(2.0));
    for (long j = 0; j <= reach; ++j) {
      // mass between (j - 1/2) and (j + 1/2) cells, from erfc for the tail's accuracy
      const double lower = j == 0 ? 0.0 : 0.5 * std::erfc((static_cast<double>(j) - 0.5) * scale);
      const double upper = 0.5 * std::erfc((static_cast<double>(j) + 0.5) * scale);
      const double w = j == 0 ? 1.0 - 2.0 * upper : lower - upper;
      weight[static_cast<std::size_t>(reach + j)] = w;
      weight[static_cast<std::size_t>(reach - j)] = w;
    }
    const long last = static_cast<long>(phases) - 1;
    for (std::size_t k = 0; k < slicers; ++k)
      for (long i = 0; i <= last; ++i) {
        double rate = 0;
        for (long j = -reach; j <= reach; ++j)
          rate += weight[static_cast<std::size_t>(j + reach)] *
                  raw[k][static_cast<std::size_t>(std::clamp(i + j, 0L, last))];
        eye.error_rate[k][static_cast<std::size_t>(i)] = rate;
      }
  }
  return eye;
}

// ------------------------------------------------------------- bathtub
Bathtub statistical_bathtub(const StatisticalEye& eye, std::size_t k, double centre, double rate) {
  if (k >= eye.error_rate.size()) throw measure::Error("statistical_bathtub: no such threshold");
  const std::vector<double>& r = eye.error_rate[k];
  const long last = static_cast<long>(r.size()) - 1;
  long c = std::clamp(static_cast<long>(std::lround((centre - eye.from) / eye.grid)), 0L, last);
  Bathtub out;
  if (r[static_cast<std::size_t>(c)] > rate) {
    c = static_cast<long>(std::min_element(r.begin(), r.end()) - r.begin());
    if (r[static_cast<std::size_t>(c)] > rate) {
      out.low = out.high = eye.time(static_cast<std::size_t>(c));
      return out;
    }
  }
  // the crossing between an inside phase a and an outside phase b
  auto edge = [&](long a, long b) {
    const double floor_rate = 1e-300;
    const double la = std::log(std::max(r[static_cast<std::size_t>(a)], floor_rate));
    const double lb = std::log(std::max(r[static_cast<std::size_t>(b)], floor_rate));
    const double x = (std::log(rate) - la) / (lb - la);
    return eye.time(static_cast<std::size_t>(a)) +
           static_cast<double>(b - a) * eye.grid * std::clamp(x, 0.0, 1.0);
  };
  long a = c;
  while (a > 0 && r[static_cast<std::size_t>(a - 1)] <= rate) --a;
  long b = c;
  while (b < last && r[static_cast<std::size_t>(b + 1)] <= rate) ++b;
  out.low = a > 0 ? edge(a, a - 1) : eye.time(0);
  out.high = b < last ? edge(b, b + 1) : eye.time(static_cast<std::size_t>(last));
  out.open = true;
  return out;
}

// ----------------------------------------------------------- rate at a time
double statistical_rate(const StatisticalEye& eye, std::size_t k, double time) {
  if (k >= eye.error_rate.size()) throw measure::Error("statistical_rate: no such threshold");
  const std::vector<double>& r = eye.error_rate[k];
  const double x = (time - eye.from) / eye.grid;
  if (!(x > 0)) return r.front();
  if (x >= static_cast<double>(r.size() - 1)) return r.back();
  const std::size_t a = static_cast<std::size_t>(x);
  if (r[a] == 0.0 && r[a + 1] == 0.0) return 0.0;
  // the floor statistical_bathtub takes the logarithm from
  const double floor_rate = 1e-300;
  const double la = std::log(std::max(r[a], floor_rate));
  const double lb = std::log(std::max(r[a + 1], floor_rate));
  return std::exp(la + (lb - la) * (x - static_cast<double>(a)));
}

}  // namespace link_model
