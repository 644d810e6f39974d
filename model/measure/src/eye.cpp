// =============================================================================
// eye.cpp    eye height and width on a phase grid
// =============================================================================
#include "measure/eye.hpp"

#include <algorithm>
#include <cmath>
#include <string>

namespace measure {
namespace {

// ---------------------------------------------------------------- helpers
long floordiv(long a, long b) {  // b > 0
  long q = a / b;
  if ((a % b != 0) && (a < 0)) --q;
  return q;
}
long ceildiv(long a, long b) { return -floordiv(-a, b); }

// margin's zero past an open point
double edge_extension(double mo, double mn) {
  if (mn > 0) return 0.5;
  return mo / (mo - mn);
}

}  // namespace

// -------------------------------------------------------------- measurement
EyeResult measure_eye(const Waveform& w, const std::vector<std::uint8_t>& bits,
                      const EyeOptions& o) {
  if (!(o.ui > 0) || !std::isfinite(o.ui)) throw Error("eye: UI must be > 0");
  if (!std::isfinite(o.t0)) throw Error("eye: t0 must be a finite time");
  if (o.phases < 64 || o.phases > 4096)
    throw Error("eye: phases must be 64 to 4096");
  if (o.lat_min > o.lat_max) throw Error("eye: latency range is empty");
  if (o.lat_max - o.lat_min > 100000)
    throw Error("eye: latency range wider than 100000 UI");
  if (bits.empty()) throw Error("eye: no bits");
  if (w.t.size() < 2) throw Error("eye: waveform has fewer than two points");

  const double tf = std::isinf(o.t_first) ? w.t.front() : o.t_first;
  const double tl = std::isinf(o.t_last) ? w.t.back() : o.t_last;
  if (tf < w.t.front() || tl > w.t.back())
    throw Error("eye: window " + to_text(tf) + " to " +
                to_text(tl) + " s reaches outside the waveform (" +
                to_text(w.t.front()) + " to " +
                to_text(w.t.back()) + " s)");
  if (!(tl > tf)) throw Error("eye: empty time window");

  // phase grid
  const long P = o.phases;
  const long half = P / 2;
  const double dt = o.ui / static_cast<double>(P);
  const long kmin = static_cast<long>(std::ceil((tf - o.t0) / dt - 1e-9));
  const long kmax = static_cast<long>(std::floor((tl - o.t0) / dt + 1e-9));
  // 5e7 points, 400 MB
  if (kmax - kmin + 1 > 50000000L)
    throw Error("eye: window too long for the grid (over 5e7 points)");
  if (kmax < kmin) throw Error("eye: window shorter than one grid step");

  // fine grid anchored at t0
  std::vector<double> g(static_cast<std::size_t>(kmax - kmin + 1));
  for (long k = kmin; k <= kmax; ++k) {
    double t = o.t0 + static_cast<double>(k) * dt;
    t = std::min(std::max(t, w.t.front()), w.t.back());
    g[static_cast<std::size_t>(k - kmin)] = w.at(t);
  }
  const long N = static_cast<long>(bits.size());
  auto sample = [&](long n, long s) {
    return g[static_cast<std::size_t>(n * P + s - kmin)];
  };
  // bits inside the window
  auto bit_range = [&](long lo, long hi, long& n0, long& n1) {
    n0 = std::max(0L, ceildiv(kmin - lo, P));
    n1 = std::min(N - 1, floordiv(kmax - hi, P));
  };

  // latency and coarse phase
  const long smin = o.lat_min * P - half;
  const long smax = o.lat_max * P + half - 1;
  bool found = false;
  long s_c = 0;
  double best = 0;
  for (long s = smin; s <= smax; ++s) {
    long n0, n1;
    bit_range(s, s, n0, n1);
    double sum1 = 0, sum0 = 0;
    long c1 = 0, c0 = 0;
    for (long n = n0; n <= n1; ++n) {
      const double v = sample(n, s);
      if (bits[static_cast<std::size_t>(n)]) { sum1 += v; ++c1; }
      else { sum0 += v; ++c0; }
    }
    if (c1 == 0 || c0 == 0) continue;
    const double sep = sum1 / c1 - sum0 / c0;
    const double tol = 1e-12 + 1e-9 * std::fabs(best);
    if (!found || sep > best + tol ||
        (std::fabs(sep - best) <= tol && std::labs(s) < std::labs(s_c))) {
      found = true;
      best = sep;
      s_c = s;
    }
  }
  if (!found)
    throw Error("eye: no latency in the range puts bits of both values "
                "inside the time window");

  // one bit set within two UIs
  const long lo = s_c - 2 * P, hi = s_c + 2 * P;
  long n0, n1;
  bit_range(lo, hi, n0, n1);
  EyeResult r;
  for (long n = n0; n <= n1; ++n)
    (bits[static_cast<std::size_t>(n)] ? r.ones : r.zeros) += 1;
  r.bits = r.ones + r.zeros;
  if (r.ones == 0 || r.zeros == 0)
    throw Error("eye: the bits inside the time window are not of both values (" +
                std::to_string(r.ones) + " ones, " + std::to_string(r.zeros) +
                " zeros)");

  const std::size_t span = static_cast<std::size_t>(hi - lo + 1);
  std::vector<double> min1(span, std::numeric_limits<double>::infinity());
  std::vector<double> max0(span, -std::numeric_limits<double>::infinity());
  for (long s = lo; s <= hi; ++s) {
    const std::size_t i = static_cast<std::size_t>(s - lo);
    for (long n = n0; n <= n1; ++n) {
      const double v = sample(n, s);
      if (bits[static_cast<std::size_t>(n)]) min1[i] = std::min(min1[i], v);
      else max0[i] = std::max(max0[i], v);
    }
  }
  auto height = [&](long s) {
    const std::size_t i = static_cast<std::size_t>(s - lo);
    return min1[i] - max0[i];
  };
  auto margin = [&](long s) {
    const std::size_t i = static_cast<std::size_t>(s - lo);
    return std::min(min1[i], -max0[i]);
  };

  // height, middle of a flat top
  double hmax = -std::numeric_limits<double>::infinity();
  for (long s = s_c - half; s <= s_c + half - 1; ++s) hmax = std::max(hmax, height(s));
  const double htol = 1e-9 + 1e-9 * std::fabs(hmax);
  long best_a = s_c, best_len = 0;
  for (long s = s_c - half; s <= s_c + half - 1;) {
    if (height(s) < hmax - htol) { ++s; continue; }
    long a = s;
    while (s <= s_c + half - 1 && height(s) >= hmax - htol) ++s;
    if (s - a > best_len) { best_len = s - a; best_a = a; }
  }
  const long s_h = best_a + (best_len - 1) / 2;
  r.height_v = height(s_h);

  // Cut the UI's circle of phases at a closed phase before the best one,
  // since an eye seldom sits symmetrically about its best height.
  long c = s_h;
  while (c > s_h - P && margin(c) > 0) --c;
  double width_steps = 0;
  if (margin(c) > 0) {
    width_steps = static_cast<double>(P);
  } else {
    for (long s = c + 1; s <= c + P - 1;) {
      if (!(margin(s) > 0)) { ++s; continue; }
      const long a = s;
      while (s <= c + P && margin(s) > 0) ++s;
      const long b = s - 1;
      const double wsteps = static_cast<double>(b - a) +
                            edge_extension(margin(a), margin(a - 1)) +
                            edge_extension(margin(b), margin(b + 1));
      width_steps = std::max(width_steps, wsteps);
    }
  }
  r.width_ui = std::min(1.0, width_steps / static_cast<double>(P));

  // latency, phase and centre
  r.latency_ui = floordiv(s_h + half, P);
  r.phase_ui = static_cast<double>(s_h - r.latency_ui * P) / static_cast<double>(P);
  r.t_bit0 = o.t0 + static_cast<double>(s_h) * dt;
  // profile, one UI either side
  r.profile.reserve(static_cast<std::size_t>(2 * P + 1));
  for (long i = -P; i <= P; ++i) {
    const std::size_t k = static_cast<std::size_t>(s_h + i - lo);
    r.profile.push_back({static_cast<double>(i) / static_cast<double>(P),
                         min1[k], max0[k]});
  }
  return r;
}

}  // namespace measure
