// =============================================================================
// synth.hpp    test inputs written from a formula
// =============================================================================
#pragma once

#include <cmath>
#include <cstdint>
#include <cstdio>
#include <string>
#include <vector>

#include "measure/io.hpp"

namespace synth {

// --------------------------------------------------------------------- PRBS7
// x^7 + x^6 + 1, all ones first
inline std::vector<std::uint8_t> prbs7(std::size_t n) {
  std::vector<std::uint8_t> out;
  unsigned s = 0x7f;
  for (std::size_t i = 0; i < n; ++i) {
    const unsigned b = ((s >> 6) ^ (s >> 5)) & 1u;
    s = ((s << 1) | b) & 0x7fu;
    out.push_back(static_cast<std::uint8_t>(b));
  }
  return out;
}

// ---------------------------------------------------------------------- NRZ
// raised-cosine edges, one post-cursor
struct Nrz {
  double T = 500e-12, Tr = 300e-12, A = 0.15, beta = 0.5, tc0 = 2.1e-9;
  const std::vector<std::uint8_t>* bits = nullptr;

  double a(long n) const {
    if (n < 0 || n >= static_cast<long>(bits->size())) return -1.0;
    return (*bits)[static_cast<std::size_t>(n)] ? 1.0 : -1.0;
  }
  double s(double t) const {
    const double pi = std::acos(-1.0);
    const long n = static_cast<long>(std::floor((t - tc0) / T + 0.5));
    const double x = t - (tc0 + static_cast<double>(n) * T);  // within the bit
    if (x > (T - Tr) / 2) {
      const double tau = x - T / 2;
      return (a(n) + a(n + 1)) / 2 - (a(n) - a(n + 1)) / 2 * std::sin(pi * tau / Tr);
    }
    if (x < -(T - Tr) / 2) {
      const double tau = x + T / 2;
      return (a(n - 1) + a(n)) / 2 - (a(n - 1) - a(n)) / 2 * std::sin(pi * tau / Tr);
    }
    return a(n);
  }
  double v(double t) const { return A * (s(t) - beta * s(t - T)); }
  double height() const { return 2 * A * (1 - beta); }
  double width_ui() const {
    return 1 - Tr / (std::acos(-1.0) * T) * std::asin(beta);
  }
  // flat top's centre, s
  double best_phase() const {
    const double pi = std::acos(-1.0);
    return (-T / 2 + Tr / pi * std::asin((1 - beta) / (1 + beta)) + (T - Tr) / 2) / 2;
  }

  // uneven steps, 2 to 8 ps
  measure::Waveform sample() const {
    measure::Waveform w;
    const double tend = tc0 + (static_cast<double>(bits->size()) + 4) * T;
    double t = 0;
    for (long i = 0; t < tend; ++i) {
      w.t.push_back(t);
      w.v.push_back(v(t));
      const double frac = std::fmod(static_cast<double>(i) * 0.6180339887, 1.0);
      t += 2e-12 + 6e-12 * frac;
    }
    return w;
  }
};

// ------------------------------------------------------------------- writers
// ngspice wrdata layout
inline void write_wrdata(const std::string& path, const measure::Waveform& w) {
  std::FILE* f = std::fopen(path.c_str(), "w");
  if (!f) throw measure::Error(path + ": cannot write");
  for (std::size_t i = 0; i < w.t.size(); ++i)
    std::fprintf(f, " %.8e  %.8e \n", w.t[i], w.v[i]);
  std::fclose(f);
}

// bits, 64 a line
inline void write_bits(const std::string& path,
                       const std::vector<std::uint8_t>& b) {
  std::FILE* f = std::fopen(path.c_str(), "w");
  if (!f) throw measure::Error(path + ": cannot write");
  for (std::size_t i = 0; i < b.size(); ++i) {
    std::fputc(b[i] ? '1' : '0', f);
    if (i % 64 == 63) std::fputc('\n', f);
  }
  std::fputc('\n', f);
  std::fclose(f);
}

}  // namespace synth
