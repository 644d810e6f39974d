// =============================================================================
// align.hpp    received bits against sent bits
// =============================================================================
#pragma once

#include <cstddef>
#include <cstdint>
#include <vector>

namespace measure {

// ------------------------------------------------------------------ options
struct AlignOptions {
  std::size_t skip = 0;        // leading bits not compared
  bool whole = true;           // every offset that fits
  long offset_min = 0;         // else this window
  long offset_max = 0;
  long expect = 0;             // preferred offset on ties
  std::size_t min_bits = 0;    // least overlap, 0 all
  double max_error_rate = 0.25;
};

// ------------------------------------------------------------------- result
struct AlignResult {
  long offset = 0;
  std::size_t bits = 0;     // bits compared
  std::size_t errors = 0;
  bool aligned = false;     // below max_error_rate
  std::size_t offsets_tried = 0;
};

// best offset, its errors
AlignResult align_bits(const std::vector<std::uint8_t>& received,
                       const std::vector<std::uint8_t>& sent,
                       const AlignOptions& opt);

}  // namespace measure
