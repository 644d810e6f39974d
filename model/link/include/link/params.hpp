// =============================================================================
// params.hpp    parameter folder of the link model
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "measure/io.hpp"

namespace link_model {

using measure::Error;

// ------------------------------------------------------------- ring table
// one band, fine ascending
struct RingBand {
  std::vector<int> fine;
  std::vector<double> frequency;
};

// ------------------------------------------------- whole filter's steps
// one step_filter file
struct FilterStep {
  int gsel = 0, tap0 = 0, tap1 = 0, tap2 = 0;
  measure::Waveform step;
};

// ------------------------------------------------------------ the scope
// training or front end
enum class Scope { training, front_end };

// ------------------------------------------------------------ the folder
struct Params {
  std::string folder;
  Scope scope = Scope::training;
  std::string corner;
  double ui = 0;                      // s
  double step_amplitude = 0;          // V at the inbuf input
  std::array<int, 3> tap_full{};     // full codes of taps 0, 1, 2
  double slicer_delay = 0;            // s, clock edge to sampling instant
  std::array<double, 8> edge_offset{};  // s, crossing k from k/8 of a cycle
  double edge_sigma = 0;              // s, each edge's mismatch
  std::uint64_t edge_seed = 0;
  double slicer_sigma = 0;            // V
  double path_sigma = 0;              // V
  std::uint64_t offset_seed = 0;
  double ring_fine_tau = 0;           // s
  // summer node, one side
  double summer_g_none = 0;           // S
  double summer_c_none = 0;           // F
  std::array<double, 3> summer_g_tap{};  // S
  std::array<double, 3> summer_c_tap{};  // F
  std::array<int, 32> cal_q{};        // comparator output at each term code
  std::array<RingBand, 8> ring;

  // front-end pulses
  measure::Waveform pulse_long, pulse_short;
  bool has_short = true;              // false: a long-only folder
  // tap steps, index [k][g]
  std::array<std::array<measure::Waveform, 2>, 3> step;
  std::array<bool, 2> has_tap_steps{};
  // whole filter's steps
  std::vector<FilterStep> filter_steps;

  // linear in fine between codes
  double ring_frequency(int band, double fine) const;
};

// folder reader, file and line errors
Params read_params(const std::string& folder, Scope scope = Scope::training);

// model.txt alone, for the tests
Params read_model_text(const std::string& path, Scope scope = Scope::training);

}  // namespace link_model
