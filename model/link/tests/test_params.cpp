// =============================================================================
// test_params.cpp    parameter folder: read, and refused with file and line
// =============================================================================
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "check.hpp"
#include "link/params.hpp"
#include "link/pulse.hpp"
#include "link/link.hpp"
#include "link/signal.hpp"

namespace fs = std::filesystem;
using link_model::read_params;
using link_model::PulseSource;
using link_model::Channel;
using link_model::draw_edges;

namespace {

const std::string synthetic = std::string(LINK_CASES) + "/synthetic";

// ------------------------------------------------------- damaged copies
// synthetic copy, one file rewritten
std::string damaged(const std::string& name,
                    const std::function<void(const std::string&)>& damage) {
  const std::string folder = std::string(LINK_SCRATCH) + "/" + name;
  fs::remove_all(folder);
  fs::create_directories(folder);
  for (const auto& entry : fs::directory_iterator(synthetic))
    fs::copy_file(entry.path(), folder + "/" + entry.path().filename().string());
  damage(folder);
  return folder;
}

// whole file
std::string slurp(const std::string& path) {
  std::ifstream in(path);
  std::stringstream s;
  s << in.rdbuf();
  return s.str();
}

void spit(const std::string& path, const std::string& text) {
  std::ofstream out(path, std::ios::trunc);
  out << text;
}

// first matching line replaced
void replace_line(const std::string& path, const std::string& start, const std::string& line) {
  std::istringstream in(slurp(path));
  std::string out, l;
  bool done = false;
  while (std::getline(in, l)) {
    if (!done && l.rfind(start, 0) == 0) {
      l = line;
      done = true;
    }
    out += l + "\n";
  }
  spit(path, out);
}

// refusal naming each part
void expect_refusal(const std::string& folder, const std::vector<std::string>& parts) {
  bool threw = false;
  try {
    read_params(folder);
  } catch (const measure::Error& e) {
    threw = true;
    std::printf("  refused as expected: %s\n", e.what());
    for (const auto& p : parts)
      if (std::string(e.what()).find(p) == std::string::npos)
        check::fail(__FILE__, __LINE__, "message lacks '" + p + "'");
  }
  if (!threw) check::fail(__FILE__, __LINE__, "no error from read_params");
}

}  // namespace

// ------------------------------------------------------------------- cases
TEST_CASE(synthetic_folder) {
  const auto p = read_params(synthetic);
  CHECK(p.corner == "synthetic");
  CHECK_NEAR(p.ui, 5e-10, 1e-20);
  CHECK_NEAR(p.step_amplitude, 0.2, 1e-15);
  CHECK_EQ(p.tap_full[0], 15);
  CHECK_EQ(p.tap_full[1], 31);
  CHECK_EQ(p.tap_full[2], 7);
  CHECK_NEAR(p.edge_offset[3], 4e-12, 1e-20);
  CHECK_EQ(p.cal_q[13], 1);
  CHECK_EQ(p.cal_q[14], 0);
  CHECK_EQ(p.ring[2].fine.size(), 9u);
  CHECK_EQ(p.ring[5].fine.size(), 2u);
  // band 2, fine 256
  const double x = 256.0 / 511.0;
  // written to seven digits
  CHECK_NEAR(p.ring_frequency(2, 256), 350e6 * 1.21 * (1 + 0.3 * x - 0.03 * x * x), 500.0);
  CHECK(p.pulse_long.t.size() > 1000);
  CHECK(p.step[1][0].v.back() < 0);   // tap 1 negative
}

TEST_CASE(missing_folder) {
  expect_refusal(std::string(LINK_SCRATCH) + "/no_such_folder", {"model.txt", "cannot open"});
}

TEST_CASE(missing_pulse) {
  const auto f = damaged("missing_pulse", [](const std::string& d) {
    fs::remove(d + "/pulse_fe_long.txt");
  });
  expect_refusal(f, {"pulse_fe_long.txt", "cannot open"});
}

