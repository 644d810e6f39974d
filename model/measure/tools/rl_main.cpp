// =============================================================================
// rl_main.cpp    least return loss over a band
// =============================================================================
#include <cstdio>

#include "cli.hpp"
#include "measure/return_loss.hpp"

static const char* kUsage =
    "usage: rl [--z] FILE [options]\n"
    "  --z FILE     wrdata of Zin: f Re f Im (real(z) imag(z)) or f Re Im;\n"
    "               the file may also be given alone, without --z\n"
    "  --z0 OHM     reference impedance, differential [100]\n"
    "  --fmin HZ    band [10e6 ...\n"
    "  --fmax HZ    ... 1e9]\n"
    "prints: rl_min_db, rl_min_freq_hz, points\n";

// ------------------------------------------------------------------ command
int main(int argc, char** argv) {
  return cli::run("rl", [&] {
    const cli::Args a(argc, argv, {"z", "z0", "fmin", "fmax"}, kUsage, 1);
    if (a.has("z") == !a.positional.empty())
      throw measure::Error("give the impedance file once: rl FILE or rl --z FILE");
    const std::string zfile = a.has("z") ? a.str("z") : a.positional[0];
    const auto pts = measure::impedance_from_table(measure::read_table(zfile));
    const auto r = measure::min_return_loss(pts, a.num("z0", 100.0),
                                            a.num("fmin", 10e6),
                                            a.num("fmax", 1e9));
    std::printf("rl_min_db = %.3f\n", r.rl_min_db);
    std::printf("rl_min_freq_hz = %.6e\n", r.f_min_hz);
    std::printf("points = %zu\n", r.points);
    return 0;
  });
}
