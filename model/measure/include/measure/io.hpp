// =============================================================================
// io.hpp    strict readers for tables and bit streams
// =============================================================================
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// ------------------------------------------------------------------- errors
// Throw on any file that cannot be read in full, so a check that cannot run
// never reads as a pass.
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// six significant digits
std::string to_text(double x);

// ------------------------------------------------------------------- tables
// column-major, optional names
struct Table {
  std::string path;
  std::vector<std::string> names;
  std::vector<std::vector<double>> cols;
  std::size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
  std::size_t ncols() const { return cols.size(); }
};

// whitespace-separated table
Table read_table(const std::string& path);

// ------------------------------------------------------------------ bits
// '0' and '1', any whitespace
std::vector<std::uint8_t> read_bits(const std::string& path);

// ---------------------------------------------------------------- waveforms
// uneven time axis
struct Waveform {
  std::vector<double> t;
  std::vector<double> v;
  // linear, inside the axis
  double at(double time) const;
};

// time and value columns
Waveform waveform_from_table(const Table& tab, std::size_t tcol,
                             std::size_t vcol);

// a - b on a shared axis
Waveform difference(const Waveform& a, const Waveform& b);

}  // namespace measure
