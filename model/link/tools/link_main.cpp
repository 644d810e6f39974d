// =============================================================================
// link_main.cpp    link model tool for training, drift, eyes, scans, pulses
// =============================================================================
#include <cmath>
#include <cstdio>
#include <ctime>
#include <memory>
#include <string>

#include "arguments.hpp"
#include "link/drift.hpp"
#include "link/link.hpp"
#include "link/pulse.hpp"
#include "link/signal.hpp"
#include "link/static_eye.hpp"
#include "link/statistical_eye.hpp"
#include "measure/io.hpp"

using namespace link_model;

static const char* usage_text =
    "usage: link train   --params DIR --channel long|short --ppm PPM --bits N --seed N\n"
    "                    [--trace FILE] [--bathtub FILE] [--rext-out-of-range]\n"
    "                    [--nominal-edges] [--time-limit-us T]\n"
    "       link eye     --params DIR --channel long|short --tap0 A --tap1 B --tap2 C --gsel G\n"
    "       link tapscan --params DIR --channel long|short --tap0 A --tap2 C --gsel G\n"
    "                    [--low L --high H]\n"
    "       link pulse   --params DIR --channel long|short --tap0 A --tap1 B --tap2 C --gsel G\n"
    "                    --out FILE [--compare WRDATA]\n"
    "       link drift   --params DIR --to DIR --channel long|short --ppm PPM --seed N\n"
    "                    [--steps N] [--step-bits N] [--hold-bits N] [--trace FILE]\n"
    "eye, tapscan and pulse also read a front-end folder (no ring or comparator\n"
    "table). Prints 'name = value' lines. Exit 0 measured, 1 could not run (train: or\n"
    "compared fewer bits than asked), 2 train ran but the logic never reached\n"
    "ready (train, drift). Eyes and margins at 1e-12 named 'random' or with no\n"
    "pattern come from random data's statistical eye; those named prbs7, and\n"
    "eye's eye_height_mv and eye_width_ui, from the PRBS7 pattern eye. train's\n"
    "--bathtub writes the bathtub curves that its margins are read from.\n";

