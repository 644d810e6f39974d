// =============================================================================
// eye_main.cpp    eye height and width at a node
// =============================================================================
#include <cstdio>

#include "cli.hpp"
#include "measure/eye.hpp"

static const char* kUsage =
    "usage: eye --wave FILE --bits FILE --t0 S [options]\n"
    "  --wave FILE     ngspice wrdata table: time value [time value ...]\n"
    "  --bits FILE     sent bits, '0'/'1'; bit 0 is the earliest\n"
    "  --t0 S          first guess of the time bit 0 is centred at this node\n"
    "  --pair K        column pair K (from 0) holds time, value [0]\n"
    "  --minus-pair K  subtract pair K's value (the other side of the pair)\n"
    "  --ui S          unit interval [500e-12]\n"
    "  --from S        first time used [start of the waveform]\n"
    "  --to S          last time used [end of the waveform]\n"
    "  --lat-min N     latency search range, UI from t0 [-8]\n"
    "  --lat-max N     [8]\n"
    "  --phases N      grid points a UI, 64 or more [128]\n"
    "  --profile FILE  write phase_ui min1_mv max0_mv over one UI\n"
    "prints: bits, ones, zeros, latency_ui, phase_ui, t_bit0_s,\n"
    "        eye_height_mv, eye_width_ui\n";

// ------------------------------------------------------------------ command
int main(int argc, char** argv) {
  return cli::run("eye", [&] {
    const cli::Args a(argc, argv,
                      {"wave", "bits", "t0", "pair", "minus-pair", "ui", "from",
                       "to", "lat-min", "lat-max", "phases", "profile"},
                      kUsage);
    const auto tab = measure::read_table(a.str("wave"));
    // pair, less another
    const long pair = a.integer("pair", 0);
    if (pair < 0) throw measure::Error("--pair must be 0 or more");
    auto w = measure::waveform_from_table(tab, 2 * pair, 2 * pair + 1);
    if (a.has("minus-pair")) {
      const long mp = a.integer("minus-pair", 0);
      if (mp < 0 || mp == pair)
        throw measure::Error("--minus-pair must be another pair");
      w = measure::difference(
          w, measure::waveform_from_table(tab, 2 * mp, 2 * mp + 1));
    }
    const auto bits = measure::read_bits(a.str("bits"));

    // options and measurement
    measure::EyeOptions o;
    o.ui = a.num("ui", o.ui);
    o.t0 = a.num("t0");
    o.t_first = a.num("from", o.t_first);
    o.t_last = a.num("to", o.t_last);
    o.lat_min = a.integer("lat-min", o.lat_min);
    o.lat_max = a.integer("lat-max", o.lat_max);
    o.phases = static_cast<int>(a.integer("phases", o.phases));
    const auto r = measure::measure_eye(w, bits, o);

    // profile and figures
    if (a.has("profile")) {
      std::FILE* f = std::fopen(a.str("profile").c_str(), "w");
      if (!f) throw measure::Error(a.str("profile") + ": cannot write");
      std::fprintf(f, "phase_ui min1_mv max0_mv\n");
      for (const auto& p : r.profile)
        std::fprintf(f, "%.6f %.4f %.4f\n", p.phase_ui, 1e3 * p.min1,
                     1e3 * p.max0);
      if (std::fclose(f) != 0)
        throw measure::Error(a.str("profile") + ": write failed");
    }
    std::printf("bits = %zu\n", r.bits);
    std::printf("ones = %zu\n", r.ones);
    std::printf("zeros = %zu\n", r.zeros);
    std::printf("latency_ui = %ld\n", r.latency_ui);
    std::printf("phase_ui = %.4f\n", r.phase_ui);
    std::printf("t_bit0_s = %.6e\n", r.t_bit0);
    std::printf("eye_height_mv = %.3f\n", 1e3 * r.height_v);
    std::printf("eye_width_ui = %.4f\n", r.width_ui);
    return 0;
  });
}
