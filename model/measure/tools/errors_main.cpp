// =============================================================================
// errors_main.cpp    received bits against sent, best alignment
// =============================================================================
#include <cstdio>

#include "cli.hpp"
#include "measure/align.hpp"

static const char* kUsage =
    "usage: errors --rx FILE --tx FILE [options]\n"
    "  --rx FILE         received bits, '0'/'1'\n"
    "  --tx FILE         sent bits, '0'/'1'\n"
    "  --skip K          leave the first K received bits out [0]\n"
    "  --offset-min N    search sent index - received index from N ...\n"
    "  --offset-max N    ... to N [every offset that fits]\n"
    "  --expect N        preferred offset when several tie [0]\n"
    "  --min-bits N      least overlap [every received bit after the skip]\n"
    "prints: bits, errors, offset, aligned (1/0). Exit 2, with a message,\n"
    "when no alignment has fewer than 25 % errors.\n";

// ------------------------------------------------------------------ command
int main(int argc, char** argv) {
  return cli::run("errors", [&] {
    const cli::Args a(argc, argv,
                      {"rx", "tx", "skip", "offset-min", "offset-max", "expect",
                       "min-bits"},
                      kUsage);
    const auto rx = measure::read_bits(a.str("rx"));
    const auto tx = measure::read_bits(a.str("tx"));
    measure::AlignOptions o;
    const long skip = a.integer("skip", 0);
    const long min_bits = a.integer("min-bits", 0);
    if (skip < 0 || min_bits < 0)
      throw measure::Error("--skip and --min-bits must be 0 or more");
    o.skip = static_cast<std::size_t>(skip);
    o.min_bits = static_cast<std::size_t>(min_bits);
    if (a.has("offset-min") != a.has("offset-max"))
      throw measure::Error("give both --offset-min and --offset-max");
    if (a.has("offset-min")) {
      o.whole = false;
      o.offset_min = a.integer("offset-min", 0);
      o.offset_max = a.integer("offset-max", 0);
    }
    o.expect = a.integer("expect", 0);
    // figures, exit 2 unaligned
    const auto r = measure::align_bits(rx, tx, o);
    std::printf("bits = %zu\n", r.bits);
    std::printf("errors = %zu\n", r.errors);
    std::printf("offset = %ld\n", r.offset);
    std::printf("aligned = %d\n", r.aligned ? 1 : 0);
    if (!r.aligned) {
      std::fprintf(stderr,
                   "errors: no alignment better than 25 %% errors (best: %zu "
                   "of %zu at offset %ld)\n",
                   r.errors, r.bits, r.offset);
      return 2;
    }
    return 0;
  });
}