namespace {

Channel channel_of(const arguments::Parsed& given) {
  const std::string c = given.text("channel");
  if (c == "long") return Channel::long_channel;
  if (c == "short") return Channel::short_channel;
  throw Error("--channel must be long or short, not '" + c + "'");
}

TapCodes codes_of(const arguments::Parsed& given, const Params& p, bool with_tap1) {
  TapCodes c;
  c.tap0 = static_cast<int>(given.integer("tap0", 0, p.tap_full[0]));
  c.tap1 = with_tap1 ? static_cast<int>(given.integer("tap1", 0, p.tap_full[1])) : 0;
  c.tap2 = static_cast<int>(given.integer("tap2", 0, p.tap_full[2]));
  c.gsel = static_cast<int>(given.integer("gsel", 0, 1));
  return c;
}

void print(const char* name, double v, const char* format = "%.6g") {
  std::printf("%s = ", name);
  if (std::isnan(v)) std::printf("nan");
  else std::printf(format, v);
  std::printf("\n");
}

// Random data's eye at 1e-12 over a UI and a half round a centre, no
// threshold or jitter.
StatisticalEye random_eye(const Pulse& pulse, double period, double centre) {
  StatisticalEyeOptions o;
  o.from = centre - 0.75 * period;
  o.to = centre + 0.75 * period;
  o.error_rate = margin_error_rate;
  o.jitter = 0;
  return statistical_eye(pulse, period, o);
}

// ------------------------------------------------------------------ train
int train(int argc, char** argv) {
  const auto given = arguments::parse(argc, argv, 2,
      {"params", "channel", "ppm", "bits", "seed", "trace", "bathtub", "time-limit-us"},
      {"rext-out-of-range", "nominal-edges"}, usage_text);
  const Params params = read_params(given.text("params"));
  RunOptions run;
  run.channel = channel_of(given);
  run.ppm = given.number("ppm");
  if (std::fabs(run.ppm) > 2000) throw Error("--ppm beyond 2000 is outside the model's use");
  run.bits = given.integer("bits", 1, 100000000);
  run.seed = static_cast<std::uint64_t>(given.integer("seed", 0, 1L << 40));
  run.calibration = given.flag("rext-out-of-range") ? Calibration::stuck_high : Calibration::normal;
  run.trace_path = given.text("trace", "");
  char title[512];
  std::snprintf(title, sizeof title, "link train, %s, %s channel, %+g ppm, seed %ld%s",
                params.folder.c_str(), given.text("channel").c_str(), run.ppm,
                given.integer("seed"), given.flag("rext-out-of-range") ? ", reference resistor out of range" : "");
  run.trace_title = title;
  // the clock edges at their nominal crossings, without the drawn mismatch
  if (given.flag("nominal-edges")) run.edges = params.edge_offset;
  // a cap on the simulated time, below what the bits need, makes the run fail
  run.time_limit = given.has("time-limit-us") ? 1e-6 * given.number("time-limit-us")
                                              : time_limit_for(run.bits, params.ui);

  // bathtub file, opened before the run so that a bad path fails early
  const std::string bathtub_path = given.text("bathtub", "");
  std::unique_ptr<std::FILE, int (*)(std::FILE*)> bathtub_file(nullptr, &std::fclose);
  if (!bathtub_path.empty()) {
    bathtub_file.reset(std::fopen(bathtub_path.c_str(), "w"));
    if (!bathtub_file) throw Error(bathtub_path + ": cannot write");
  }

  const std::clock_t cpu0 = std::clock();
  const RunResult outcome = run_link(params, run);
  const double cpu = static_cast<double>(std::clock() - cpu0) / CLOCKS_PER_SEC;
  if (outcome.state.ready) require_bits(outcome, run.bits);

  if (bathtub_file) {
    // without a trained state and its samples the file is left empty
    if (outcome.train_time < 0) {
      std::fprintf(stderr, "link: %s: left empty, the logic never reached ready\n", bathtub_path.c_str());
    } else if (outcome.bits == 0) {
      std::fprintf(stderr, "link: %s: left empty, no bits compared after ready\n", bathtub_path.c_str());
    } else {
      char edges[128];
      if (given.flag("nominal-edges"))
        std::snprintf(edges, sizeof edges, "at their nominal crossings");
      else
        std::snprintf(edges, sizeof edges, "drawn at %g ps sigma, seed %ld",
                      1e12 * params.edge_sigma, static_cast<long>(params.edge_seed));
      write_bathtub(bathtub_file.get(), title, edges, outcome);
    }
    if (std::ferror(bathtub_file.get()) || std::fclose(bathtub_file.release()) != 0)
      throw Error(bathtub_path + ": write failed");
  }

  print("ready", outcome.state.ready ? 1 : 0);
  print("train_us", outcome.train_time >= 0 ? 1e6 * outcome.train_time : NAN, "%.3f");
  print("errors", outcome.errors >= 0 ? static_cast<double>(outcome.errors) : NAN, "%.0f");
  print("bits", static_cast<double>(outcome.bits), "%.0f");
  print("prbs_errors", outcome.prbs_errors >= 0 ? static_cast<double>(outcome.prbs_errors) : NAN, "%.0f");
  // the checker counts a wrong bit up to three times (itself and the two
  // bits it predicts), and saturates at 65535
  const bool agree = outcome.errors >= 0 && outcome.prbs_errors >= 0 &&
                     (outcome.errors == 0 ? outcome.prbs_errors == 0
                                    : (outcome.prbs_errors >= outcome.errors &&
                                       (outcome.prbs_errors <= 3 * outcome.errors || outcome.prbs_errors == 65535)));
  print("errors_agree", agree ? 1 : 0);
  print("margin_ui", outcome.margin_ui, "%.4f");
  print("margin_prbs7_ui", outcome.margin_prbs7_ui, "%.4f");
  print("margin_rj_ps", 1e12 * margin_jitter, "%g");
  print("margin_bits", static_cast<double>(outcome.bits), "%.0f");
  print("bathtub_ui", outcome.bathtub_ui, "%.4f");
  print("bathtub_prbs7_ui", outcome.bathtub_prbs7_ui, "%.4f");
  print("eye_random_mv", outcome.eye_random_mv, "%.3f");
  print("eye_prbs7_mv", outcome.eye_prbs7_mv, "%.3f");
  print("edge_sigma_ps", given.flag("nominal-edges") ? 0.0 : 1e12 * params.edge_sigma, "%g");
  print("edge_seed", static_cast<double>(params.edge_seed), "%.0f");
  print("term", outcome.term);
  print("band", outcome.band);
  print("fine", outcome.fine);
  print("integral", static_cast<double>(outcome.integral), "%.0f");
  print("tap0", outcome.tap0);
  print("tap1", outcome.tap1);
  print("tap2", outcome.tap2);
  print("gsel", outcome.gsel);
  print("tap1_low", outcome.found_low);
  print("tap1_high", outcome.found_high);
  print("lock_words", static_cast<double>(outcome.lock_words), "%.0f");
  print("start_latency_s", outcome.start_latency, "%.6e");
  print("dither_uipp", outcome.dither_uipp, "%.4f");
  print("fine_min", outcome.fine_min);
  print("fine_max", outcome.fine_max);
  print("cal_timeout", outcome.state.cal_timeout);
  print("fll_timeout", outcome.state.fll_timeout);
  print("no_signal", outcome.state.no_signal);
  print("tap_fail", outcome.tap_fail);
  print("tap_edge", outcome.tap_edge);
  print("cpu_s", cpu, "%.2f");
  return outcome.state.ready ? 0 : 2;
}

// -------------------------------------------------------------------- eye
int eye(int argc, char** argv) {
  const auto given = arguments::parse(argc, argv, 2,
      {"params", "channel", "tap0", "tap1", "tap2", "gsel"}, {}, usage_text);
  const Params params = read_params(given.text("params"), Scope::front_end);
  const PulseSource source(params, channel_of(given));
  const Pulse pulse = source.pulse(codes_of(given, params, true));
  const auto e = pattern_eye(pattern_wave(pulse, params.ui));
  const StatisticalEye random = random_eye(pulse, params.ui, e.t_bit0);
  print("eye_height_mv", 1e3 * e.height_v, "%.3f");
  print("eye_width_ui", e.width_ui, "%.4f");
  print("eye_centre_s", e.t_bit0, "%.6e");
  print("eye_random_mv", 1e3 * random.best_height, "%.3f");
  print("eye_random_width_ui", random.width / params.ui, "%.4f");
  print("eye_random_centre_s", random.best_time, "%.6e");
  print("pulse_peak_mv", 1e3 * pulse.peak(), "%.3f");
  print("pulse_peak_time_s", pulse.peak_time(), "%.6e");
  print("eye_bits", static_cast<double>(e.bits), "%.0f");
  return 0;
}

// ---------------------------------------------------------------- tapscan
// The tap search's rule on the model's static eye: a code is error-free
// when each data slicer, at the phase where an Alexander loop puts the
// edges (median crossing), sees every pattern on the right side of its
// own offset; the centre of the longest error-free run, upper middle on an
// even length, first run on a tie.
int tapscan(int argc, char** argv) {
  const auto given = arguments::parse(argc, argv, 2,
      {"params", "channel", "tap0", "tap2", "gsel", "low", "high"}, {}, usage_text);
  const Params params = read_params(given.text("params"), Scope::front_end);
  const PulseSource source(params, channel_of(given));
  TapCodes codes = codes_of(given, params, false);
  const int low = static_cast<int>(given.integer("low", 0));
  const int high = static_cast<int>(given.integer("high", params.tap_full[1]));
  if (low < 0 || high > params.tap_full[1] || low > high)
    throw Error("--low and --high must satisfy 0 <= low <= high <= tap1_full");
  const auto offsets = draw_offsets(params);
  const auto edges = draw_edges(params);
  double edge_mean = 0;
  for (int i = 0; i < 4; ++i) edge_mean += edges[static_cast<std::size_t>(2 * i + 1)] / 4;

  std::vector<double> height(32, NAN);
  std::vector<int> clean(32, 0);
  for (int c = low; c <= high; ++c) {
    codes.tap1 = c;
    const PatternWave wave = pattern_wave(source.pulse(codes), params.ui);
    const auto e = pattern_eye(wave);
    const double crossing = median_crossing(wave, e);
    bool ok = true;
    for (int j = 0; j < 4; ++j) {
      const double time = e.t_bit0 + crossing +
                          edges[static_cast<std::size_t>(2 * j)] - edge_mean;
      double min1, max0;
      eye_at(e, params.ui, time, min1, max0);
      const double threshold = offsets[static_cast<std::size_t>(2 * j)];
      if (!(min1 > threshold && max0 < threshold)) ok = false;
    }
    height[static_cast<std::size_t>(c)] = e.height_v;
    clean[static_cast<std::size_t>(c)] = ok;
    char name[64];
    std::snprintf(name, sizeof name, "tap1_%02d_eye_mv", c);
    print(name, 1e3 * e.height_v, "%.3f");
    std::snprintf(name, sizeof name, "tap1_%02d_width_ui", c);
    print(name, e.width_ui, "%.4f");
    std::snprintf(name, sizeof name, "tap1_%02d_error_free", c);
    print(name, ok);
  }

  int best_start = -1, best_length = 0, run_start = -1, run_length = 0;
  for (int c = low; c <= high; ++c) {
    if (clean[static_cast<std::size_t>(c)]) {
      if (run_length == 0) run_start = c;
      ++run_length;
      if (run_length > best_length) { best_length = run_length; best_start = run_start; }
    } else {
      run_length = 0;
    }
  }
  int best = low;
  for (int c = low; c <= high; ++c)
    if (height[static_cast<std::size_t>(c)] > height[static_cast<std::size_t>(best)]) best = c;
  print("tap1_best", best);
  print("eye_best_mv", 1e3 * height[static_cast<std::size_t>(best)], "%.3f");
  auto random_at = [&](int tap1) {
    codes.tap1 = tap1;
    const Pulse p = source.pulse(codes);
    const auto e = pattern_eye(pattern_wave(p, params.ui));
    return 1e3 * random_eye(p, params.ui, e.t_bit0).best_height;
  };
  print("eye_best_random_mv", random_at(best), "%.3f");
  if (best_length == 0) {
    print("error_free_low", NAN);
    print("error_free_high", NAN);
    print("tap1_chosen", NAN);
    print("tap_fail", 1);
    return 0;
  }
  const int end = best_start + best_length - 1;
  const int chosen = best_start + best_length / 2;
  const double ratio = height[static_cast<std::size_t>(chosen)] / height[static_cast<std::size_t>(best)];
  print("error_free_low", best_start);
  print("error_free_high", end);
  print("tap1_chosen", chosen);
  print("eye_chosen_mv", 1e3 * height[static_cast<std::size_t>(chosen)], "%.3f");
  print("eye_chosen_random_mv", random_at(chosen), "%.3f");
  print("chosen_over_best", ratio, "%.4f");
  print("chosen_within_90pct", ratio >= 0.9 ? 1 : 0);
  print("tap_edge", (best_start == low || end == high) ? 1 : 0);
  print("tap_fail", 0);
  return 0;
}

// ------------------------------------------------------------------ pulse
int pulse(int argc, char** argv) {
  const auto given = arguments::parse(argc, argv, 2,
      {"params", "channel", "tap0", "tap1", "tap2", "gsel", "out", "compare"}, {}, usage_text);
  const Params params = read_params(given.text("params"), Scope::front_end);
  const PulseSource source(params, channel_of(given));
  const Pulse p = source.pulse(codes_of(given, params, true));
  const std::string out = given.text("out");
  std::FILE* f = std::fopen(out.c_str(), "w");
  if (!f) throw Error(out + ": cannot write");
  std::fprintf(f, "# pulse at the slicer input, link model: %s, %s channel, "
               "tap0 %d tap1 %d tap2 %d gsel %d\n# time_s volts\n",
               params.folder.c_str(), given.text("channel").c_str(),
               static_cast<int>(given.integer("tap0")), static_cast<int>(given.integer("tap1")),
               static_cast<int>(given.integer("tap2")), static_cast<int>(given.integer("gsel")));
  for (std::size_t i = 0; i < p.v.size(); ++i)
    std::fprintf(f, "%.6e %.6e\n", p.start + p.step * static_cast<double>(i), p.v[i]);
  if (std::fclose(f) != 0) throw Error(out + ": write failed");
  print("pulse_peak_mv", 1e3 * p.peak(), "%.3f");
  print("pulse_peak_time_s", p.peak_time(), "%.6e");
  // 1: from the whole filter's steps; 0: from the taps' steps and the summer's load
  print("pulse_from_filter_steps", source.measured(codes_of(given, params, true)) ? 1.0 : 0.0, "%.0f");
  print("pulse_points", static_cast<double>(p.v.size()), "%.0f");

  // against a transistor pulse at the same codes (time, volts)
  if (given.has("compare")) {
    const auto table = measure::read_table(given.text("compare"));
    const auto other = measure::waveform_from_table(table, 0, 1);
    std::size_t best = 0;
    for (std::size_t i = 1; i < other.v.size(); ++i)
      if (other.v[i] > other.v[best]) best = i;
    const double time_error = p.peak_time() - other.t[best];
    const double peak_error = (p.peak() - other.v[best]) / other.v[best];
    print("compare_peak_mv", 1e3 * other.v[best], "%.3f");
    print("compare_peak_time_s", other.t[best], "%.6e");
    print("peak_time_error_ps", 1e12 * time_error, "%.2f");
    print("peak_error_pct", 100 * peak_error, "%.2f");
    print("pulse_agrees", (std::fabs(time_error) <= 10e-12 && std::fabs(peak_error) <= 0.05) ? 1 : 0);
  }
  return 0;
}


// ------------------------------------------------------------------ drift
// Trains on --params, then moves the ring's table to --to's in steps.
// held = 0 is a result, so the exit is 0 whenever the link trained.
int drift(int argc, char** argv) {
  const auto given = arguments::parse(argc, argv, 2,
      {"params", "to", "channel", "ppm", "seed", "steps", "step-bits", "hold-bits", "trace"}, {},
      usage_text);
  const Params start = read_params(given.text("params"));
  const Params end = read_model_text(given.text("to") + "/model.txt");
  DriftOptions run;
  run.channel = channel_of(given);
  run.ppm = given.number("ppm");
  if (std::fabs(run.ppm) > 2000) throw Error("--ppm beyond 2000 is outside the model's use");
  run.seed = static_cast<std::uint64_t>(given.integer("seed", 0, 1L << 40));
  run.min_steps = given.has("steps") ? static_cast<int>(given.integer("steps", 1, 100000)) : 40;
  run.step_bits = given.has("step-bits") ? given.integer("step-bits", 16, 10000000) : 4096;
  run.hold_bits = given.has("hold-bits") ? given.integer("hold-bits", 16, 10000000) : 65536;
  run.trace_path = given.text("trace", "");
  char title[768];
  std::snprintf(title, sizeof title, "link drift, %s to %s, %s channel, %+g ppm, seed %ld",
                start.folder.c_str(), given.text("to").c_str(), given.text("channel").c_str(),
                run.ppm, given.integer("seed"));
  run.trace_title = title;

  const std::clock_t cpu0 = std::clock();
  const DriftResult r = run_drift(start, end, run);
  const double cpu = static_cast<double>(std::clock() - cpu0) / CLOCKS_PER_SEC;

  print("ready", r.ready ? 1 : 0);
  print("train_us", r.train_time >= 0 ? 1e6 * r.train_time : NAN, "%.3f");
  print("band", r.band);
  print("fine_start", r.fine_start);
  print("fine_end", r.fine_end);
  print("fine_min", r.fine_min);
  print("fine_max", r.fine_max);
  print("needed_fine_start", r.needed_start, "%.1f");
  print("needed_fine_end", r.needed_end, "%.1f");
  print("in_range", r.in_range ? 1 : 0);
  print("spare_codes", r.spare_codes);
  print("spare_pct", r.spare_pct, "%.2f");
  print("drift_pct", r.drift_pct, "%.3f");
  print("lsb_ppm", r.lsb_ppm, "%.1f");
  print("steps", r.steps);
  print("step_ppm", r.step_ppm, "%.1f");
  print("lock_lost_words", static_cast<double>(r.lock_lost_words), "%.0f");
  print("ready_lost_words", static_cast<double>(r.ready_lost_words), "%.0f");
  print("errors", r.errors >= 0 ? static_cast<double>(r.errors) : NAN, "%.0f");
  print("prbs_errors", r.prbs_errors >= 0 ? static_cast<double>(r.prbs_errors) : NAN, "%.0f");
  print("bits", static_cast<double>(r.bits), "%.0f");
  print("phase_spread_ui", r.phase_spread_ui, "%.4f");
  print("slip", r.slip ? 1 : 0);
  print("margin_ui", r.margin_ui, "%.4f");
  print("held", r.held ? 1 : 0);
  print("cpu_s", cpu, "%.2f");
  return r.ready ? 0 : 2;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const std::string command = argc > 1 ? argv[1] : "";
    if (command == "train") return train(argc, argv);
    if (command == "eye") return eye(argc, argv);
    if (command == "tapscan") return tapscan(argc, argv);
    if (command == "pulse") return pulse(argc, argv);
    if (command == "drift") return drift(argc, argv);
    if (command == "-h" || command == "--help") {
      std::fputs(usage_text, stdout);
      return 0;
    }
    std::fputs(usage_text, stderr);
    return 1;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "link: error: %s\n", e.what());
    return 1;
  }
}
