// =============================================================================
// align.cpp    best offset and error count
// =============================================================================
#include "measure/align.hpp"

#include <algorithm>
#include <string>

#include "measure/io.hpp"

namespace measure {
namespace {

// ------------------------------------------------------------- packed words
using Words = std::vector<std::uint64_t>;

Words pack(const std::vector<std::uint8_t>& b) {
  Words w(b.size() / 64 + 2, 0);
  for (std::size_t i = 0; i < b.size(); ++i)
    if (b[i]) w[i / 64] |= std::uint64_t{1} << (i % 64);
  return w;
}

// 64 bits from pos, zero past end
std::uint64_t window64(const Words& w, std::size_t pos) {
  const std::size_t q = pos / 64, r = pos % 64;
  std::uint64_t x = q < w.size() ? w[q] >> r : 0;
  if (r && q + 1 < w.size()) x |= w[q + 1] << (64 - r);
  return x;
}

int popcount64(std::uint64_t x) { return __builtin_popcountll(x); }

}  // namespace

// ---------------------------------------------------------------- alignment
AlignResult align_bits(const std::vector<std::uint8_t>& rx,
                       const std::vector<std::uint8_t>& tx,
                       const AlignOptions& o) {
  const long R = static_cast<long>(rx.size());
  const long S = static_cast<long>(tx.size());
  const long skip = static_cast<long>(o.skip);
  if (R == 0 || S == 0) throw Error("errors: an empty bit stream");
  if (skip >= R)
    throw Error("errors: skipping " + std::to_string(skip) + " of " +
                std::to_string(R) + " received bits leaves none");
  if (!(o.max_error_rate > 0 && o.max_error_rate <= 1))
    throw Error("errors: the error rate limit must be in (0, 1]");
  const long M = R - skip;
  const long need = o.min_bits ? static_cast<long>(o.min_bits) : M;
  if (need > M)
    throw Error("errors: " + std::to_string(need) + " bits asked for, " +
                std::to_string(M) + " received after the skip");

  // offsets with enough overlap
  long omin = -skip, omax = S - 1 - skip;
  if (!o.whole) {
    if (o.offset_min > o.offset_max) throw Error("errors: empty offset range");
    omin = std::max(omin, o.offset_min);
    omax = std::min(omax, o.offset_max);
  }
  auto overlap = [&](long off, long& lo, long& hi) {
    lo = std::max(skip, -off);
    hi = std::min(R, S - off);
    return std::max(0L, hi - lo);
  };
  std::vector<long> cand;
  for (long off = omin; off <= omax; ++off) {
    long lo, hi;
    if (overlap(off, lo, hi) >= need) cand.push_back(off);
  }
  if (cand.empty())
    throw Error("errors: no offset in the range compares " +
                std::to_string(need) + " bits (received " + std::to_string(R) +
                ", sent " + std::to_string(S) + ")");
  // nearest to expect first
  std::stable_sort(cand.begin(), cand.end(), [&](long a, long b) {
    const long da = std::labs(a - o.expect), db = std::labs(b - o.expect);
    return da != db ? da < db : a < b;
  });

  const Words pr = pack(rx), pt = pack(tx);
  AlignResult best;
  bool have = false;
  for (long off : cand) {
    long lo, hi;
    const long n = overlap(off, lo, hi);
    long err = 0;
    bool pruned = false;
    for (long i = lo; i < hi; i += 64) {
      const long len = std::min(64L, hi - i);
      std::uint64_t d = window64(pr, static_cast<std::size_t>(i)) ^
                        window64(pt, static_cast<std::size_t>(i + off));
      if (len < 64) d &= (std::uint64_t{1} << len) - 1;
      err += popcount64(d);
      // already worse, pruned
      if (have && static_cast<unsigned long long>(err) * best.bits >
                      static_cast<unsigned long long>(best.errors) * n) {
        pruned = true;
        break;
      }
    }
    ++best.offsets_tried;
    if (pruned) continue;
    const auto lhs = static_cast<unsigned long long>(err) * best.bits;
    const auto rhs = static_cast<unsigned long long>(best.errors) * n;
    const bool better =
        !have || lhs < rhs || (lhs == rhs && n > static_cast<long>(best.bits));
    if (better) {
      have = true;
      best.offset = off;
      best.bits = static_cast<std::size_t>(n);
      best.errors = static_cast<std::size_t>(err);
    }
  }
  best.aligned = static_cast<double>(best.errors) <
                 o.max_error_rate * static_cast<double>(best.bits);
  return best;
}

}  // namespace measure