// short pulse without its steps
TEST_CASE(missing_short_step) {
  const auto f = damaged("missing_short_step", [](const std::string& d) {
    fs::remove(d + "/step_tap1_g1.txt");
  });
  expect_refusal(f, {"step_tap1_g1.txt", "cannot open"});
}

// filter_step files
TEST_CASE(filter_step_files) {
  const auto good = damaged("filter_step_good", [](const std::string& d) {
    spit(d + "/model.txt", slurp(d + "/model.txt") + "filter_step 0 15 11 4\n");
    fs::copy_file(d + "/step_tap0_g0.txt", d + "/step_filter_g0_15_11_4.txt");
  });
  const auto p = read_params(good);
  CHECK_EQ(p.filter_steps.size(), 1u);
  CHECK_EQ(p.filter_steps[0].tap1, 11);
  CHECK(p.filter_steps[0].step.t.size() > 1000);
  const auto missing = damaged("filter_step_missing", [](const std::string& d) {
    spit(d + "/model.txt", slurp(d + "/model.txt") + "filter_step 0 15 11 4\n");
  });
  expect_refusal(missing, {"step_filter_g0_15_11_4.txt", "cannot open"});
  const auto range = damaged("filter_step_range", [](const std::string& d) {
    spit(d + "/model.txt", slurp(d + "/model.txt") + "filter_step 0 15 32 4\n");
  });
  expect_refusal(range, {"model.txt:", "filter_step tap 1", "out of range"});
}

// long-only folder
TEST_CASE(long_only_folder) {
  const auto f = damaged("long_only_folder", [](const std::string& d) {
    fs::remove(d + "/pulse_fe_short.txt");
    for (int k = 0; k < 3; ++k) fs::remove(d + "/step_tap" + std::to_string(k) + "_g1.txt");
    replace_line(d + "/model.txt", "tap_steps 1", "# no gain-select-1 steps");
  });
  const auto p = read_params(f);
  CHECK(!p.has_short);
  bool threw = false;
  try {
    PulseSource source(p, Channel::short_channel);
  } catch (const measure::Error& e) {
    threw = true;
    std::printf("  refused as expected: %s\n", e.what());
  }
  CHECK(threw);
}

TEST_CASE(garbled_model) {
  const auto f = damaged("garbled_model", [](const std::string& d) {
    replace_line(d + "/model.txt", "ui_s", "ui_s            = 5e-1x");
  });
  expect_refusal(f, {"model.txt:6:", "5e-1x"});
}

TEST_CASE(garbled_pulse) {
  const auto f = damaged("garbled_pulse", [](const std::string& d) {
    replace_line(d + "/step_tap1_g0.txt", "1.000000e-10", "1.000000e-10 -0.2q");
  });
  expect_refusal(f, {"step_tap1_g0.txt:", "-0.2q"});
}

TEST_CASE(out_of_range_value) {
  const auto f = damaged("out_of_range_value", [](const std::string& d) {
    replace_line(d + "/model.txt", "slicer_sigma_v", "slicer_sigma_v  = 3");
  });
  expect_refusal(f, {"model.txt:", "slicer_sigma_v", "out of range"});
}

TEST_CASE(out_of_range_table) {
  auto f = damaged("out_of_range_cal", [](const std::string& d) {
    replace_line(d + "/model.txt", "cal_q  5", "cal_q  5 2");
  });
  expect_refusal(f, {"model.txt:", "cal_q value", "out of range"});
  f = damaged("out_of_range_ring", [](const std::string& d) {
    replace_line(d + "/model.txt", "ring 0   0", "ring 9   0 3.5e8");
  });
  expect_refusal(f, {"model.txt:", "ring band", "out of range"});
  f = damaged("out_of_range_volts", [](const std::string& d) {
    replace_line(d + "/pulse_fe_long.txt", "1.000000e-10", "1.000000e-10 12.0");
  });
  expect_refusal(f, {"pulse_fe_long.txt:", "voltage", "out of range"});
}

