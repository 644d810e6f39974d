// =============================================================================
// check.hpp    small self-contained test runner
// =============================================================================
#pragma once

#include <cmath>
#include <cstdio>
#include <exception>
#include <functional>
#include <map>
#include <string>

#include "measure/io.hpp"

namespace check {

// ------------------------------------------------------------ registry
inline std::map<std::string, std::function<void()>>& registry() {
  static std::map<std::string, std::function<void()>> r;
  return r;
}
inline int& failures() {
  static int n = 0;
  return n;
}
inline void fail(const char* file, int line, const std::string& what) {
  std::printf("  FAIL %s:%d: %s\n", file, line, what.c_str());
  ++failures();
}
struct Reg {
  Reg(const char* n, std::function<void()> f) { registry()[n] = std::move(f); }
};

// ---------------------------------------------------------------- runner
inline int main(int argc, char** argv) {
  auto& reg = registry();
  int bad = 0, run = 0;
  auto one = [&](const std::string& name, const std::function<void()>& f) {
    const int before = failures();
    ++run;
    try {
      f();
    } catch (const std::exception& e) {
      fail(__FILE__, __LINE__, std::string("unexpected exception: ") + e.what());
    }
    const bool ok = failures() == before;
    std::printf("%s %s\n", ok ? "PASS" : "FAIL", name.c_str());
    if (!ok) ++bad;
  };
  if (argc > 1) {
    for (int i = 1; i < argc; ++i) {
      auto it = reg.find(argv[i]);
      if (it == reg.end()) {
        std::printf("FAIL %s: no such test case\n", argv[i]);
        ++bad;
        continue;
      }
      one(it->first, it->second);
    }
  } else {
    for (const auto& kv : reg) one(kv.first, kv.second);
  }
  std::printf("%d of %d cases passed\n", run - bad, run);
  return bad == 0 && run > 0 ? 0 : 1;
}

}  // namespace check

// ---------------------------------------------------------------- checks
#define TEST_CASE(name)                                   \
  static void test_##name();                              \
  static const check::Reg reg_##name(#name, test_##name); \
  static void test_##name()

#define CHECK(c)                                    \
  do {                                              \
    if (!(c)) check::fail(__FILE__, __LINE__, #c); \
  } while (0)

namespace check {
inline std::string show(double x) {
  char b[40];
  std::snprintf(b, sizeof b, "%.9g", x);
  return b;
}
}  // namespace check

#define CHECK_EQ(a, b)                                                        \
  do {                                                                        \
    const auto va_ = (a);                                                     \
    const auto vb_ = (b);                                                     \
    if (!(va_ == vb_))                                                        \
      check::fail(__FILE__, __LINE__,                                         \
                  std::string(#a " == " #b ": ") +                            \
                      check::show(static_cast<double>(va_)) + " vs " +        \
                      check::show(static_cast<double>(vb_)));                 \
  } while (0)

#define CHECK_NEAR(a, b, tol)                                                 \
  do {                                                                        \
    const double va_ = (a), vb_ = (b);                                        \
    if (!(std::fabs(va_ - vb_) <= (tol)))                                     \
      check::fail(__FILE__, __LINE__,                                         \
                  std::string(#a " ~ " #b ": ") + check::show(va_) + " vs " + \
                      check::show(vb_) + " (tol " + check::show(tol) + ")"); \
  } while (0)

// clear refusal, not a crash
#define CHECK_THROWS(expr)                                                   \
  do {                                                                       \
    bool threw_ = false;                                                     \
    try {                                                                    \
      (void)(expr);                                                          \
    } catch (const measure::Error& e_) {                                     \
      threw_ = true;                                                         \
      std::printf("  refused as expected: %s\n", e_.what());                 \
    }                                                                        \
    if (!threw_) check::fail(__FILE__, __LINE__, "no error from " #expr);    \
  } while (0)

#define TEST_MAIN \
  int main(int argc, char** argv) { return check::main(argc, argv); }
