// =============================================================================
// drift.cpp    ring table moved under a trained link
// =============================================================================
#include "link/drift.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <unistd.h>
#include <vector>

#include "link/link.hpp"

namespace link_model {
namespace {

constexpr int fine_top = 511;
constexpr int steps_limit = 100000;

// ring table alone
Params table_of(const std::array<RingBand, 8>& ring) {
  Params p;
  p.ring = ring;
  return p;
}

// ------------------------------------------------------------ trace file
// one line a word
struct Word {
  int fine = 0, band = 0;
};

std::vector<Word> read_trace(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw Error(path + ": cannot read the trace back");
  std::vector<Word> words(1);   // word 0 before the first
  for (std::string line; std::getline(in, line);) {
    if (line.empty() || line[0] == '#') continue;
    std::istringstream fields(line);
    double time_us;
    Word w;
    int tap1;
    if (!(fields >> time_us >> w.fine >> w.band >> tap1))
      throw Error(path + ": trace line '" + line + "' not understood");
    words.push_back(w);
  }
  return words;
}

// temporary trace file
struct ScratchTrace {
  std::string path;
  bool own = false;
  explicit ScratchTrace(const std::string& given) : path(given) {
    if (!path.empty()) return;
    std::string pattern =
        (std::filesystem::temp_directory_path() / "link_drift_XXXXXX").string();
    const int descriptor = mkstemp(pattern.data());
    if (descriptor < 0) throw Error("cannot make a temporary trace file in " + pattern);
    close(descriptor);
    path = pattern;
    own = true;
  }
  ~ScratchTrace() {
    if (own) std::remove(path.c_str());
  }
  ScratchTrace(const ScratchTrace&) = delete;
  ScratchTrace& operator=(const ScratchTrace&) = delete;
};

}  // namespace

// ------------------------------------------------------------ table blend
std::array<RingBand, 8> blend_ring(const Params& from, const Params& to, double x) {
  std::array<RingBand, 8> out;
  for (int b = 0; b < 8; ++b) {
    const auto& a = from.ring[static_cast<std::size_t>(b)];
    const auto& z = to.ring[static_cast<std::size_t>(b)];
    std::set<int> codes(a.fine.begin(), a.fine.end());
    codes.insert(z.fine.begin(), z.fine.end());
    auto& band = out[static_cast<std::size_t>(b)];
    for (const int code : codes) {
      band.fine.push_back(code);
      band.frequency.push_back((1 - x) * from.ring_frequency(b, code) +
                               x * to.ring_frequency(b, code));
    }
  }
  return out;
}

// fine code at a frequency
double fine_for(const Params& params, int band, double frequency) {
  const RingBand& r = params.ring[static_cast<std::size_t>(std::clamp(band, 0, 7))];
  if (r.fine.size() < 2 || frequency < r.frequency.front() || frequency > r.frequency.back())
    return std::numeric_limits<double>::quiet_NaN();
  std::size_t j = 1;
  while (j + 1 < r.fine.size() && frequency > r.frequency[j]) ++j;
  const double x = (frequency - r.frequency[j - 1]) / (r.frequency[j] - r.frequency[j - 1]);
  return r.fine[j - 1] + (r.fine[j] - r.fine[j - 1]) * x;
}

// ================================================================ the run
DriftResult run_drift(const Params& start, const Params& end, const DriftOptions& options) {
  DriftResult result;
  if (options.min_steps < 1 || options.step_bits < 16 || options.hold_bits < 16 ||
      !(options.step_lsb > 0))
    throw Error("drift: steps, step bits, hold bits and step size must be positive");
  const double needed = (1.0 + options.ppm * 1e-6) / (4.0 * start.ui);   // Hz

  RunOptions run;
  run.channel = options.channel;
  run.ppm = options.ppm;
  run.seed = options.seed;
  run.time_limit = time_limit_for(0, start.ui);

  // ------------------------------------------------------ training probe
  // Stop a first run at ready for the band and code, since the same seed
  // trains the same way.
  RunOptions probe = run;
  probe.bits = 16;
  probe.stop = [](const LinkState& s) { return s.ready; };
  const RunResult trained = run_link(start, probe);
  if (!trained.state.ready) {
    result.fine_start = trained.fine;
    result.band = trained.band;
    return result;
  }

  // ---------------------------------------------------------------- steps
  const int band = trained.band;
  const double code = trained.fine;
  const double f_start = start.ring_frequency(band, code);
  const double f_end = end.ring_frequency(band, code);
  const double slope_start = (start.ring_frequency(band, code + 1) -
                              start.ring_frequency(band, code - 1)) / 2;
  const double slope_end = (end.ring_frequency(band, code + 1) -
                            end.ring_frequency(band, code - 1)) / 2;
  const double lsb_ppm = 1e6 * std::min(slope_start / f_start, slope_end / f_end);
  const double drift_ppm = 1e6 * std::fabs(f_end / f_start - 1);
  const double wanted = std::ceil(drift_ppm / (options.step_lsb * lsb_ppm));
  if (!(lsb_ppm > 0) || !(wanted <= steps_limit))
    throw Error("drift: the tables need more than " + std::to_string(steps_limit) +
                " steps at band " + std::to_string(band) + " fine " +
                std::to_string(trained.fine));
  const int steps = std::max(options.min_steps, static_cast<int>(wanted));
  result.steps = steps;
  result.lsb_ppm = lsb_ppm;
  result.drift_pct = 100 * (f_end / f_start - 1);
  result.step_ppm = drift_ppm / steps;
  const long total_bits = 2 * options.hold_bits + steps * options.step_bits;

  std::vector<Params> tables;
  tables.reserve(static_cast<std::size_t>(steps + 1));
  for (int k = 0; k <= steps; ++k)
    tables.push_back(table_of(blend_ring(start, end, static_cast<double>(k) / steps)));

  // ------------------------------------------------------------- main run
  // Judge a code pinned at an end from the table, since the ring reads its
  // table only when the logic moves a code.
  Params running = start;
  ScratchTrace trace(options.trace_path);
  run.bits = total_bits;
  run.time_limit = time_limit_for(total_bits, start.ui);
  run.trace_path = trace.path;
  run.trace_title = options.trace_title;

  int step = 0;
  long ready_word = -1;
  std::vector<long> step_words(static_cast<std::size_t>(steps + 1), -1);
  long counted = 0;
  run.stop = [&](const LinkState& s) {
    counted = s.counted_bits;
    if (ready_word < 0) {
      if (!s.ready) return false;
      ready_word = s.words;
      step_words[0] = s.words;
    }
    if (!s.lock) ++result.lock_lost_words;
    if (!s.ready) ++result.ready_lost_words;
    const long into = s.counted_bits - options.hold_bits;
    const int due = into < 0 ? 0 : std::min(steps, static_cast<int>(into / options.step_bits) + 1);
    if (due != step) {
      step = due;
      running.ring = tables[static_cast<std::size_t>(step)].ring;
      step_words[static_cast<std::size_t>(step)] = s.words;
    }
    return false;
  };
  // Record a complete run whose comparison throws as a slip with its errors
  // unknown, since slipped bits can leave no matching offset.
  RunResult outcome;
  bool compared = true;
  try {
    outcome = run_link(running, run);
  } catch (const Error& e) {
    if (counted < total_bits) throw;
    std::fprintf(stderr, "link drift: no comparison (%s)\n", e.what());
    compared = false;
    outcome.state.ready = true;
    outcome.train_time = trained.train_time;
    outcome.band = trained.band;
    outcome.fine = trained.fine;
    outcome.bits = counted;
  }

  result.ready = outcome.state.ready || ready_word >= 0;
  result.train_time = outcome.train_time;
  result.band = outcome.band;
  result.fine_start = outcome.fine;
  result.bits = outcome.bits;
  result.errors = outcome.errors;
  result.prbs_errors = outcome.prbs_errors;
  result.aligned = compared && outcome.aligned;
  result.phase_spread_ui = outcome.dither_uipp;
  result.margin_ui = outcome.margin_ui;
  // half a UI is a slip
  result.slip = !result.aligned || !(outcome.dither_uipp < 0.5);

  // ----------------------------------------------- codes against tables
  result.in_range = true;
  for (int k = 0; k <= steps; ++k) {
    const double c = fine_for(tables[static_cast<std::size_t>(k)], result.band, needed);
    if (k == 0) result.needed_start = c;
    if (k == steps) result.needed_end = c;
    if (std::isnan(c)) result.in_range = false;
  }

  const std::vector<Word> words = read_trace(trace.path);
  std::vector<int> low(static_cast<std::size_t>(steps + 1), fine_top + 1);
  std::vector<int> high(static_cast<std::size_t>(steps + 1), -1);
  int segment = 0;
  bool band_moved = false;
  for (long w = std::max(ready_word, 1L); ready_word >= 0 && w < static_cast<long>(words.size()); ++w) {
    // table from the next word
    while (segment < steps && step_words[static_cast<std::size_t>(segment + 1)] >= 0 &&
           step_words[static_cast<std::size_t>(segment + 1)] < w)
      ++segment;
    const Word& word = words[static_cast<std::size_t>(w)];
    if (word.band != result.band) band_moved = true;
    low[static_cast<std::size_t>(segment)] = std::min(low[static_cast<std::size_t>(segment)], word.fine);
    high[static_cast<std::size_t>(segment)] = std::max(high[static_cast<std::size_t>(segment)], word.fine);
    result.fine_end = word.fine;
  }
  result.fine_min = *std::min_element(low.begin(), low.end());
  result.fine_max = *std::max_element(high.begin(), high.end());

  // spare codes and frequency
  for (int k = 0; k <= steps; ++k) {
    const int lo = low[static_cast<std::size_t>(k)], hi = high[static_cast<std::size_t>(k)];
    if (hi < 0) continue;
    const Params& table = tables[static_cast<std::size_t>(k)];
    const int codes = std::min(lo, fine_top - hi);
    const double up = 100 * (table.ring_frequency(result.band, fine_top) /
                             table.ring_frequency(result.band, hi) - 1);
    const double down = 100 * (1 - table.ring_frequency(result.band, 0) /
                                   table.ring_frequency(result.band, lo));
    if (result.spare_codes < 0 || codes < result.spare_codes) result.spare_codes = codes;
    if (std::isnan(result.spare_pct) || std::min(up, down) < result.spare_pct)
      result.spare_pct = std::min(up, down);
  }

  // every condition met
  const bool finished = counted >= total_bits && step_words.back() >= 0;
  result.held = result.ready && finished && !band_moved && result.lock_lost_words == 0 &&
                result.ready_lost_words == 0 && result.errors == 0 && result.prbs_errors == 0 &&
                !result.slip && result.in_range && result.spare_codes > 0;
  return result;
}

}  // namespace link_model
