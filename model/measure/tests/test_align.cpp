// =============================================================================
// test_align.cpp    alignment and error count on planted errors
// =============================================================================
#include <set>

#include "check.hpp"
#include "measure/align.hpp"
#include "synth.hpp"

using measure::AlignOptions;
using measure::align_bits;

static std::string cases(const char* f) { return std::string(MEASURE_CASES) + "/" + f; }
static const std::set<std::size_t> kPlanted{20, 57, 100, 150, 199};

// ------------------------------------------------------------ planted errors
// files as planted
TEST_CASE(prbs7_file) {
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  CHECK(tx == synth::prbs7(508));
  for (std::size_t i = 127; i < tx.size(); ++i) CHECK_EQ(tx[i], tx[i - 127]);
  const auto rx = measure::read_bits(cases("rx_planted.txt"));
  CHECK_EQ(rx.size(), 200u);
  for (std::size_t i = 0; i < rx.size(); ++i) {
    const int flip = (i < 4) ^ (kPlanted.count(i) ? 1 : 0);
    CHECK_EQ(int(rx[i]), int(tx[i + 37] ^ flip));
  }
}

// offset 37, five errors
TEST_CASE(planted_errors) {
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  const auto rx = measure::read_bits(cases("rx_planted.txt"));
  AlignOptions o;
  o.skip = 4;
  const auto r = align_bits(rx, tx, o);
  CHECK_EQ(r.offset, 37L);
  CHECK_EQ(r.bits, 196u);
  CHECK_EQ(r.errors, 5u);
  CHECK(r.aligned);
}

TEST_CASE(planted_no_skip) {
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  const auto rx = measure::read_bits(cases("rx_planted.txt"));
  const auto r = align_bits(rx, tx, AlignOptions{});
  CHECK_EQ(r.offset, 37L);
  CHECK_EQ(r.bits, 200u);
  CHECK_EQ(r.errors, 9u);
}

// ---------------------------------------------------------------- offsets
TEST_CASE(prbs_period_ties) {
  // expect picks among aliases
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  const auto rx = measure::read_bits(cases("rx_planted.txt"));
  AlignOptions o;
  o.skip = 4;
  const std::pair<long, long> want[] = {{0, 37}, {100, 37}, {101, 164},
                                        {170, 164}, {300, 291}, {1000, 291}};
  for (const auto& [expect, offset] : want) {
    o.expect = expect;
    const auto r = align_bits(rx, tx, o);
    CHECK_EQ(r.offset, offset);
    CHECK_EQ(r.errors, 5u);
  }
}

TEST_CASE(offset_window) {
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  const auto rx = measure::read_bits(cases("rx_planted.txt"));
  AlignOptions o;
  o.skip = 4;
  o.whole = false;
  o.offset_min = 100;
  o.offset_max = 200;
  auto r = align_bits(rx, tx, o);
  CHECK_EQ(r.offset, 164L);
  CHECK_EQ(r.errors, 5u);
  CHECK_EQ(r.offsets_tried, 101u);
  o.offset_min = 40;  // no right alignment here
  o.offset_max = 100;
  r = align_bits(rx, tx, o);
  std::printf("  best wrong alignment: %zu errors of %zu\n", r.errors, r.bits);
  CHECK(!r.aligned);
  o.offset_min = 400;  // no room for 196 bits
  o.offset_max = 500;
  CHECK_THROWS(align_bits(rx, tx, o));
}

// ------------------------------------------------------------ refusals
TEST_CASE(threshold_25_percent) {
  // exactly 25 % not aligned
  const auto tx = synth::prbs7(400);
  std::vector<std::uint8_t> rx(tx.begin(), tx.begin() + 200);
  for (std::size_t i = 0; i < 200; i += 4) rx[i] ^= 1;
  AlignOptions o;
  o.whole = false;
  o.offset_min = 0;
  o.offset_max = 0;
  auto r = align_bits(rx, tx, o);
  CHECK_EQ(r.errors, 50u);
  CHECK(!r.aligned);
  rx[0] ^= 1;  // 49 errors aligned
  r = align_bits(rx, tx, o);
  CHECK_EQ(r.errors, 49u);
  CHECK(r.aligned);
}

TEST_CASE(random_stream_fails) {
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  std::vector<std::uint8_t> rx;
  std::uint32_t x = 12345u;  // fixed-seed LCG
  for (int i = 0; i < 200; ++i) {
    x = x * 1664525u + 1013904223u;
    rx.push_back(static_cast<std::uint8_t>(x >> 31));
  }
  const auto r = align_bits(rx, tx, AlignOptions{});
  std::printf("  best: %zu errors of %zu at %ld\n", r.errors, r.bits, r.offset);
  CHECK(!r.aligned);
}

TEST_CASE(inverted_stream_fails) {
  // polarity swap is a fault
  const auto tx = measure::read_bits(cases("prbs7_508.txt"));
  auto rx = measure::read_bits(cases("rx_planted.txt"));
  for (auto& b : rx) b ^= 1;
  AlignOptions o;
  o.skip = 4;
  const auto r = align_bits(rx, tx, o);
  std::printf("  best: %zu errors of %zu at %ld\n", r.errors, r.bits, r.offset);
  CHECK(!r.aligned);
}

// ------------------------------------------------------------- long streams
TEST_CASE(long_stream) {
  // every offset that fits
  const auto tx = synth::prbs7(200000);
  std::vector<std::uint8_t> rx(tx.begin() + 12345, tx.begin() + 12345 + 150000);
  for (int k = 0; k < 17; ++k) rx[static_cast<std::size_t>(k) * 8821 + 5] ^= 1;
  AlignOptions o;
  o.expect = 12345;
  auto r = align_bits(rx, tx, o);
  CHECK_EQ(r.offset, 12345L);
  CHECK_EQ(r.bits, 150000u);
  CHECK_EQ(r.errors, 17u);
  CHECK_EQ(r.offsets_tried, 50001u);
  o.expect = 0;  // period alias nearest 0
  r = align_bits(rx, tx, o);
  CHECK_EQ(r.offset, 12345L % 127);
  CHECK_EQ(r.errors, 17u);
}

TEST_CASE(received_longer_than_sent) {
  const auto tx = synth::prbs7(100);
  const auto rx = synth::prbs7(200);
  CHECK_THROWS(align_bits(rx, tx, AlignOptions{}));
  AlignOptions o;
  o.skip = 200;
  CHECK_THROWS(align_bits(rx, tx, o));
}

TEST_CASE(partial_overlap) {
  // longer overlap wins
  const auto all = synth::prbs7(400);
  const std::vector<std::uint8_t> tx(all.begin(), all.begin() + 300);
  const std::vector<std::uint8_t> rx(all.begin() + 150, all.begin() + 350);
  AlignOptions o;
  o.min_bits = 100;
  o.expect = 150;
  const auto r = align_bits(rx, tx, o);
  CHECK_EQ(r.offset, 23L);
  CHECK_EQ(r.bits, 200u);
  CHECK_EQ(r.errors, 0u);
}

TEST_MAIN
