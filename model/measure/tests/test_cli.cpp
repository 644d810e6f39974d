// =============================================================================
// test_cli.cpp    eye, errors and rl tools end to end
// =============================================================================
#include <sys/wait.h>

#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "check.hpp"
#include "synth.hpp"

namespace {

// ------------------------------------------------------------------- helpers
std::string cases(const char* f) { return std::string(MEASURE_CASES) + "/" + f; }
std::string scratch(const char* f) { return std::string(MEASURE_SCRATCH) + "/" + f; }

std::string slurp(const std::string& p) {
  std::ifstream in(p);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// one tool run and its figures
struct Run {
  int code = -1;
  std::string out, err;
  std::map<std::string, std::string> fig;
  double num(const std::string& k) const {
    auto it = fig.find(k);
    return it == fig.end() ? std::nan("") : std::atof(it->second.c_str());
  }
};

Run run(const std::string& tool, const std::string& args) {
  static int n = 0;
  const std::string o = scratch(("cli_out_" + std::to_string(n) + ".txt").c_str());
  const std::string e = scratch(("cli_err_" + std::to_string(n++) + ".txt").c_str());
  const std::string cmd = "'" + tool + "' " + args + " >'" + o + "' 2>'" + e + "'";
  const int st = std::system(cmd.c_str());
  Run r;
  r.code = WIFEXITED(st) ? WEXITSTATUS(st) : -1;
  r.out = slurp(o);
  r.err = slurp(e);
  std::istringstream in(r.out);
  for (std::string line; std::getline(in, line);) {
    const auto eq = line.find(" = ");
    if (eq != std::string::npos) r.fig[line.substr(0, eq)] = line.substr(eq + 3);
  }
  std::printf("  $ %s %s -> %d\n%s", tool.substr(tool.rfind('/') + 1).c_str(),
              args.c_str(), r.code, r.err.c_str());
  return r;
}

// exit 1, message, no figure
void expect_refusal(const Run& r) {
  CHECK_EQ(r.code, 1);
  CHECK(!r.err.empty());
  CHECK(r.fig.empty());
}

}  // namespace

// --------------------------------------------------------------------- tools
TEST_CASE(eye_tool) {
  const auto bits = synth::prbs7(254);
  synth::Nrz nrz;
  nrz.bits = &bits;
  const auto w = nrz.sample();
  synth::write_wrdata(scratch("eye_wave.txt"), w);
  synth::write_bits(scratch("eye_bits.txt"), bits);
  char t0buf[32];
  std::snprintf(t0buf, sizeof t0buf, "%.9e", nrz.tc0 - 2.7 * nrz.T);
  const std::string t0 = t0buf;
  Run r = run(EYE_TOOL, "--wave " + scratch("eye_wave.txt") + " --bits " +
                            scratch("eye_bits.txt") + " --t0 " + t0 +
                            " --lat-min -2 --lat-max 6 --profile " +
                            scratch("eye_profile.txt"));
  std::printf("%s", r.out.c_str());
  CHECK_EQ(r.code, 0);
  CHECK_NEAR(r.num("eye_height_mv"), 150.0, 0.5);
  CHECK_NEAR(r.num("eye_width_ui"), 0.9, 0.005);
  CHECK_NEAR(r.num("latency_ui"), 3.0, 0.0);
  CHECK_NEAR(r.num("bits"), 254.0, 0.0);
  CHECK_NEAR(r.num("t_bit0_s"), nrz.tc0 + nrz.best_phase(), 2 * 500e-12 / 128);
  int lines = 0;
  std::istringstream prof(slurp(scratch("eye_profile.txt")));
  for (std::string l; std::getline(prof, l);) ++lines;
  CHECK_EQ(lines, 258);  // header and 257 phases


  // two sides, minus pair
  {
    std::FILE* f = std::fopen(scratch("eye_sides.txt").c_str(), "w");
    for (std::size_t i = 0; i < w.t.size(); ++i)
      std::fprintf(f, " %.8e  %.8e  %.8e  %.8e \n", w.t[i], 1.0 + w.v[i] / 2,
                   w.t[i], 1.0 - w.v[i] / 2);
    std::fclose(f);
  }
  r = run(EYE_TOOL, "--wave " + scratch("eye_sides.txt") + " --bits " +
                        scratch("eye_bits.txt") + " --t0 " + t0 +
                        " --pair 0 --minus-pair 1 --lat-min -2 --lat-max 6");
  CHECK_EQ(r.code, 0);
  CHECK_NEAR(r.num("eye_height_mv"), 150.0, 0.5);
  CHECK_NEAR(r.num("eye_width_ui"), 0.9, 0.005);
}

TEST_CASE(errors_tool) {
  const std::string io = "--rx " + cases("rx_planted.txt") + " --tx " + cases("prbs7_508.txt");
  Run r = run(ERRORS_TOOL, io + " --skip 4");
  CHECK_EQ(r.code, 0);
  CHECK(r.fig["bits"] == "196");
  CHECK(r.fig["errors"] == "5");
  CHECK(r.fig["offset"] == "37");
  CHECK(r.fig["aligned"] == "1");
  r = run(ERRORS_TOOL, io + " --skip 4 --expect 170");
  CHECK(r.fig["offset"] == "164");
  r = run(ERRORS_TOOL, io + " --skip=4 --offset-min 250 --offset-max 300");
  CHECK(r.fig["offset"] == "291");
  CHECK(r.fig["errors"] == "5");
}

TEST_CASE(errors_tool_misaligned) {
  auto rx = measure::read_bits(cases("rx_planted.txt"));
  for (auto& b : rx) b ^= 1;
  synth::write_bits(scratch("rx_inverted.txt"), rx);
  Run r = run(ERRORS_TOOL, "--rx " + scratch("rx_inverted.txt") + " --tx " +
                                     cases("prbs7_508.txt") + " --skip 4");
  CHECK_EQ(r.code, 2);
  CHECK(r.fig["aligned"] == "0");
  CHECK(r.err.find("25 %") != std::string::npos);
}

TEST_CASE(rl_tool) {
  Run r = run(RL_TOOL, "--z " + cases("rc_100r_0p4pf_reim.txt"));
  CHECK_EQ(r.code, 0);
  CHECK_NEAR(r.num("rl_min_db"), 18.0834, 0.001);  // the formula's value
  CHECK_NEAR(r.num("rl_min_freq_hz"), 1e9, 1.0);
  r = run(RL_TOOL, "--z " + cases("rc_100r_0p4pf_complex.txt") + " --z0 100 --fmax 1e8");
  CHECK_EQ(r.code, 0);
  CHECK_NEAR(r.num("rl_min_freq_hz"), 1e8, 1.0);
  r = run(RL_TOOL, cases("rc_100r_0p4pf_reim.txt"));  // file alone
  CHECK_EQ(r.code, 0);
  CHECK_NEAR(r.num("rl_min_db"), 18.0834, 0.001);
}

// ------------------------------------------------------------------ refusals
TEST_CASE(bad_inputs_fail) {
  const std::string bits = " --bits " + cases("prbs7_508.txt") + " --t0 0";
  for (const char* f : {"truncated_row.txt", "cut_mid_number.txt", "garbled.txt",
                        "empty.txt", "no_such_file.txt", "blank_between_rows.txt",
                        "time_backwards.txt"})
    expect_refusal(run(EYE_TOOL, "--wave " + cases(f) + bits));
  expect_refusal(run(EYE_TOOL, "--wave " + cases("tran_two_vectors.txt") +
                                   " --bits " + cases("bits_garbled.txt") + " --t0 0"));
  // window past the end
  expect_refusal(run(EYE_TOOL, "--wave " + cases("tran_two_vectors.txt") + bits +
                                   " --to 2e-9"));
  for (const char* f : {"bits_garbled.txt", "bits_empty.txt", "no_such_file.txt"}) {
    expect_refusal(run(ERRORS_TOOL, "--rx " + cases(f) + " --tx " + cases("prbs7_508.txt")));
    expect_refusal(run(ERRORS_TOOL, "--tx " + cases(f) + " --rx " + cases("rx_planted.txt")));
  }
  for (const char* f : {"rl_truncated.txt", "five_columns.txt", "frequency_mismatch.txt",
                        "empty.txt", "garbled.txt", "no_such_file.txt"})
    expect_refusal(run(RL_TOOL, "--z " + cases(f)));
  expect_refusal(run(RL_TOOL, "--z " + cases("rc_100r_0p4pf_reim.txt") + " --fmin 3e9 --fmax 4e9"));
  expect_refusal(run(RL_TOOL, "--z " + cases("rc_100r_0p4pf_reim.txt") + " --fmin 1.05e7 --fmax 1.2e7"));
}

TEST_CASE(usage_errors) {
  expect_refusal(run(EYE_TOOL, "--wave " + cases("tran_two_vectors.txt")));  // no bits or t0
  expect_refusal(run(EYE_TOOL, "--wave " + cases("tran_two_vectors.txt") + " --bits " +
                                   cases("prbs7_508.txt") + " --t0 0 --ui 5e-10x"));
  expect_refusal(run(ERRORS_TOOL, "--rx " + cases("rx_planted.txt") + " --tx " +
                                      cases("prbs7_508.txt") + " --bogus 1"));
  expect_refusal(run(ERRORS_TOOL, "--rx " + cases("rx_planted.txt") + " --tx " +
                                      cases("prbs7_508.txt") + " --offset-min 3"));
  expect_refusal(run(RL_TOOL, "stray --z " + cases("rc_100r_0p4pf_reim.txt")));
  expect_refusal(run(RL_TOOL, cases("rc_100r_0p4pf_reim.txt") + " " + cases("rc_100r_0p4pf_reim.txt")));
  expect_refusal(run(RL_TOOL, "--z0 100"));
  expect_refusal(run(RL_TOOL, "--z " + cases("rc_100r_0p4pf_reim.txt") + " --z0 -100"));
  const Run h = run(RL_TOOL, "--help");
  CHECK_EQ(h.code, 0);
  CHECK(h.out.find("usage: rl") != std::string::npos);
}

TEST_MAIN
