// =============================================================================
// statistical_eye.hpp    eye and bathtub of random data from a pulse
// =============================================================================
#pragma once

#include <cstddef>
#include <vector>

#include "link/pulse.hpp"
#include "link/static_eye.hpp"

namespace link_model {

// ------------------------------------------------------- ISI distribution
// The distribution of sum_n a_n c_n over independent symbols a_n = +1 or -1,
// each at one half: point masses on a grid of `step` volts. A cursor's
// shift between two grid points is split between them, which keeps the
// mean and adds at most step^2 / 4 of variance a cursor.
struct IsiDistribution {
  double step = 0;            // V
  long first = 0;             // grid index of mass[0], its value first * step
  std::vector<double> mass;

  double value(std::size_t i) const { return (static_cast<double>(first) + static_cast<double>(i)) * step; }
  double below(double v) const;   // P(x < v), summed from the small end
  double above(double v) const;   // P(x > v), summed from the small end
  // The least grid value x with P(> x) <= rate: the eye's inner level.
  double upper(double rate) const;
};
IsiDistribution isi_distribution(std::vector<double> cursors, double step);

// ---------------------------------------------------------- the eye
// On a phase grid in bit 0's frame (bit 0 starts at 0 at the transmitter),
// the main cursor p(t) and every other cursor p(t - nT) of the pulse.
struct StatisticalEyeOptions {
  double from = 0, to = 0;          // s, phase range
  double grid = 1e-12;              // s
  double error_rate = 1e-12;        // the inner height's
  double jitter = 2e-12;            // s rms, Gaussian, on the sampling instant
  std::vector<double> thresholds;   // V, one a slicer
};

struct StatisticalEye {
  double from = 0, grid = 0, period = 0;
  // inner height at the options' error rate, threshold 0, no jitter, V
  std::vector<double> height;
  // the error rate of random data at each threshold and phase, jitter
  // included: [threshold][phase]
  std::vector<std::vector<double>> error_rate;
  double best_height = 0;           // V
  double best_time = 0;             // s
  double width = 0;                 // s, height above 0 round the best phase

  double time(std::size_t i) const { return from + grid * static_cast<double>(i); }
};
StatisticalEye statistical_eye(const Pulse& pulse, double period,
                               const StatisticalEyeOptions& options);

// Phases round `centre` where threshold k's error rate is at most `rate`,
// each end interpolated in the rate's logarithm. Where no phase reaches
// it the bathtub is closed, both ends at the phase of least rate.
Bathtub statistical_bathtub(const StatisticalEye& eye, std::size_t k, double centre, double rate);

// Threshold k's error rate at a time, interpolated between phases in the
// rate's logarithm as statistical_bathtub's ends are; past the grid's ends
// the end values hold.
double statistical_rate(const StatisticalEye& eye, std::size_t k, double time);

}  // namespace link_model
