// =============================================================================
// link.hpp    bit-by-bit link around the Verilated logic
// =============================================================================
#pragma once

#include <array>
#include <cstdint>
#include <cstdio>
#include <functional>
#include <limits>
#include <optional>
#include <string>
#include <vector>

#include "link/params.hpp"
#include "link/pulse.hpp"
#include "link/static_eye.hpp"
#include "link/statistical_eye.hpp"

namespace link_model {

enum class Calibration { normal, stuck_high, stuck_low };

// ------------------------------------------------------------- live state
// What a stop rule may look at, after each word.
struct LinkState {
  double time = 0;            // s from reset release
  long words = 0;             // ck4 rising edges from reset release
  bool cal_done = false, cal_timeout = false, fll_done = false;
  bool fll_timeout = false, lock = false, no_signal = false;
  bool tap_done = false, ready = false;
  double no_signal_time = -1; // s, first seen
  double silent_time = -1;    // s, line silent from (silence_after_ready)
  long counted_bits = 0;
};

// ---------------------------------------------------------------- options
struct RunOptions {
  Channel channel = Channel::long_channel;
  double ppm = 0;                  // far end against the reference
  long bits = 1000000;             // compared after ready
  std::uint64_t seed = 1;          // start phases and pattern offset
  Calibration calibration = Calibration::normal;
  bool silent = false;             // far end at 0 V throughout
  // Line idle until the frequency search ends, then PRBS7 started so that
  // bit 0's eye centre meets data slicer 0, shifted by pattern_offset bits.
  bool idle_until_loop = false;
  long pattern_offset = 0;
  std::optional<std::array<double, 8>> offsets;   // else the seeded draw
  std::optional<std::array<double, 8>> edges;     // else nominal plus the seeded draw
  bool long_sequence = false;      // PRBS31 far end, checker set to it by the host
  double silence_after_ready = -1; // s; >= 0: the line goes silent then
  double time_limit = 1e-3;        // s from reset release
  std::function<bool(const LinkState&)> stop;     // checked every word
  std::string trace_path;
  std::string trace_title;
  const PulseSource* source = nullptr;            // else made for the run
};

// ------------------------------------------------------ data slicer eyes
// Each data slicer's eye at its own threshold, times in bit 0's frame: the
// PRBS7 pattern eye's edges and bathtub, and random data's bathtub from the
// statistical eye over a UI round the four centres, both with
// margin_jitter at margin_error_rate.
struct SlicerEye {
  double threshold = 0;   // V, the slicer's offset
  double centre = 0;      // s, bit 0's eye centre at that threshold
  EyeEdges edges;         // PRBS7
  Bathtub tub_prbs7;
  Bathtub tub;            // random data
};

struct SlicerEyes {
  std::array<SlicerEye, 4> slicer;
  StatisticalEye random;          // thresholds the four offsets; empty when not asked for
  double prbs7_height = 0;        // V, threshold 0
};

// offsets holds the eight slicers', the data slicers' at even places
SlicerEyes slicer_eyes(const Pulse& pulse, double period, const std::array<double, 8>& offsets,
                       bool with_random);

// ---------------------------------------------------------------- results
struct RunResult {
  LinkState state;
  double train_time = -1;          // s, reset release to ready
  double cm_fast_time = -1;        // s, cm_fast held from reset release
  double first_cal_clock = -1;     // s, first cal_clk rise
  bool lock_ever = false;
  long lock_falls = 0;             // lock's falls from reset release
  long lock_falls_ready = 0;       // of them after ready
  bool lock_lost = false;          // status bit at the end
  bool frequency_miss = false;     // monitor register's bit at the end
  int monitor_count = -1;          // its last window, word clocks

  // codes when ready (or at the end)
  int term = 0, band = 0, fine = 0, tap0 = 0, tap1 = 0, tap2 = 0, gsel = 0;
  long integral = 0;               // 9.12 bits
  int found_low = -1, found_high = -1;
  bool tap_fail = false, tap_edge = false;

  long lock_words = -1;            // frequency search done to the first lock
  long words_to_lock = -1;         // first data at the slicers to lock
  double data_start = -1;          // s

  // after ready
  long bits = 0, errors = -1;      // the model's comparison
  long alignment_offset = 0;
  bool aligned = false;
  long prbs_errors = -1;           // the logic's checker, same window
  // margin and bathtub at margin_error_rate: from random data's statistical
  // eye, and from the PRBS7 pattern eye's edges
  double margin_ui = std::numeric_limits<double>::quiet_NaN();
  double bathtub_ui = std::numeric_limits<double>::quiet_NaN();
  double margin_prbs7_ui = std::numeric_limits<double>::quiet_NaN();
  double bathtub_prbs7_ui = std::numeric_limits<double>::quiet_NaN();
  // inner eye at the trained codes, threshold 0, no jitter
  double eye_random_mv = std::numeric_limits<double>::quiet_NaN();   // at margin_error_rate
  double eye_prbs7_mv = std::numeric_limits<double>::quiet_NaN();
  double start_latency = std::numeric_limits<double>::quiet_NaN();  // s
  double dither_uipp = std::numeric_limits<double>::quiet_NaN();
  int fine_min = -1, fine_max = -1;
  std::array<double, 8> offsets{};
  std::array<double, 8> edges{};   // s, clock edge k from k/8 of a cycle

  // behind the margins: the data slicers' eyes at ready, the phases each
  // sampled at after ready (bit 0's frame) and its margins from them
  double period = 0;               // s, the far end's bit
  SlicerEyes eyes;
  std::array<double, 4> sampled_low{}, sampled_high{};   // s
  std::array<double, 4> slicer_margin{}, slicer_margin_prbs7{};   // s
};

// Margin assumptions, printed beside the figure.
constexpr double margin_jitter = 2e-12;   // s rms random jitter
constexpr double margin_error_rate = 1e-12;

// Each data slicer's margins from its sampled phases and the four's least:
// the margin and bathtub figures of a result whose period, eyes and
// sampled phases are set.
void set_margins(RunResult& result);

// ----------------------------------------------------------- bathtub file
// The error rate against each data slicer's phase from its eye centre, in
// steps of 1/128 UI over random data's eye (at least a UI), for random
// data and for PRBS7, below a header with the title, the clock edges'
// note, each slicer's figures and the columns.
constexpr int bathtub_steps = 128;   // a UI
void write_bathtub(std::FILE* out, const std::string& title, const std::string& edges,
                   const RunResult& result);

// ------------------------------------------------------------ run length
// Simulated time from reset release that a run asking for `bits` after
// ready is given: the training's allowance, then the bits at the far end's
// rate with a tenth to spare (up to 2000 ppm slow).
constexpr double training_allowance = 2e-3;   // s
double time_limit_for(long bits, double ui);

// A run that was asked for `asked` bits after ready and compared fewer
// throws measure::Error saying how many, so that it never reads as a pass.
void require_bits(const RunResult& result, long asked);

RunResult run_link(const Params& params, const RunOptions& options);

}  // namespace link_model
