// =============================================================================
// return_loss.cpp    impedance sweep to least return loss
// =============================================================================
#include "measure/return_loss.hpp"

#include <cmath>
#include <string>

namespace measure {

// ---------------------------------------------------------------- impedance
std::vector<ZPoint> impedance_from_table(const Table& tab) {
  const std::size_t nc = tab.ncols();
  if (nc != 3 && nc != 4)
    throw Error(tab.path + ": " + std::to_string(nc) +
                " columns; expected f Re f Im (4) or f Re Im (3)");
  const std::size_t im = nc == 4 ? 3 : 2;
  std::vector<ZPoint> pts;
  pts.reserve(tab.rows());
  for (std::size_t r = 0; r < tab.rows(); ++r) {
    const double f = tab.cols[0][r];
    if (nc == 4 && std::fabs(tab.cols[2][r] - f) > 1e-9 * std::fabs(f))
      throw Error(tab.path + ": data row " + std::to_string(r + 1) +
                  ": the two frequency columns differ");
    if (!(f > 0))
      throw Error(tab.path + ": data row " + std::to_string(r + 1) +
                  ": frequency not positive");
    pts.push_back({f, {tab.cols[1][r], tab.cols[im][r]}});
  }
  return pts;
}

// -------------------------------------------------------------- return loss
double return_loss_db(std::complex<double> z, double z0) {
  const std::complex<double> den = z + z0;
  if (std::abs(den) == 0) throw Error("return loss: Z + Z0 is zero");
  const double g = std::abs((z - z0) / den);
  return -20.0 * std::log10(std::max(g, 1e-15));  // perfect match, 300 dB
}

// least over the band
RlResult min_return_loss(const std::vector<ZPoint>& pts, double z0,
                         double fmin, double fmax) {
  if (!(z0 > 0) || !std::isfinite(z0))
    throw Error("return loss: Z0 must be > 0");
  if (!(fmin > 0) || !(fmax >= fmin) || !std::isfinite(fmax))
    throw Error("return loss: the band must have 0 < fmin <= fmax");
  if (pts.empty()) throw Error("return loss: no data");
  const double lo = fmin * (1 - 1e-9), hi = fmax * (1 + 1e-9);
  double dmin = pts[0].f, dmax = pts[0].f;
  for (const auto& p : pts) {
    dmin = std::min(dmin, p.f);
    dmax = std::max(dmax, p.f);
  }
  if (dmin > fmin * (1 + 1e-9) || dmax < fmax * (1 - 1e-9))
    throw Error("return loss: the sweep covers " + to_text(dmin) +
                " to " + to_text(dmax) + " Hz, not the band " +
                to_text(fmin) + " to " + to_text(fmax) + " Hz");
  RlResult r;
  for (const auto& p : pts) {
    if (p.f < lo || p.f > hi) continue;
    const double rl = return_loss_db(p.z, z0);
    if (r.points == 0 || rl < r.rl_min_db) {
      r.rl_min_db = rl;
      r.f_min_hz = p.f;
    }
    ++r.points;
  }
  if (r.points == 0) throw Error("return loss: no frequency point in the band");
  return r;
}

}  // namespace measure
