// Differential return loss from an input impedance sweep:
//   Gamma(f) = (Z(f) - Z0) / (Z(f) + Z0),   RL(f) = -20 log10 |Gamma(f)|
// and its least value over a band.
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

#include "measure/io.hpp"

namespace measure {

struct ZPoint {
  double f;                  // Hz
  std::complex<double> z;    // ohm
};

// From an ngspice `wrdata` table: four columns (f, Re Z, f, Im Z), as written
// for `wrdata file real(z) imag(z)`, or three (f, Re Z, Im Z), as written for
// a complex vector.
std::vector<ZPoint> impedance_from_table(const Table& tab);

double return_loss_db(std::complex<double> z, double z0);

struct RlResult {
  double rl_min_db = 0;
  double f_min_hz = 0;       // frequency of the least return loss
  std::size_t points = 0;    // frequency points in the band
};

// Least RL over the points with fmin <= f <= fmax (edges to 1e-9 relative);
// the first such point on a tie. Throws measure::Error when the sweep does not
// reach both band edges or no point falls in the band.
RlResult min_return_loss(const std::vector<ZPoint>& pts, double z0,
                         double fmin, double fmax);

}  // namespace measure
