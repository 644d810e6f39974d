// =============================================================================
// pulse.hpp    pulse at the slicer input for filter codes
// =============================================================================
#pragma once

#include <array>
#include <vector>

#include "link/params.hpp"

namespace link_model {

enum class Channel { long_channel, short_channel };

struct TapCodes {
  int tap0 = 15;
  int tap1 = 16;
  int tap2 = 4;
  int gsel = 0;
  bool operator==(const TapCodes& o) const {
    return tap0 == o.tap0 && tap1 == o.tap1 && tap2 == o.tap2 && gsel == o.gsel;
  }
  bool operator!=(const TapCodes& o) const { return !(*this == o); }
};

// ----------------------------------------------------------- sampled pulse
// Uniform grid from `start`; zero outside it.
struct Pulse {
  double start = 0;        // s
  double step = 1e-12;     // s
  std::vector<double> v;   // V

  double end() const { return start + step * static_cast<double>(v.size() - 1); }
  double at(double t) const {
    const double x = (t - start) / step;
    if (!(x >= 0) || x >= static_cast<double>(v.size() - 1)) return 0.0;
    const std::size_t i = static_cast<std::size_t>(x);
    const double f = x - static_cast<double>(i);
    return v[i] + (v[i + 1] - v[i]) * f;
  }
  double peak_time() const;
  double peak() const;
};

// ------------------------------------------------------------ pulse source
// Each tap path's pulse p_fe * h_k (h_k the step's derivative over its
// amplitude) is made once for both gains, then weighted by c_k / c_k,full
// for any codes. Read-only after construction, so runs may share one.
class PulseSource {
 public:
  PulseSource(const Params& params, Channel channel, double grid_step = 1e-12);
  Pulse pulse(const TapCodes& codes) const;
  Channel channel() const { return channel_; }

 private:
  Pulse component(int tap, int gsel) const;
  const Params& params_;
  Channel channel_;
  double grid_;
  std::array<std::array<Pulse, 2>, 3> components_;
};

}  // namespace link_model