TEST_CASE(unknown_key) {
  const auto f = damaged("unknown_key", [](const std::string& d) {
    replace_line(d + "/model.txt", "offset_seed", "offset_sed      = 1");
  });
  expect_refusal(f, {"model.txt:", "unknown key 'offset_sed'"});
}

TEST_CASE(missing_key) {
  const auto f = damaged("missing_key", [](const std::string& d) {
    replace_line(d + "/model.txt", "ring_fine_tau_s", "# no time constant");
  });
  expect_refusal(f, {"model.txt", "ring_fine_tau_s"});
}

TEST_CASE(missing_cal_code) {
  const auto f = damaged("missing_cal_code", [](const std::string& d) {
    replace_line(d + "/model.txt", "cal_q 20", "");
  });
  expect_refusal(f, {"model.txt", "code 20"});
}

TEST_CASE(ring_not_rising) {
  const auto f = damaged("ring_not_rising", [](const std::string& d) {
    replace_line(d + "/model.txt", "ring 2 128", "ring 2 128 4.0e8");
  });
  expect_refusal(f, {"model.txt:", "does not rise"});
}

TEST_CASE(pulse_cut_short) {
  const auto f = damaged("pulse_cut_short", [](const std::string& d) {
    std::string text = slurp(d + "/pulse_fe_long.txt");
    spit(d + "/pulse_fe_long.txt", text.substr(0, text.size() / 2 + 5));
  });
  expect_refusal(f, {"pulse_fe_long.txt", "cut short"});
}

// ------------------------------------------------------------ clock edges
// edge sigma and seed
TEST_CASE(edge_keys) {
  const auto p = read_params(synthetic);
  CHECK_NEAR(p.edge_sigma, 0.0, 1e-30);
  CHECK_EQ(p.edge_seed, 1u);
  const auto set = damaged("edge_keys_set", [](const std::string& d) {
    replace_line(d + "/model.txt", "edge_sigma_s", "edge_sigma_s    = 7.5e-12");
    replace_line(d + "/model.txt", "edge_seed", "edge_seed       = 12");
  });
  const auto q = read_params(set);
  CHECK_NEAR(q.edge_sigma, 7.5e-12, 1e-24);
  CHECK_EQ(q.edge_seed, 12u);
  const auto wide = damaged("edge_sigma_wide", [](const std::string& d) {
    replace_line(d + "/model.txt", "edge_sigma_s", "edge_sigma_s    = 70e-12");
  });
  expect_refusal(wide, {"model.txt:", "edge_sigma_s", "out of range"});
  const auto negative = damaged("edge_sigma_negative", [](const std::string& d) {
    replace_line(d + "/model.txt", "edge_sigma_s", "edge_sigma_s    = -1e-12");
  });
  expect_refusal(negative, {"model.txt:", "edge_sigma_s", "out of range"});
  const auto unseeded = damaged("edge_seed_missing", [](const std::string& d) {
    replace_line(d + "/model.txt", "edge_seed", "# no seed for the edges");
  });
  expect_refusal(unseeded, {"model.txt", "edge_seed"});
  const auto fraction = damaged("edge_seed_fraction", [](const std::string& d) {
    replace_line(d + "/model.txt", "edge_seed", "edge_seed       = 1.5");
  });
  expect_refusal(fraction, {"model.txt:", "not a whole number"});
}

