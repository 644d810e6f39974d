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
// Codes measured in one band, fine code ascending.
struct RingBand {
  std::vector<int> fine;
  std::vector<double> frequency;
};

// ------------------------------------------------- whole filter's steps
// The whole filter's step at codes tap0, tap1, tap2 and gain select gsel,
// from step_filter_g{gsel}_{tap0}_{tap1}_{tap2}.txt.
struct FilterStep {
  int gsel = 0, tap0 = 0, tap1 = 0, tap2 = 0;
  measure::Waveform step;
};

// ------------------------------------------------------------ the scope
// What a folder must hold: all that a training run reads, or only what the
// pulse and its eyes read (link eye, tapscan, pulse). A front-end folder
// may leave out the ring table, the comparator's table, the ring's
// settling and, with no tap_steps line, the summer's load; whatever it
// gives is checked as in a whole folder.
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
  // The summer's node, one side, as G + sC: with no tap on, and with each
  // tap alone at full code (the settings of its step below). A slice that
  // is on adds its pair's output admittance; one that is off adds none.
  double summer_g_none = 0;           // S
  double summer_c_none = 0;           // F
  std::array<double, 3> summer_g_tap{};  // S
  std::array<double, 3> summer_c_tap{};  // F
  std::array<int, 32> cal_q{};        // comparator output at each term code
  std::array<RingBand, 8> ring;

  // pulse_fe_long.txt, pulse_fe_short.txt
  measure::Waveform pulse_long, pulse_short;
  bool has_short = true;              // false: a long-only folder
  // step_tap{k}_g{g}.txt, index [k][g], for each gain select g of a line
  // 'tap_steps G' in model.txt (has_tap_steps[g])
  std::array<std::array<measure::Waveform, 2>, 3> step;
  std::array<bool, 2> has_tap_steps{};
  // the lines 'filter_step GSEL TAP0 TAP1 TAP2' of model.txt, each with its file
  std::vector<FilterStep> filter_steps;

  // Ring frequency at a code, linear in fine between measured codes.
  double ring_frequency(int band, double fine) const;
};

// Reads model.txt and the data files of a folder. Every failure throws
// measure::Error naming the file and, where it has one, the line.
Params read_params(const std::string& folder, Scope scope = Scope::training);

// model.txt alone (the data files left empty), for the tests.
Params read_model_text(const std::string& path, Scope scope = Scope::training);

}  // namespace link_model
