// =============================================================================
// pulse.hpp    pulse at the slicer input for filter codes
// =============================================================================
#pragma once

#include <array>
#include <vector>

#include "link/params.hpp"

namespace link_model {

enum class Channel { long_channel, short_channel };

// filter codes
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
// uniform grid, zero outside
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
// Read-only after construction, so runs may share one.
class PulseSource {
 public:
  PulseSource(const Params& params, Channel channel, double grid_step = 1e-12);
  Pulse pulse(const TapCodes& codes) const;
  Channel channel() const { return channel_; }
  // from whole filter's steps
  bool measured(const TapCodes& codes) const;

 private:
  Pulse component(const measure::Waveform& step) const;
  Pulse taps_sum(const TapCodes& codes) const;
  const Params& params_;
  Channel channel_;
  double grid_;
  std::array<std::array<Pulse, 2>, 3> components_;
  // one a filter_step line
  struct FilterComponent {
    int gsel, tap0, tap1, tap2;
    Pulse pulse;
  };
  std::vector<FilterComponent> filters_;
  // components around tap 1
  std::pair<long, long> bracket(const TapCodes& codes) const;
};

}  // namespace link_model
