// =============================================================================
// link.cpp    event loop of the ring, slicers and Verilated logic
// =============================================================================
#include "link/link.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <random>

#include "Vhemmer_tap_logic.h"
#include "link/signal.hpp"
#include "link/static_eye.hpp"
#include "link/statistical_eye.hpp"
#include "measure/align.hpp"
#include "verilated.h"

namespace link_model {
namespace {

// ------------------------------------------------------------- constants
constexpr double reference_half_period = 4e-9;   // 125 MHz
constexpr double reset_hold = 100e-9;            // rst_n low from t = 0
constexpr double cal_q_delay = 2e-9;             // after cal_clk falls
constexpr double infinite_time = 1e300;

// host registers
constexpr int register_control = 0x00;           // bit 2 PRBS31 checker
constexpr int register_status = 0x01;            // bit 15 lock_lost
constexpr int register_fraction = 0x05;          // integral[11:0]
constexpr int register_whole = 0x06;             // integral[20:12]
constexpr int register_found = 0x0f;             // tap 1 range, high and low
constexpr int register_monitor = 0x11;           // bit 15 miss, count[11:0]
constexpr int control_long_sequence = 0x4;
constexpr long control_write_word = 4;           // words after release, past the reset synchroniser

// The comparator's reading at a code: the table, or stuck for a reference
// resistor outside the trim range.
int cal_q_at(const Params& params, Calibration calibration, int term) {
  switch (calibration) {
    case Calibration::stuck_high: return 1;
    case Calibration::stuck_low: return 0;
    default: return params.cal_q[static_cast<std::size_t>(term & 31)];
  }
}

// ---------------------------------------------------------- logic outputs
struct Outputs {
  int term = 0, band = 0, fine = 0, tap0 = 0, tap1 = 0, tap2 = 0, gsel = 0;
  int cal_clk = 0, cm_fast = 0;
  bool cal_done = false, cal_timeout = false, fll_done = false, fll_timeout = false;
  bool lock = false, no_signal = false, tap_done = false, tap_fail = false;
  bool tap_edge = false, ready = false;
};

Outputs read_outputs(const Vhemmer_tap_logic& top) {
  Outputs o;
  o.term = top.term;
  o.band = top.band;
  o.fine = top.fine;
  o.tap0 = top.tap0;
  o.tap1 = top.tap1;
  o.tap2 = top.tap2;
  o.gsel = top.gsel;
  o.cal_clk = top.cal_clk;
  o.cm_fast = top.cm_fast;
  o.cal_done = top.cal_done;
  o.cal_timeout = top.cal_timeout;
  o.fll_done = top.fll_done;
  o.fll_timeout = top.fll_timeout;
  o.lock = top.lock;
  o.no_signal = top.no_signal;
  o.tap_done = top.tap_done;
  o.tap_fail = top.tap_fail;
  o.tap_edge = top.tap_edge;
  o.ready = top.ready;
  return o;
}

TapCodes taps_of(const Outputs& o) { return {o.tap0, o.tap1, o.tap2, o.gsel}; }

int host_read(Vhemmer_tap_logic& top, int address) {
  top.host_addr = static_cast<CData>(address);
  top.eval();
  const int value = top.host_rdata;
  top.host_addr = 0;
  top.eval();
  return value;
}

// The least distance of the sampled phases from a bathtub's ends; from a
// closed bathtub's single phase it is not positive.
double tub_margin(double low_time, double high_time, const Bathtub& tub) {
  return std::min(low_time - tub.low, tub.high - high_time);
}

}  // namespace

// ------------------------------------------------------ data slicer eyes
SlicerEyes slicer_eyes(const Pulse& pulse, double period, const std::array<double, 8>& offsets,
                       bool with_random) {
  SlicerEyes out;
  const PatternWave wave = pattern_wave(pulse, period);
  out.prbs7_height = pattern_eye(wave).height_v;
  StatisticalEyeOptions random;
  random.error_rate = margin_error_rate;
  random.jitter = margin_jitter;
  random.from = infinite_time;
  random.to = -infinite_time;
  for (int j = 0; j < 4; ++j) {
    const double threshold = offsets[static_cast<std::size_t>(2 * j)];
    const auto eye = pattern_eye(wave, threshold);
    auto& e = out.slicer[static_cast<std::size_t>(j)];
    e.threshold = threshold;
    e.centre = eye.t_bit0;
    e.edges = eye_edges(eye, period);
    e.tub_prbs7 = bathtub(e.edges, margin_jitter, margin_error_rate);
    random.thresholds.push_back(threshold);
    random.from = std::min(random.from, e.centre - period / 2 - 10 * margin_jitter);
    random.to = std::max(random.to, e.centre + period / 2 + 10 * margin_jitter);
  }
  if (with_random) {
    out.random = statistical_eye(pulse, period, random);
    for (std::size_t j = 0; j < 4; ++j)
      out.slicer[j].tub = statistical_bathtub(out.random, j, out.slicer[j].centre, margin_error_rate);
  }
  return out;
}

// ---------------------------------------------------------------- margins
void set_margins(RunResult& result) {
  const double period = result.period;
  auto& slicer = result.eyes.slicer;

  // random data's, from the statistical eye
  double margin = infinite_time, tub_width = infinite_time;
  for (std::size_t j = 0; j < 4; ++j) {
    const auto& e = slicer[j];
    result.slicer_margin[j] = tub_margin(result.sampled_low[j], result.sampled_high[j], e.tub);
    margin = std::min(margin, result.slicer_margin[j]);
    tub_width = std::min(tub_width, e.tub.open ? e.tub.high - e.tub.low : 0.0);
  }
  result.margin_ui = margin / period;
  result.bathtub_ui = tub_width / period;

  // and PRBS7's, from its pattern eye's edges and the jitter's tails
  const double q = 7.034484;   // Q(q) = 1e-12
  margin = infinite_time;
  tub_width = infinite_time;
  for (std::size_t j = 0; j < 4; ++j) {
    const auto& e = slicer[j];
    const double low_time = result.sampled_low[j], high_time = result.sampled_high[j];
    double m;
    if (!e.edges.open) {
      m = std::numeric_limits<double>::quiet_NaN();
    } else if (e.tub_prbs7.open) {
      m = tub_margin(low_time, high_time, e.tub_prbs7);
      tub_width = std::min(tub_width, e.tub_prbs7.high - e.tub_prbs7.low);
    } else {
      m = std::min(low_time - (e.edges.left + q * margin_jitter),
                   (e.edges.right - q * margin_jitter) - high_time);
      tub_width = 0;
    }
    result.slicer_margin_prbs7[j] = m;
    margin = std::isnan(m) || std::isnan(margin) ? std::numeric_limits<double>::quiet_NaN()
                                                 : std::min(margin, m);
  }
  result.margin_prbs7_ui = margin / period;
  result.bathtub_prbs7_ui = tub_width / period;
}

// ------------------------------------------------------------ run length
double time_limit_for(long bits, double ui) {
  return training_allowance + 1.1 * static_cast<double>(std::max(bits, 0L)) * ui;
}

void require_bits(const RunResult& result, long asked) {
  if (result.bits >= asked) return;
  char text[256];
  std::snprintf(text, sizeof text,
                "%ld of the %ld bits asked were compared after ready (%s, %ld received "
                "when the run ended at %.1f us)",
                result.bits, asked, result.state.ready ? "ready" : "never ready",
                result.state.counted_bits, 1e6 * result.state.time);
  throw Error(text);
}

// ----------------------------------------------------------- bathtub file
void write_bathtub(std::FILE* out, const std::string& title, const std::string& edges,
                   const RunResult& result) {
  const auto& slicer = result.eyes.slicer;
  const StatisticalEye& random = result.eyes.random;
  if (random.error_rate.size() != 4 || random.error_rate[0].empty() || !(result.period > 0))
    throw Error("write_bathtub: the result holds no random data's eye");
  const double period = result.period;
  const double nan = std::numeric_limits<double>::quiet_NaN();
  const double first_time = random.time(0);
  const double last_time = random.time(random.error_rate[0].size() - 1);
  std::size_t worst = 0, worst_prbs7 = 0;
  for (std::size_t j = 1; j < 4; ++j) {
    if (result.slicer_margin[j] < result.slicer_margin[worst]) worst = j;
    if (result.slicer_margin_prbs7[j] < result.slicer_margin_prbs7[worst_prbs7]) worst_prbs7 = j;
  }

  // rows: the random eye's phases common to the four slicers
  double low = -infinite_time, high = infinite_time;
  for (const auto& e : slicer) {
    low = std::max(low, (first_time - e.centre) / period);
    high = std::min(high, (last_time - e.centre) / period);
  }
  const int first_row = static_cast<int>(std::ceil(low * bathtub_steps));
  const int last_row = static_cast<int>(std::floor(high * bathtub_steps));
  if (first_row > -bathtub_steps / 2 || last_row < bathtub_steps / 2)
    throw Error("write_bathtub: random data's eye does not span a UI round every slicer's centre");

  // header
  std::fprintf(out, "# bathtub curves of the link model: %s\n", title.c_str());
  std::fprintf(out, "# clock edges %s\n", edges.c_str());
  std::fprintf(out, "# error rates at each data slicer's offset with %g ps rms jitter\n", 1e12 * margin_jitter);
  std::fprintf(out, "# random data's rates from the statistical eye, PRBS7's from the pattern eye's "
               "edges as Q((t - left) / sigma) + Q((right - t) / sigma)\n");
  std::fprintf(out, "# phases in UI of the far end's bit (%.4f ps) from each data slicer's PRBS7 eye "
               "centre\n", 1e12 * period);
  std::fprintf(out, "# data slicer j samples on clock edge 2j\n");
  std::fprintf(out, "# margin_ui = %.4f is the least of the four slicers' margins, slicer %zu's\n",
               result.margin_ui, worst);
  std::fprintf(out, "# margin_prbs7_ui = %.4f is slicer %zu's\n", result.margin_prbs7_ui, worst_prbs7);
  std::fprintf(out, "# eye_low_ui and eye_high_ui bound the slicer's random eye, and a random end "
               "on either is that bound rather than a crossing\n");
  std::fprintf(out, "# slicer threshold_mv eye_low_ui eye_high_ui random_low_ui random_high_ui "
               "prbs7_low_ui prbs7_high_ui sampled_low_ui sampled_high_ui margin_ui margin_prbs7_ui\n");
  for (std::size_t j = 0; j < 4; ++j) {
    const auto& e = slicer[j];
    // ends at margin_error_rate, nan where the bathtub is closed
    auto end = [&](const Bathtub& tub, double time) { return tub.open ? (time - e.centre) / period : nan; };
    std::fprintf(out, "# slicer %zu %.3f %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f %.4f\n", j,
                 1e3 * e.threshold, (first_time - e.centre) / period, (last_time - e.centre) / period,
                 end(e.tub, e.tub.low), end(e.tub, e.tub.high),
                 end(e.tub_prbs7, e.tub_prbs7.low), end(e.tub_prbs7, e.tub_prbs7.high),
                 (result.sampled_low[j] - e.centre) / period,
                 (result.sampled_high[j] - e.centre) / period,
                 result.slicer_margin[j] / period, result.slicer_margin_prbs7[j] / period);
  }
  std::fprintf(out, "# phase_ui random_0 random_1 random_2 random_3 prbs7_0 prbs7_1 prbs7_2 prbs7_3, "
               "one row every 1/%d UI, nan where the pattern eye is shut\n", bathtub_steps);

  // curves
  for (int i = first_row; i <= last_row; ++i) {
    const double phase = static_cast<double>(i) / bathtub_steps;
    std::fprintf(out, "%.7f", phase);
    for (std::size_t j = 0; j < 4; ++j)
      std::fprintf(out, " %.4e", statistical_rate(random, j, slicer[j].centre + phase * period));
    for (std::size_t j = 0; j < 4; ++j) {
      const auto& e = slicer[j];
      std::fprintf(out, " %.4e", e.edges.open ? pattern_rate(e.edges, margin_jitter, e.centre + phase * period)
                                              : nan);
    }
    std::fprintf(out, "\n");
  }
}

// ================================================================ the run
RunResult run_link(const Params& params, const RunOptions& options) {
  if (params.scope != Scope::training)
    throw Error(params.folder + ": a front-end folder has no ring or comparator table to train on");
  RunResult result;
  std::mt19937_64 random(options.seed);
  auto uniform = [&] { return static_cast<double>(random() >> 11) / 9007199254740992.0; };
  const double ring_phase0 = uniform();
  const double reference_phase = 2 * reference_half_period * uniform();
  const double far_phase = uniform();
  const long pattern_start = static_cast<long>(127 * uniform()) % 127;

  result.offsets = options.offsets ? *options.offsets : draw_offsets(params);
  const auto& offsets = result.offsets;
  result.edges = options.edges ? *options.edges : draw_edges(params);
  const auto& edges = result.edges;

  // ---------------------------------------------------------------- far end
  FarEnd far_end;
  far_end.period = params.ui / (1.0 + options.ppm * 1e-6);
  far_end.silent = options.silent;
  far_end.long_sequence = options.long_sequence;
  if (options.idle_until_loop) {
    far_end.first_bit = std::numeric_limits<long>::max() / 4;   // idle
  } else {
    far_end.start = -far_phase * far_end.period;
    far_end.first_bit = -std::numeric_limits<long>::max() / 4;  // always on
    far_end.pattern_offset = pattern_start + options.pattern_offset;
    // PRBS31 counts from bit 0 at reset, clear of its loop's seam
    if (options.long_sequence) far_end.pattern_offset += far_end.first_bit;
  }
  const double period = far_end.period;
  result.period = period;

  // ------------------------------------------------------------------ logic
  auto context = std::make_unique<VerilatedContext>();
  auto top = std::make_unique<Vhemmer_tap_logic>(context.get(), "logic");
  top->rst_n = 0;
  top->refclk = 0;
  top->ck2 = 0;
  top->ck4 = 0;
  top->d8 = 0;
  top->e8 = 0;
  top->cal_q = 0;
  top->mode = options.channel == Channel::short_channel ? 1 : 0;
  top->host_addr = 0;
  top->host_wdata = 0;
  top->host_we = 0;
  top->eval();
  Outputs last = read_outputs(*top);

  std::unique_ptr<PulseSource> own_source;
  if (!options.source || options.source->channel() != options.channel)
    own_source = std::make_unique<PulseSource>(params, options.channel);
  const PulseSource& source = own_source ? *own_source : *options.source;
  TapCodes codes = taps_of(last);
  Pulse pulse = source.pulse(codes);

  RingPhase ring(params.ring_fine_tau, params.ring_frequency(last.band, last.fine),
                 ring_phase0);

  // ----------------------------------------------------------- trace file
  std::unique_ptr<std::FILE, int (*)(std::FILE*)> trace_file(nullptr, &std::fclose);
  if (!options.trace_path.empty()) {
    trace_file.reset(std::fopen(options.trace_path.c_str(), "w"));
    if (!trace_file) throw Error(options.trace_path + ": cannot write");
  }
  std::FILE* const trace = trace_file.get();
  if (trace) {
    std::fprintf(trace, "# training trace of the link model: %s\n",
                 options.trace_title.c_str());
    std::fprintf(trace, "# time_us fine band tap1, one line a word\n");
  }

  // ------------------------------------------------------------ run state
  LinkState& state = result.state;
  double now = 0;
  bool released = false;
  double next_reference = reference_phase;
  bool cal_pending = false;
  double cal_time = 0;
  int cal_value = 0;

  long crossing = static_cast<long>(std::ceil(ring_phase0 * 8.0));
  double next_crossing = ring.time_of(static_cast<double>(crossing) / 8.0);
  std::array<std::array<std::uint8_t, 8>, 4> decisions{};  // last four cycles
  long ck4_rise_cycle = -1;
  long fll_done_words = -1;

  // counted window after ready
  bool counting = false, finished = false;
  std::vector<std::uint8_t> received;
  received.reserve(static_cast<std::size_t>(options.bits + 64));
  long first_bit_seen = 0, last_bit_seen = 0;
  bool any_bit_seen = false;
  int prbs_at_start = 0;
  std::array<double, 4> low_time, high_time;   // data slicers' sampled phases
  low_time.fill(infinite_time);
  high_time.fill(-infinite_time);
  double latency_sum = 0;
  long latency_count = 0;
  double count_from = infinite_time;
  double silence_time = infinite_time;

  auto release_time = [&](double t) { return t - reset_hold; };

  // --------------------------------------------------------- after an eval
  auto after_eval = [&](double t) {
    const Outputs o = read_outputs(*top);
    if (o.band != last.band || o.fine != last.fine) {
      ring.set_target(t, params.ring_frequency(o.band, o.fine));
      next_crossing = ring.time_of(static_cast<double>(crossing) / 8.0);
    }
    if (taps_of(o) != codes) {
      codes = taps_of(o);
      pulse = source.pulse(codes);
    }
    if (last.cal_clk && !o.cal_clk) {
      cal_pending = true;
      cal_time = t + cal_q_delay;
      cal_value = cal_q_at(params, options.calibration, o.term);
    }
    if (released) {
      if (!last.cal_clk && o.cal_clk && result.first_cal_clock < 0)
        result.first_cal_clock = release_time(t);
      if (last.cm_fast && !o.cm_fast && result.cm_fast_time < 0)
        result.cm_fast_time = release_time(t);
    }
    if (o.lock) result.lock_ever = true;
    last = o;
  };

  auto eval = [&](double t) {
    top->eval();
    after_eval(t);
  };

  // ------------------------------------------------------- line start-up
  // Idle line: PRBS7 from bit 0, whose eye centre meets a data slicer in the
  // word position that pattern_offset asks for.
  auto start_data = [&](long cycle_now) {
    const Pulse& p = pulse;
    const PatternWave wave = pattern_wave(p, period);
    const double centre = pattern_eye(wave).t_bit0;
    const long position = ((options.pattern_offset % 16) + 16) % 16;
    // word boundaries fall two cycles after a ck4 rise (deser2's order)
    long cycle = ck4_rise_cycle + 2;
    while (cycle < cycle_now + 4) cycle += 4;
    cycle += position / 4;
    const int slicer = 2 * static_cast<int>(position % 4);
    const double clock_edge =
        ring.time_of(static_cast<double>(cycle) + slicer / 8.0) +
        edges[static_cast<std::size_t>(slicer)];
    far_end.start = clock_edge + params.slicer_delay - centre;
    far_end.first_bit = 0;
    far_end.pattern_offset = 0;
    result.data_start = release_time(clock_edge);
  };

  // ---------------------------------------------------------- word clock
  auto on_word = [&](double t, long cycle) {
    ++state.words;
    state.time = release_time(t);

    // PRBS31: the checker's sequence set by a host write, held one word
    if (options.long_sequence && state.words == control_write_word) {
      top->host_addr = register_control;
      top->host_wdata = control_long_sequence;
      top->host_we = 1;
      top->eval();
    } else if (options.long_sequence && state.words == control_write_word + 1) {
      top->host_we = 0;
      top->host_wdata = 0;
      top->host_addr = 0;
      top->eval();
    }

    // the line falls silent from the next bit on
    if (t >= silence_time && state.silent_time < 0) {
      far_end.last_bit = static_cast<long>(std::ceil((t - far_end.start) / period));
      state.silent_time = state.time;
    }
    if (trace)
      std::fprintf(trace, "%.4f %d %d %d\n", 1e6 * state.time, last.fine, last.band,
                   last.tap1);

    state.cal_done = last.cal_done;
    state.cal_timeout = last.cal_timeout;
    state.fll_timeout = last.fll_timeout;
    state.no_signal = last.no_signal;
    state.tap_done = last.tap_done;
    if (last.no_signal && state.no_signal_time < 0) state.no_signal_time = state.time;
    if (last.fll_done && !state.fll_done) {
      fll_done_words = state.words;
      if (options.idle_until_loop) start_data(cycle);
    }
    state.fll_done = last.fll_done;
    if (last.lock && !state.lock) {
      if (fll_done_words >= 0 && result.lock_words < 0) result.lock_words = state.words - fll_done_words;
    }
    if (!last.lock && state.lock) {
      ++result.lock_falls;
      if (state.ready) ++result.lock_falls_ready;
    }
    state.lock = last.lock;

    if (last.ready && !state.ready) {
      state.ready = true;
      result.train_time = state.time;
      result.term = last.term;
      result.band = last.band;
      result.fine = last.fine;
      result.tap0 = last.tap0;
      result.tap1 = last.tap1;
      result.tap2 = last.tap2;
      result.gsel = last.gsel;
      result.tap_fail = last.tap_fail;
      result.tap_edge = last.tap_edge;
      const int fraction = host_read(*top, register_fraction);
      const int whole = host_read(*top, register_whole);
      result.integral = (static_cast<long>(whole & 0x1ff) << 12) | (fraction & 0xfff);
      const int found = host_read(*top, register_found);
      result.found_low = found & 31;
      result.found_high = (found >> 8) & 31;
      after_eval(t);

      // each data slicer's eye at the trained codes: PRBS7's pattern eye,
      // then random data's over a UI round its centre
      result.eyes = slicer_eyes(pulse, period, offsets, options.bits > 0);
      result.eye_prbs7_mv = 1e3 * result.eyes.prbs7_height;
      if (options.bits > 0) result.eye_random_mv = 1e3 * result.eyes.random.best_height;
      counting = options.bits > 0;
      count_from = t;
      if (options.silence_after_ready >= 0) silence_time = t + options.silence_after_ready;
      prbs_at_start = top->prbs_errors;
      result.fine_min = result.fine_max = last.fine;
    }
    state.ready = last.ready;

    if (counting) {
      const unsigned word = top->word_d;
      for (int i = 0; i < 16; ++i) received.push_back(static_cast<std::uint8_t>((word >> i) & 1u));
      state.counted_bits = static_cast<long>(received.size());
      result.fine_min = std::min(result.fine_min, last.fine);
      result.fine_max = std::max(result.fine_max, last.fine);
      if (state.counted_bits >= options.bits) {
        counting = false;
        finished = true;
        const int prbs_now = top->prbs_errors;
        result.prbs_errors = prbs_now >= prbs_at_start ? prbs_now - prbs_at_start : -1;
      }
    }
  };

  // --------------------------------------------------------- a crossing
  auto on_crossing = [&](double t) {
    const long m = crossing++;
    const int k = static_cast<int>(m & 7);
    const long cycle = m >> 3;
    const double clock_edge = t + edges[static_cast<std::size_t>(k)];
    const double sample_time = clock_edge + params.slicer_delay;
    const double v = slicer_input(pulse, far_end, sample_time);
    decisions[static_cast<std::size_t>(cycle & 3)][static_cast<std::size_t>(k)] =
        v - offsets[static_cast<std::size_t>(k)] > 0 ? 1 : 0;

    // data slicers' phase in the bit they take
    if ((k & 1) == 0 && t >= count_from && !finished && state.ready) {
      const std::size_t j = static_cast<std::size_t>(k / 2);
      const double x = sample_time - far_end.start;
      const long n = std::lround((x - result.eyes.slicer[j].centre) / period);
      const double u = x - static_cast<double>(n) * period;
      low_time[j] = std::min(low_time[j], u);
      high_time[j] = std::max(high_time[j], u);
      if (!any_bit_seen) { first_bit_seen = n; any_bit_seen = true; }
      last_bit_seen = std::max(last_bit_seen, n);
      if (k == 0) {
        latency_sum += clock_edge - (far_end.start + static_cast<double>(n) * period);
        ++latency_count;
      }
    }
    next_crossing = ring.time_of(static_cast<double>(crossing) / 8.0);

    if (k != 0) return;
    if ((cycle & 1) == 0) {
      top->ck2 = 1;
      eval(t);
      top->ck4 = top->ck4 ? 0 : 1;
      eval(t);
      if (top->ck4) {
        ck4_rise_cycle = cycle;
        if (released) on_word(t, cycle);
      }
    } else {
      top->ck2 = 0;
      eval(t);
      // the last complete pair of cycles, earlier cycle first
      const auto& early = decisions[static_cast<std::size_t>((cycle - 3) & 3)];
      const auto& late = decisions[static_cast<std::size_t>((cycle - 2) & 3)];
      unsigned d = 0, e = 0;
      for (int i = 0; i < 4; ++i) {
        d |= static_cast<unsigned>(early[static_cast<std::size_t>(2 * i)]) << i;
        d |= static_cast<unsigned>(late[static_cast<std::size_t>(2 * i)]) << (i + 4);
        e |= static_cast<unsigned>(early[static_cast<std::size_t>(2 * i + 1)]) << i;
        e |= static_cast<unsigned>(late[static_cast<std::size_t>(2 * i + 1)]) << (i + 4);
      }
      top->d8 = static_cast<CData>(d);
      top->e8 = static_cast<CData>(e);
      eval(t);
    }
  };

  // ============================================================ event loop
  long words_after_data = 0;
  while (!finished) {
    const double t_release = released ? infinite_time : reset_hold;
    const double t_cal = cal_pending ? cal_time : infinite_time;
    now = std::min({next_crossing, next_reference, t_release, t_cal});
    if (released && release_time(now) > options.time_limit) break;

    if (now == t_release) {
      released = true;
      top->rst_n = 1;
      eval(now);
    } else if (now == t_cal) {
      cal_pending = false;
      top->cal_q = static_cast<CData>(cal_value);
      eval(now);
    } else if (now == next_reference) {
      top->refclk = top->refclk ? 0 : 1;
      next_reference += reference_half_period;
      eval(now);
    } else {
      const long words_before = state.words;
      on_crossing(now);
      if (state.words != words_before) {
        if (result.data_start >= 0 && release_time(now) > result.data_start) {
          ++words_after_data;
          if (state.lock && result.words_to_lock < 0) result.words_to_lock = words_after_data;
        }
        if (options.stop && options.stop(state)) break;
      }
    }
  }
  state.time = release_time(now);
  if (trace && (std::ferror(trace) || std::fclose(trace_file.release()) != 0))
    throw Error(options.trace_path + ": write failed");

  // codes at the end when never ready
  if (!state.ready && result.train_time < 0) {
    result.term = last.term;
    result.band = last.band;
    result.fine = last.fine;
    result.tap0 = last.tap0;
    result.tap1 = last.tap1;
    result.tap2 = last.tap2;
    result.gsel = last.gsel;
    result.tap_fail = last.tap_fail;
    result.tap_edge = last.tap_edge;
  }
  result.state.cal_done = last.cal_done;
  result.state.cal_timeout = last.cal_timeout;
  result.state.fll_done = last.fll_done;
  result.state.fll_timeout = last.fll_timeout;
  result.state.lock = last.lock;
  result.state.no_signal = last.no_signal;
  result.state.tap_done = last.tap_done;
  result.lock_lost = (host_read(*top, register_status) >> 15) & 1;
  const int monitor = host_read(*top, register_monitor);
  result.frequency_miss = (monitor >> 15) & 1;
  result.monitor_count = monitor & 0xfff;

  // ------------------------------------------------- errors after ready
  if (finished && any_bit_seen) {
    const long from = first_bit_seen - 256, to = last_bit_seen + 256;
    std::vector<std::uint8_t> sent;
    sent.reserve(static_cast<std::size_t>(to - from + 1));
    for (long n = from; n <= to; ++n) sent.push_back(far_end.bit(n));
    measure::AlignOptions align;
    align.max_error_rate = 0.25;
    const auto a = measure::align_bits(received, sent, align);
    result.bits = static_cast<long>(a.bits);
    result.errors = static_cast<long>(a.errors);
    result.aligned = a.aligned;
    result.alignment_offset = a.offset + from;

    // margins: each data slicer's samples against its bathtubs
    result.sampled_low = low_time;
    result.sampled_high = high_time;
    set_margins(result);
    const double spread = high_time[0] - low_time[0];
    result.dither_uipp = spread / period;
    if (latency_count) result.start_latency = latency_sum / static_cast<double>(latency_count);
  }
  return result;
}

}  // namespace link_model
