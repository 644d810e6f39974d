// =============================================================================
// return_loss.hpp    least return loss over a band
// =============================================================================
#pragma once

#include <complex>
#include <cstddef>
#include <vector>

#include "measure/io.hpp"

namespace measure {

// ---------------------------------------------------------------- impedance
struct ZPoint {
  double f;                  // Hz
  std::complex<double> z;    // ohm
};

// three or four columns
std::vector<ZPoint> impedance_from_table(const Table& tab);

// -------------------------------------------------------------- return loss
double return_loss_db(std::complex<double> z, double z0);

struct RlResult {
  double rl_min_db = 0;
  double f_min_hz = 0;       // frequency of the least
  std::size_t points = 0;    // points in the band
};

// least over the band
RlResult min_return_loss(const std::vector<ZPoint>& pts, double z0,
                         double fmin, double fmax);

}  // namespace measure
