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
// The slicer input for an endless PRBS7 at `period`, on a 1 ps grid over
// two periods of the pattern (bit 0 starts at 0 at the transmitter).
struct PatternWave {
  measure::Waveform wave;
  std::vector<std::uint8_t> bits;
  double period = 0;
  double centre_guess = 0;   // peak of the pulse: bit 0's centre, roughly
};
PatternWave pattern_wave(const Pulse& pulse, double period);

// The eye of measure_eye, 1 ps phase grid, threshold subtracted first.
measure::EyeResult pattern_eye(const PatternWave& pattern, double threshold = 0.0);

// --------------------------------------------------------------- edges
// Where the opening around the best phase closes on each side, as times in
// bit 0's frame (bit 0 starts at 0 at the transmitter).
struct EyeEdges {
  bool open = false;
  double left = 0, right = 0;  // s
};
EyeEdges eye_edges(const measure::EyeResult& eye, double period);

// min(v | 1) and max(v | 0) at a time in bit 0's frame, from the profile.
void eye_at(const measure::EyeResult& eye, double period, double time,
            double& min1, double& max0);

// Median zero crossing of the pattern's transitions, from the nominal bit
// boundary t_bit0 + period / 2, s: where an Alexander loop puts its edges.
double median_crossing(const PatternWave& pattern, const measure::EyeResult& eye);

// ------------------------------------------------------------- bathtub
// Times inside [left, right] where Q((t - left) / sigma) +
// Q((right - t) / sigma) <= ber; open false when there is none.
struct Bathtub {
  bool open = false;
  double low = 0, high = 0;
};
Bathtub bathtub(const EyeEdges& edges, double sigma, double ber);

}  // namespace link_model
