// =============================================================================
// cli.hpp    options and exit codes of the measurement tools
// =============================================================================
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>
#include <vector>

#include "measure/io.hpp"

namespace cli {

// ------------------------------------------------------------------ options
struct Args {
  std::map<std::string, std::string> opt;
  std::vector<std::string> positional;

  // bare arguments up to a count
  Args(int argc, char** argv, const std::set<std::string>& known,
       const char* usage, std::size_t max_positional = 0) {
    for (int i = 1; i < argc; ++i) {
      std::string a = argv[i];
      if (a == "-h" || a == "--help") {
        std::fputs(usage, stdout);
        std::exit(0);
      }
      if (a.rfind("--", 0) != 0) {
        if (positional.size() >= max_positional)
          throw measure::Error("unexpected argument '" + a + "'");
        positional.push_back(a);
        continue;
      }
      std::string name = a.substr(2), val;
      const auto eq = name.find('=');
      if (eq != std::string::npos) {
        val = name.substr(eq + 1);
        name = name.substr(0, eq);
      } else {
        if (i + 1 >= argc) throw measure::Error("--" + name + " needs a value");
        val = argv[++i];
      }
      if (!known.count(name)) throw measure::Error("unknown option --" + name);
      if (opt.count(name)) throw measure::Error("--" + name + " given twice");
      opt[name] = val;
    }
  }

  // strict values
  bool has(const std::string& n) const { return opt.count(n) != 0; }

  std::string str(const std::string& n) const {
    auto it = opt.find(n);
    if (it == opt.end()) throw measure::Error("--" + n + " is required");
    return it->second;
  }

  double num(const std::string& n, double dflt) const {
    return has(n) ? to_num(n, str(n)) : dflt;
  }
  double num(const std::string& n) const { return to_num(n, str(n)); }

  long integer(const std::string& n, long dflt) const {
    if (!has(n)) return dflt;
    const std::string s = str(n);
    errno = 0;
    char* end = nullptr;
    const long v = std::strtol(s.c_str(), &end, 10);
    if (s.empty() || *end || errno == ERANGE)
      throw measure::Error("--" + n + ": not an integer: '" + s + "'");
    return v;
  }

 private:
  static double to_num(const std::string& n, const std::string& s) {
    errno = 0;
    char* end = nullptr;
    const double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end || errno == ERANGE || !std::isfinite(v))
      throw measure::Error("--" + n + ": not a number: '" + s + "'");
    return v;
  }
};

// ------------------------------------------------------------------- runner
// any error exits 1
template <class F>
int run(const char* tool, F body) {
  try {
    return body();
  } catch (const std::exception& e) {
    std::fprintf(stderr, "%s: error: %s\n", tool, e.what());
    return 1;
  }
}

}  // namespace cli
