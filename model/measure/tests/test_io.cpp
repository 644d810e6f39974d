// =============================================================================
// test_io.cpp    readers on ngspice layouts and damaged files
// =============================================================================
#include "check.hpp"
#include "measure/io.hpp"

using measure::read_bits;
using measure::read_table;

static std::string cases(const char* f) { return std::string(MEASURE_CASES) + "/" + f; }

// ------------------------------------------------------------------- tables
TEST_CASE(table_ngspice_tran) {
  const auto t = read_table(cases("tran_two_vectors.txt"));
  CHECK_EQ(t.ncols(), 4u);
  CHECK_EQ(t.rows(), 229u);
  CHECK(t.names.empty());
  CHECK_EQ(t.cols[0][1], 5e-14);
  CHECK_EQ(t.cols[1][1], 1e-3);
  const auto w = measure::waveform_from_table(t, 2, 3);
  CHECK_EQ(w.t.back(), 1e-9);
}

TEST_CASE(table_ngspice_header) {
  const auto t = read_table(cases("tran_names.txt"));
  CHECK_EQ(t.ncols(), 4u);
  CHECK_EQ(t.rows(), 229u);
  CHECK_EQ(t.names.size(), 4u);
  CHECK(t.names[1] == "v(a)");
}

// damaged files refused
TEST_CASE(table_truncated_row) { CHECK_THROWS(read_table(cases("truncated_row.txt"))); }
TEST_CASE(table_cut_mid_number) { CHECK_THROWS(read_table(cases("cut_mid_number.txt"))); }
TEST_CASE(table_garbled) { CHECK_THROWS(read_table(cases("garbled.txt"))); }
TEST_CASE(table_missing) { CHECK_THROWS(read_table(cases("no_such_file.txt"))); }
TEST_CASE(table_empty) { CHECK_THROWS(read_table(cases("empty.txt"))); }
TEST_CASE(table_blank_between_rows) {
  CHECK_THROWS(read_table(cases("blank_between_rows.txt")));
}
TEST_CASE(bits_garbled) { CHECK_THROWS(read_bits(cases("bits_garbled.txt"))); }
TEST_CASE(bits_empty) { CHECK_THROWS(read_bits(cases("bits_empty.txt"))); }

// ---------------------------------------------------------------- waveforms
TEST_CASE(waveform_backwards) {
  const auto t = read_table(cases("time_backwards.txt"));
  CHECK_THROWS(measure::waveform_from_table(t, 0, 1));
  CHECK_THROWS(measure::waveform_from_table(t, 0, 2));  // no such column
}

TEST_CASE(waveform_interpolation) {
  // uneven steps, repeated point
  measure::Waveform w{{0.0, 1.0, 1.0, 4.0}, {0.0, 2.0, 3.0, 0.0}};
  CHECK_NEAR(w.at(0.5), 1.0, 1e-15);
  CHECK_NEAR(w.at(1.0), 3.0, 1e-15);   // later of the two
  CHECK_NEAR(w.at(2.5), 1.5, 1e-15);
  CHECK_NEAR(w.at(4.0), 0.0, 1e-15);
  CHECK_THROWS(w.at(4.5));
  CHECK_THROWS(w.at(-0.1));
}

TEST_CASE(waveform_difference) {
  const auto t = read_table(cases("tran_two_vectors.txt"));
  const auto d = measure::difference(measure::waveform_from_table(t, 0, 1),
                                     measure::waveform_from_table(t, 2, 3));
  for (std::size_t r = 0; r < t.rows(); ++r)
    CHECK_EQ(d.v[r], t.cols[1][r] - t.cols[3][r]);
  measure::Waveform other{{0.0, 2e-9}, {0.0, 1.0}};
  CHECK_THROWS(measure::difference(measure::waveform_from_table(t, 0, 1), other));
}

TEST_MAIN