// edge draw, rms over seeds
TEST_CASE(edge_draw) {
  auto p = read_params(synthetic);
  const auto nominal = draw_edges(p);
  for (std::size_t k = 0; k < 8; ++k) CHECK_EQ(nominal[k], p.edge_offset[k]);

  p.edge_sigma = 10e-12;
  p.edge_seed = 3;
  const auto a = draw_edges(p), again = draw_edges(p);
  p.edge_seed = 4;
  const auto b = draw_edges(p);
  double sum = 0, apart = 0;
  for (std::size_t k = 0; k < 8; ++k) {
    CHECK_EQ(a[k], again[k]);
    sum += a[k] - p.edge_offset[k];
    apart = std::max(apart, std::fabs(a[k] - b[k]));
  }
  CHECK_NEAR(sum, 0.0, 1e-24);
  CHECK(apart > 1e-12);

  double squares = 0;
  const int seeds = 4000;
  for (int seed = 0; seed < seeds; ++seed) {
    p.edge_seed = static_cast<std::uint64_t>(seed);
    const auto e = draw_edges(p);
    for (std::size_t k = 0; k < 8; ++k) squares += std::pow(e[k] - p.edge_offset[k], 2);
  }
  const double rms = std::sqrt(squares / (8.0 * seeds));
  std::printf("  rms deviation %.3f ps over %d seeds (expected %.3f)\n", 1e12 * rms, seeds,
              10 * std::sqrt(7.0 / 8.0));
  CHECK_NEAR(rms, 10e-12 * std::sqrt(7.0 / 8.0), 0.2e-12);
}

// ---------------------------------------------------------- front end
// only what the pulse needs
std::string front_end_only(const std::string& name, bool keep_tap_steps) {
  return damaged(name, [keep_tap_steps](const std::string& d) {
    std::istringstream in(slurp(d + "/model.txt"));
    std::string out, l;
    while (std::getline(in, l)) {
      const bool drop = l.rfind("cal_q", 0) == 0 || l.rfind("ring", 0) == 0 ||
                        l.rfind("summer_", 0) == 0 ||
                        (!keep_tap_steps && l.rfind("tap_steps", 0) == 0);
      if (!drop) out += l + "\n";
    }
    out += "filter_step 0 15 0 4\nfilter_step 0 15 31 4\n";
    spit(d + "/model.txt", out);
    fs::copy_file(d + "/step_tap0_g0.txt", d + "/step_filter_g0_15_0_4.txt");
    fs::copy_file(d + "/step_tap0_g0.txt", d + "/step_filter_g0_15_31_4.txt");
  });
}

TEST_CASE(front_end_folder) {
  const auto f = front_end_only("front_end_folder", false);
  const auto p = read_params(f, link_model::Scope::front_end);
  CHECK(p.scope == link_model::Scope::front_end);
  CHECK_EQ(p.filter_steps.size(), 2u);
  CHECK(p.ring[0].fine.empty());
  CHECK_NEAR(p.ring_fine_tau, 0.0, 1e-30);
  const PulseSource source(p, Channel::long_channel);
  CHECK(source.pulse({15, 20, 4, 0}).peak() > 0);
  expect_refusal(f, {"model.txt", "ring_fine_tau_s"});

  // training run refuses it
  bool refused = false;
  try {
    link_model::RunOptions o;
    o.bits = 16;
    link_model::run_link(p, o);
  } catch (const measure::Error& e) {
    std::printf("  refused as expected: %s\n", e.what());
    refused = std::string(e.what()).find("front-end folder") != std::string::npos;
  }
  CHECK(refused);

  // taps' steps need summer load
  const auto taps = front_end_only("front_end_taps", true);
  bool summer = false;
  try {
    read_params(taps, link_model::Scope::front_end);
  } catch (const measure::Error& e) {
    std::printf("  refused as expected: %s\n", e.what());
    summer = std::string(e.what()).find("summer_") != std::string::npos;
  }
  CHECK(summer);

  // partial ring table refused
  const auto part = damaged("front_end_part_ring", [](const std::string& d) {
    std::istringstream in(slurp(d + "/model.txt"));
    std::string out, l;
    while (std::getline(in, l))
      if (l.rfind("ring 5", 0) != 0) out += l + "\n";
    spit(d + "/model.txt", out);
  });
  bool ring = false;
  try {
    read_params(part, link_model::Scope::front_end);
  } catch (const measure::Error& e) {
    std::printf("  refused as expected: %s\n", e.what());
    ring = std::string(e.what()).find("ring band 5") != std::string::npos;
  }
  CHECK(ring);
}

TEST_MAIN
