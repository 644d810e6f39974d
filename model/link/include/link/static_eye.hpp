// =============================================================================
// static_eye.hpp    PRBS7 eye, edges and bathtub from a pulse
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <vector>

#include "link/pulse.hpp"
#include "measure/eye.hpp"

namespace link_model {

// ------------------------------------------------------- periodic PRBS7
// two periods, 1 ps grid
struct PatternWave {
  measure::Waveform wave;
  std::vector<std::uint8_t> bits;
  double period = 0;
  double centre_guess = 0;   // pulse peak, near bit 0's centre
};
PatternWave pattern_wave(const Pulse& pulse, double period);

// eye less threshold
measure::EyeResult pattern_eye(const PatternWave& pattern, double threshold = 0.0);

// --------------------------------------------------------------- edges
// opening's ends in bit 0's frame
struct EyeEdges {
  bool open = false;
  double left = 0, right = 0;  // s
};
EyeEdges eye_edges(const measure::EyeResult& eye, double period);

// inner levels at a time
void eye_at(const measure::EyeResult& eye, double period, double time,
            double& min1, double& max0);

// median zero crossing
double median_crossing(const PatternWave& pattern, const measure::EyeResult& eye);

// ------------------------------------------------------------- bathtub
// Gaussian edges at sigma
struct Bathtub {
  bool open = false;
  double low = 0, high = 0;
};
Bathtub bathtub(const EyeEdges& edges, double sigma, double ber);

// error rate at a time: both edges' tails at sigma, a step at sigma 0
double pattern_rate(const EyeEdges& edges, double sigma, double time);

}  // namespace link_model
