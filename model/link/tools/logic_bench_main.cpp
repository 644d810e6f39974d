// =============================================================================
// logic_bench_main.cpp    self-checking logic bench, loops closed
// =============================================================================
#include <algorithm>
#include <atomic>
#include <cstdarg>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <thread>
#include <vector>

#include "arguments.hpp"
#include "link/link.hpp"

using namespace link_model;

static const char* usage_text =
    "usage: logic_bench --params DIR [--jobs N] [--only PREFIX]\n"
    "Prints one line a case, then 'failures = N' and 'cases = N'. Exit 0 when\n"
    "the bench ran (failures are judged by the row), 1 when it could not run.\n";

namespace {

// ---------------------------------------------------------------- limits
constexpr double train_limit = 300e-6;       // s, reset to ready
constexpr long bench_bits = 100000;          // compared after ready
constexpr long lock_word_limit = 9;          // PRBS7 at any word offset
constexpr double common_mode_hold = 32e-6;   // s of cm_fast before calibration
constexpr double silent_watch = 20e-6;       // s after no_signal
constexpr double ring_miss = 0.16;           // ring's miss of 500 MHz
constexpr double far_end_miss_ppm = 10000;   // far end outside its 300 ppm
constexpr long hold_bits = 1000000;          // clean run, lock held
constexpr double silence_after = 2e-6;       // s after ready, line silent
constexpr double lost_watch = 5e-6;          // s after the line falls silent

// one case and its line
struct Case {
  std::string name;
  std::function<std::string(bool&)> run;     // returns the line's details
};

// printf to a string
std::string format(const char* f, ...) __attribute__((format(printf, 1, 2)));
std::string format(const char* f, ...) {
  char buffer[512];
  va_list list;
  va_start(list, f);
  std::vsnprintf(buffer, sizeof buffer, f, list);
  va_end(list);
  return buffer;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    const auto given = arguments::parse(argc, argv, 1, {"params", "jobs", "only"}, {}, usage_text);
    const Params params = read_params(given.text("params"));
    const long jobs = given.integer("jobs", 1);
    if (jobs < 1 || jobs > 2) throw Error("--jobs must be 1 or 2");
    const std::string only = given.text("only", "");
    const PulseSource long_source(params, Channel::long_channel);
    const PulseSource short_source(params, Channel::short_channel);
    auto source_of = [&](Channel c) { return c == Channel::long_channel ? &long_source : &short_source; };

    std::vector<Case> cases;

    // ------------------------------------------------------ training runs
    for (const Channel channel : {Channel::long_channel, Channel::short_channel})
      for (const double ppm : {300.0, -300.0}) {
        const std::string name = std::string("train_") +
            (channel == Channel::long_channel ? "long" : "short") +
            (ppm > 0 ? "_plus300" : "_minus300");
        cases.push_back({name, [&, channel, ppm](bool& pass) {
          RunOptions run;
          run.channel = channel;
          run.ppm = ppm;
          run.bits = bench_bits;
          run.seed = 7;
          run.time_limit = 1e-3;
          run.source = source_of(channel);
          const RunResult outcome = run_link(params, run);
          const bool hold_ok = outcome.cm_fast_time >= common_mode_hold &&
                               outcome.first_cal_clock >= outcome.cm_fast_time;
          pass = outcome.state.ready && outcome.train_time <= train_limit && outcome.errors == 0 &&
                 outcome.aligned && outcome.bits >= bench_bits && outcome.prbs_errors == 0 && hold_ok &&
                 !outcome.tap_fail && !outcome.state.cal_timeout && !outcome.state.fll_timeout;
          return format("train_us %.1f  errors %ld  bits %ld  prbs_errors %ld  cm_fast_us %.2f  "
                        "first_cal_clk_us %.2f  term %d band %d fine %d tap1 %d",
                        1e6 * outcome.train_time, outcome.errors, outcome.bits, outcome.prbs_errors,
                        1e6 * outcome.cm_fast_time, 1e6 * outcome.first_cal_clock, outcome.term, outcome.band,
                        outcome.fine, outcome.tap1);
        }});
      }

    // ------------------------------------- reference resistor out of range
    for (const Calibration calibration : {Calibration::stuck_high, Calibration::stuck_low}) {
      const bool high = calibration == Calibration::stuck_high;
      cases.push_back({high ? "cal_timeout_q_high" : "cal_timeout_q_low",
                       [&, calibration, high](bool& pass) {
        RunOptions run;
        run.calibration = calibration;
        run.seed = 3;
        run.bits = 0;
        run.time_limit = 150e-6;
        run.source = &long_source;
        run.stop = [](const LinkState& s) { return s.cal_done; };
        const RunResult outcome = run_link(params, run);
        const int end_code = high ? 31 : 0;
        pass = outcome.state.cal_done && outcome.state.cal_timeout && outcome.term == end_code;
        return format("cal_done %d  cal_timeout %d  term %d (end code %d)  at_us %.1f",
                      outcome.state.cal_done, outcome.state.cal_timeout, outcome.term, end_code,
                      1e6 * outcome.state.time);
      }});
    }

    // ----------------------------------------------------- silent line
    // every offset sign pattern
    for (int pattern = 0; pattern < 256; ++pattern) {
      cases.push_back({format("silent_signs_%03d", pattern), [&, pattern](bool& pass) {
        RunOptions run;
        run.silent = true;
        run.seed = 11;
        run.bits = 0;
        run.time_limit = 300e-6;
        run.source = &long_source;
        std::array<double, 8> offsets{};
        const double size = std::max(1e-3, params.slicer_sigma);
        for (int k = 0; k < 8; ++k) offsets[static_cast<std::size_t>(k)] = ((pattern >> k) & 1) ? size : -size;
        run.offsets = offsets;
        run.stop = [](const LinkState& s) {
          return s.no_signal_time >= 0 && s.time > s.no_signal_time + silent_watch;
        };
        const RunResult outcome = run_link(params, run);
        pass = !outcome.lock_ever && outcome.state.no_signal && !outcome.state.ready;
        return format("lock_seen %d  no_signal %d  ready %d  to_us %.1f", outcome.lock_ever,
                      outcome.state.no_signal, outcome.state.ready, 1e6 * outcome.state.time);
      }});
    }

    // -------------------------------------------- PRBS7 at each word offset
    // idle until the phase loop
    for (int offset = 0; offset < 16; ++offset) {
      cases.push_back({format("prbs7_word_offset_%02d", offset), [&, offset](bool& pass) {
        RunOptions run;
        run.idle_until_loop = true;
        run.pattern_offset = offset;
        run.ppm = 300;
        run.seed = 5;
        run.bits = 0;
        run.time_limit = 300e-6;
        run.source = &long_source;
        run.stop = [](const LinkState& s) { return s.lock; };
        const RunResult outcome = run_link(params, run);
        pass = outcome.words_to_lock >= 1 && outcome.words_to_lock <= lock_word_limit;
        return format("words_to_lock %ld (limit %ld)  data_start_us %.2f", outcome.words_to_lock,
                      lock_word_limit, 1e6 * outcome.data_start);
      }});
    }

    // ------------------------------------------------- ring off frequency
    // table scaled past reach
    double top = 0, bottom = 1e300;
    for (const auto& band : params.ring)
      for (const double f : band.frequency) {
        top = std::max(top, f);
        bottom = std::min(bottom, f);
      }
    for (const bool short_of : {true, false}) {
      const double rate = 0.25 / params.ui;   // ring at four bits a cycle
      const double scale = short_of ? (1.0 - ring_miss) * rate / top : (1.0 + ring_miss) * rate / bottom;
      cases.push_back({short_of ? "ring_16_percent_short" : "ring_16_percent_fast",
                       [&, scale](bool& pass) {
        Params shifted = params;
        for (auto& band : shifted.ring)
          for (double& f : band.frequency) f *= scale;
        RunOptions run;
        run.ppm = 300;
        run.seed = 13;
        run.bits = 0;
        run.time_limit = train_limit;
        run.source = &long_source;
        const RunResult outcome = run_link(shifted, run);
        pass = !outcome.lock_ever && !outcome.state.ready && outcome.state.fll_timeout;
        return format("lock_seen %d  fll_timeout %d  no_signal %d  ready %d  band %d fine %d  ring_mhz %.1f",
                      outcome.lock_ever, outcome.state.fll_timeout, outcome.state.no_signal,
                      outcome.state.ready, outcome.band, outcome.fine,
                      1e-6 * shifted.ring_frequency(outcome.band, outcome.fine));
      }});
    }

    // ------------------------------------------- far end off its 300 ppm
    // far end 1 % fast
    cases.push_back({"far_end_1_percent_fast", [&](bool& pass) {
      RunOptions run;
      run.ppm = far_end_miss_ppm;
      run.seed = 17;
      run.bits = 0;
      run.time_limit = train_limit;
      run.source = &long_source;
      const RunResult outcome = run_link(params, run);
      pass = !outcome.state.lock && outcome.frequency_miss;
      return format("lock %d  lock_seen %d  lock_lost %d  frequency_miss %d  monitor_count %d  fine %d",
                    outcome.state.lock, outcome.lock_ever, outcome.lock_lost, outcome.frequency_miss,
                    outcome.monitor_count, outcome.fine);
    }});

    // ----------------------------------------------------- lock held
    // every PRBS7 word offset
    for (const Channel channel : {Channel::long_channel, Channel::short_channel})
      for (const bool long_sequence : {false, true})
        for (const double ppm : {300.0, -300.0}) {
          const std::string name = std::string("hold_") +
              (channel == Channel::long_channel ? "long" : "short") +
              (long_sequence ? "_prbs31" : "_prbs7") + (ppm > 0 ? "_plus300" : "_minus300");
          cases.push_back({name, [&, channel, long_sequence, ppm](bool& pass) {
            RunOptions run;
            run.channel = channel;
            run.ppm = ppm;
            run.long_sequence = long_sequence;
            run.bits = hold_bits;
            run.seed = 19;
            run.time_limit = train_limit + 1.2 * static_cast<double>(hold_bits) * params.ui;
            run.source = source_of(channel);
            const RunResult outcome = run_link(params, run);
            pass = outcome.state.ready && outcome.state.lock && outcome.lock_falls_ready == 0 &&
                   !outcome.lock_lost && outcome.errors == 0 && outcome.bits >= hold_bits &&
                   outcome.prbs_errors == 0;
              return format("lock %d  lock_falls %ld (after ready %ld)  lock_lost %d  errors %ld  bits %ld  "
                          "prbs_errors %ld  monitor_count %d",
                          outcome.state.lock, outcome.lock_falls, outcome.lock_falls_ready, outcome.lock_lost,
                          outcome.errors,
                          outcome.bits, outcome.prbs_errors, outcome.monitor_count);
          }});
        }

    // ------------------------------------------------ line lost after lock
    for (const Channel channel : {Channel::long_channel, Channel::short_channel}) {
      const std::string name = std::string("silent_after_lock_") +
          (channel == Channel::long_channel ? "long" : "short");
      cases.push_back({name, [&, channel](bool& pass) {
        RunOptions run;
        run.channel = channel;
        run.ppm = 300;
        run.seed = 23;
        run.bits = 0;
        run.silence_after_ready = silence_after;
        run.time_limit = 1e-3;
        run.source = source_of(channel);
        run.stop = [](const LinkState& s) { return s.silent_time >= 0 && s.time > s.silent_time + lost_watch; };
        const RunResult outcome = run_link(params, run);
        pass = outcome.state.ready && outcome.state.silent_time >= 0 && !outcome.state.lock &&
               outcome.lock_falls_ready >= 1 && outcome.lock_lost;
        return format("lock %d  lock_falls_after_ready %ld  lock_lost %d  silent_at_us %.2f",
                      outcome.state.lock, outcome.lock_falls_ready, outcome.lock_lost,
                      1e6 * outcome.state.silent_time);
      }});
    }

    // ---------------------------------------------------------- run them
    // cases selected
    std::vector<std::size_t> selected;
    for (std::size_t i = 0; i < cases.size(); ++i)
      if (only.empty() || cases[i].name.rfind(only, 0) == 0) selected.push_back(i);
    if (selected.empty()) throw Error("no case starts with '" + only + "'");

    // one or two workers
    std::vector<std::string> lines(cases.size());
    std::vector<int> passed(cases.size(), 0);
    std::vector<std::string> crashes(cases.size());
    std::atomic<std::size_t> next{0};
    auto worker = [&] {
      for (std::size_t i; (i = next++) < selected.size();) {
        const std::size_t c = selected[i];
        bool pass = false;
        try {
          lines[c] = cases[c].run(pass);
        } catch (const std::exception& e) {
          crashes[c] = e.what();
        }
        passed[c] = pass;
      }
    };
    std::vector<std::thread> threads;
    for (long j = 1; j < jobs; ++j) threads.emplace_back(worker);
    worker();
    for (auto& t : threads) t.join();

    for (std::size_t c : selected)
      if (!crashes[c].empty()) throw Error("case " + cases[c].name + " could not run: " + crashes[c]);

    // case lines and counts
    int failures = 0;
    for (std::size_t c : selected) {
      std::printf("case %-28s %s  %s\n", cases[c].name.c_str(), passed[c] ? "pass" : "FAIL",
                  lines[c].c_str());
      if (!passed[c]) ++failures;
    }
    if (failures) {
      std::printf("missed:");
      for (std::size_t c : selected)
        if (!passed[c]) std::printf(" %s", cases[c].name.c_str());
      std::printf("\n");
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %zu\n", selected.size());
    return 0;
  } catch (const std::exception& e) {
    std::fprintf(stderr, "logic_bench: error: %s\n", e.what());
    return 1;
  }
}
