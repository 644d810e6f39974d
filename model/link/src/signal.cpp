// =============================================================================
// signal.cpp    far end, slicer input, offsets and ring phase
// =============================================================================
#include "link/signal.hpp"

#include <cmath>
#include <random>

namespace link_model {

// -------------------------------------------------------------- PRBS7
const std::array<std::uint8_t, 127>& prbs7_period() {
  static const std::array<std::uint8_t, 127> bits = [] {
    std::array<std::uint8_t, 127> out{};
    unsigned state = 0x7f;
    for (auto& b : out) {
      const unsigned next = ((state >> 6) ^ (state >> 5)) & 1u;
      state = ((state << 1) | next) & 0x7fu;
      b = static_cast<std::uint8_t>(next);
    }
    return out;
  }();
  return bits;
}

// ------------------------------------------------------------- PRBS31
const std::vector<std::uint8_t>& prbs31_bits() {
  static const std::vector<std::uint8_t> bits = [] {
    std::vector<std::uint8_t> out(std::size_t{1} << 24);
    std::uint32_t state = 0x7fffffffu;
    for (auto& b : out) {
      const std::uint32_t next = ((state >> 30) ^ (state >> 27)) & 1u;
      state = ((state << 1) | next) & 0x7fffffffu;
      b = static_cast<std::uint8_t>(next);
    }
    return out;
  }();
  return bits;
}

// ------------------------------------------------------------ far end
int FarEnd::symbol(long n) const {
  if (silent || n < first_bit || n >= last_bit) return 0;
  if (long_sequence) {
    const auto& bits = prbs31_bits();
    const long length = static_cast<long>(bits.size());
    long i = (n - first_bit + pattern_offset) % length;
    if (i < 0) i += length;
    return bits[static_cast<std::size_t>(i)] ? 1 : -1;
  }
  long i = (n - first_bit + pattern_offset) % 127;
  if (i < 0) i += 127;
  return prbs7_period()[static_cast<std::size_t>(i)] ? 1 : -1;
}

// slicer input
double slicer_input(const Pulse& pulse, const FarEnd& far_end, double t) {
  if (far_end.silent) return 0.0;
  const double x = t - far_end.start;
  const long n_low = static_cast<long>(std::ceil((x - pulse.end()) / far_end.period));
  const long n_high = static_cast<long>(std::floor((x - pulse.start) / far_end.period));
  double v = 0;
  for (long n = std::max(n_low, far_end.first_bit); n <= n_high; ++n) {
    const int s = far_end.symbol(n);
    if (s) v += s * pulse.at(x - static_cast<double>(n) * far_end.period);
  }
  return v;
}

namespace {

// ------------------------------------------------------ offsets and edges
// Box-Muller on mt19937_64
class Gauss {
 public:
  explicit Gauss(std::uint64_t seed) : engine_(seed) {}
  double operator()() {
    const double u1 = uniform(), u2 = uniform();
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * std::acos(-1.0) * u2);
  }

 private:
  double uniform() {  // open at 0
    return (static_cast<double>(engine_() >> 11) + 1.0) * (1.0 / 9007199254740992.0);
  }
  std::mt19937_64 engine_;
};

}  // namespace

std::array<double, 8> draw_offsets(const Params& params) {
  Gauss gauss(params.offset_seed);
  const double path = params.path_sigma * gauss();
  std::array<double, 8> out{};
  for (auto& o : out) o = path + params.slicer_sigma * gauss();
  return out;
}

// edges less their mean
std::array<double, 8> draw_edges(const Params& params) {
  Gauss gauss(params.edge_seed);
  std::array<double, 8> draw{};
  double mean = 0;
  for (auto& d : draw) {
    d = params.edge_sigma * gauss();
    mean += d / 8;
  }
  std::array<double, 8> out{};
  for (std::size_t k = 0; k < 8; ++k) out[k] = params.edge_offset[k] + draw[k] - mean;
  return out;
}

// --------------------------------------------------------------- ring
RingPhase::RingPhase(double tau, double frequency, double phase0)
    : tau_(tau), anchor_phase_(phase0), anchor_frequency_(frequency),
      target_(frequency) {}

void RingPhase::set_target(double time, double frequency) {
  anchor_phase_ = phase_at(time);
  anchor_frequency_ = frequency_at(time);
  anchor_time_ = time;
  target_ = frequency;
}

double RingPhase::phase_at(double time) const {
  const double dt = time - anchor_time_;
  double settle = 0;
  if (tau_ > 0) settle = (anchor_frequency_ - target_) * tau_ * -std::expm1(-dt / tau_);
  return anchor_phase_ + target_ * dt + settle;
}

double RingPhase::frequency_at(double time) const {
  if (!(tau_ > 0)) return target_;
  return target_ + (anchor_frequency_ - target_) * std::exp(-(time - anchor_time_) / tau_);
}

double RingPhase::time_of(double phase) const {
  // Newton from the straight line
  double t = anchor_time_ + (phase - anchor_phase_) / target_;
  if (t < anchor_time_) t = anchor_time_;
  for (int i = 0; i < 20; ++i) {
    const double error = phase_at(t) - phase;
    const double next = t - error / frequency_at(t);
    if (std::fabs(next - t) < 1e-16) return next;
    t = next < anchor_time_ ? anchor_time_ : next;
  }
  return t;
}

}  // namespace link_model
