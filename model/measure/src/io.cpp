// =============================================================================
// io.cpp    strict readers for tables and bit streams
// =============================================================================
#include "measure/io.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <sstream>

namespace measure {
namespace {

// ------------------------------------------------------------ text helpers
std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path + ": cannot open");
  std::string s((std::istreambuf_iterator<char>(in)),
                std::istreambuf_iterator<char>());
  if (in.bad()) throw Error(path + ": read error");
  return s;
}

std::vector<std::string> split(const std::string& line) {
  std::vector<std::string> tok;
  std::istringstream ss(line);
  for (std::string t; ss >> t;) tok.push_back(t);
  return tok;
}

// whole token, finite number
bool parse_number(const std::string& tok, double& out) {
  if (tok.empty()) return false;
  errno = 0;
  char* end = nullptr;
  const double v = std::strtod(tok.c_str(), &end);
  if (end != tok.c_str() + tok.size() || errno == ERANGE || !std::isfinite(v))
    return false;
  out = v;
  return true;
}

}  // namespace

// ------------------------------------------------------------------- tables
std::string to_text(double x) {
  char b[32];
  std::snprintf(b, sizeof b, "%.6g", x);
  return b;
}

Table read_table(const std::string& path) {
  const std::string text = slurp(path);
  if (text.empty()) throw Error(path + ": empty file");
  if (text.back() != '\n')
    throw Error(path + ": last line has no line end (file cut short?)");

  Table tab;
  tab.path = path;
  std::size_t lineno = 0, first_blank = 0;
  std::istringstream in(text);
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    if (!line.empty() && line.back() == '\r') line.pop_back();
    const auto tok = split(line);
    if (tok.empty()) {
      if (!first_blank) first_blank = lineno;
      continue;
    }
    if (first_blank)
      throw Error(path + ":" + std::to_string(first_blank) +
                  ": blank line between rows (more than one data set?)");
    std::vector<double> row(tok.size());
    std::size_t good = 0;
    for (std::size_t i = 0; i < tok.size(); ++i)
      if (parse_number(tok[i], row[i])) ++good;
    if (good == 0 && tab.cols.empty() && tab.names.empty()) {
      tab.names = tok;  // `set wr_vecnames` header
      continue;
    }
    for (std::size_t i = 0; i < tok.size(); ++i) {
      double dummy;
      if (!parse_number(tok[i], dummy))
        throw Error(path + ":" + std::to_string(lineno) + ": column " +
                    std::to_string(i + 1) + " is not a number: '" + tok[i] +
                    "'");
    }
    if (tab.cols.empty()) {
      tab.cols.resize(tok.size());
    } else if (tok.size() != tab.cols.size()) {
      throw Error(path + ":" + std::to_string(lineno) + ": " +
                  std::to_string(tok.size()) + " columns, expected " +
                  std::to_string(tab.cols.size()));
    }
    for (std::size_t i = 0; i < tok.size(); ++i) tab.cols[i].push_back(row[i]);
  }
  if (tab.cols.empty()) throw Error(path + ": no data rows");
  if (!tab.names.empty() && tab.names.size() != tab.cols.size())
    throw Error(path + ":1: header has " + std::to_string(tab.names.size()) +
                " names for " + std::to_string(tab.cols.size()) + " columns");
  return tab;
}

// --------------------------------------------------------------------- bits
std::vector<std::uint8_t> read_bits(const std::string& path) {
  const std::string text = slurp(path);
  std::vector<std::uint8_t> bits;
  bits.reserve(text.size());
  std::size_t line = 1, col = 0;
  for (char c : text) {
    ++col;
    if (c == '0' || c == '1') {
      bits.push_back(static_cast<std::uint8_t>(c - '0'));
    } else if (c == '\n') {
      ++line;
      col = 0;
    } else if (c != ' ' && c != '\t' && c != '\r') {
      throw Error(path + ":" + std::to_string(line) + ":" +
                  std::to_string(col) + ": not a bit: '" + std::string(1, c) +
                  "'");
    }
  }
  if (bits.empty()) throw Error(path + ": no bits");
  return bits;
}

// ---------------------------------------------------------------- waveforms
double Waveform::at(double time) const {
  if (t.size() < 2 || time < t.front() || time > t.back())
    throw Error("waveform: time " + to_text(time) + " outside the data");
  // first sample after time
  auto it = std::upper_bound(t.begin(), t.end(), time);
  if (it == t.end()) return v.back();
  const std::size_t j = static_cast<std::size_t>(it - t.begin());
  const std::size_t i = j - 1;
  const double span = t[j] - t[i];
  if (span <= 0) return v[j];
  const double f = (time - t[i]) / span;
  return v[i] + (v[j] - v[i]) * f;
}

Waveform waveform_from_table(const Table& tab, std::size_t tcol,
                             std::size_t vcol) {
  for (std::size_t c : {tcol, vcol})
    if (c >= tab.ncols())
      throw Error(tab.path + ": column " + std::to_string(c + 1) +
                  " asked for, the file has " + std::to_string(tab.ncols()));
  if (tab.rows() < 2) throw Error(tab.path + ": fewer than two rows");
  Waveform w;
  w.t = tab.cols[tcol];
  w.v = tab.cols[vcol];
  for (std::size_t r = 1; r < w.t.size(); ++r)
    if (w.t[r] < w.t[r - 1])
      throw Error(tab.path + ": time goes backwards at data row " +
                  std::to_string(r + 1));
  if (!(w.t.back() > w.t.front()))
    throw Error(tab.path + ": the time axis has zero length");
  return w;
}

Waveform difference(const Waveform& a, const Waveform& b) {
  if (a.t.size() != b.t.size())
    throw Error("difference: the two waveforms have different time axes");
  Waveform d = a;
  for (std::size_t r = 0; r < a.t.size(); ++r) {
    if (std::fabs(a.t[r] - b.t[r]) > 1e-9 * std::max(1e-15, std::fabs(a.t[r])))
      throw Error("difference: the two waveforms have different time axes");
    d.v[r] = a.v[r] - b.v[r];
  }
  return d;
}

}  // namespace measure
