// Readers for the text files the benches write: ngspice `wrdata` tables and
// bit streams of '0'/'1'. Every reader is strict: a file that is missing,
// empty, cut short or holds a line it cannot read throws measure::Error, so a
// check that cannot run never reads as a pass.
#pragma once

#include <cstdint>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

// The one error type of the library; its message names the file and line.
struct Error : std::runtime_error {
  using std::runtime_error::runtime_error;
};

// A number for a message, to six significant digits (1e-10, not 0.000000).
std::string to_text(double x);

// A numeric table, column-major: cols[c][r]. `names` holds the header of
// `set wr_vecnames` when the file has one, else it is empty.
struct Table {
  std::string path;
  std::vector<std::string> names;
  std::vector<std::vector<double>> cols;
  std::size_t rows() const { return cols.empty() ? 0 : cols[0].size(); }
  std::size_t ncols() const { return cols.size(); }
};

// Reads a whitespace-separated table. Accepted: an optional first line of
// names (no token of it a number), then rows of finite numbers, all with the
// column count of the first row; trailing blank lines. Refused: a missing or
// empty file, a row with another column count, a token that is not a whole
// number, a blank line between rows, and a last line without its line end
// (a file cut in the middle of a number).
Table read_table(const std::string& path);

// Reads a bit stream: the characters '0' and '1', with any whitespace between
// them. Refused: a missing file, no bits, or any other character.
std::vector<std::uint8_t> read_bits(const std::string& path);

// A sampled signal on a time axis that need not be uniform (ngspice's step).
struct Waveform {
  std::vector<double> t;
  std::vector<double> v;
  // Linear interpolation; t must lie inside [t.front(), t.back()].
  double at(double time) const;
};

// Builds a waveform from table columns tcol (time) and vcol (value), both
// counted from 0. Needs two rows or more and a time axis that never goes
// backwards (ngspice may repeat a time point; the later sample is used).
Waveform waveform_from_table(const Table& tab, std::size_t tcol,
                             std::size_t vcol);

// a - b, sample by sample; the two must share their time axis (two pairs of
// one wrdata file, e.g. the two sides of a differential node).
Waveform difference(const Waveform& a, const Waveform& b);

}  // namespace measure
