// Error count of a received bit stream against the sent one.
//
// Alignment: received bit i (counted from the first bit of the received
// stream, skipped bits included) is compared with sent bit i + offset. Bits
// i < skip are not compared. Over the offsets allowed, the one with the lowest
// error rate over its overlap wins; on a tie, the longer overlap, then the
// offset nearest `expect`, then the lower offset. A PRBS repeats (PRBS7 every
// 127 bits), so several offsets can tie exactly: `expect` picks among them.
// The alignment holds only if its error rate is below max_error_rate.
#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace measure {

struct AlignOptions {
  std::size_t skip = 0;        // received bits not compared, from the start
  bool whole = true;           // search every offset that fits ...
  long offset_min = 0;         // ... else only offset_min..offset_max
  long offset_max = 0;
  long expect = 0;             // preferred offset on ties
  std::size_t min_bits = 0;    // least overlap; 0: every received bit after skip
  double max_error_rate = 0.25;
};

struct AlignResult {
  long offset = 0;
  std::size_t bits = 0;     // bits compared
  std::size_t errors = 0;
  bool aligned = false;     // errors / bits < max_error_rate
  std::size_t offsets_tried = 0;
};

// Throws measure::Error when no offset gives the overlap asked for.
AlignResult align_bits(const std::vector<std::uint8_t>& received,
                       const std::vector<std::uint8_t>& sent,
                       const AlignOptions& opt);

}  // namespace measure
