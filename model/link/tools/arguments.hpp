// =============================================================================
// arguments.hpp    options and flags of the link tools
// =============================================================================
#pragma once

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <string>

#include "measure/io.hpp"

namespace arguments {

// ------------------------------------------------------------- parsed values
struct Parsed {
  std::map<std::string, std::string> values;
  std::set<std::string> flags;

  bool has(const std::string& name) const { return values.count(name) != 0; }
  bool flag(const std::string& name) const { return flags.count(name) != 0; }

  std::string text(const std::string& name) const {
    auto it = values.find(name);
    if (it == values.end()) throw measure::Error("--" + name + " is required");
    return it->second;
  }
  std::string text(const std::string& name, const std::string& fallback) const {
    return has(name) ? text(name) : fallback;
  }

  double number(const std::string& name) const {
    const std::string s = text(name);
    errno = 0;
    char* end = nullptr;
    const double v = std::strtod(s.c_str(), &end);
    if (s.empty() || *end || errno == ERANGE || !std::isfinite(v))
      throw measure::Error("--" + name + ": not a number: '" + s + "'");
    return v;
  }
  double number(const std::string& name, double fallback) const {
    return has(name) ? number(name) : fallback;
  }

  long integer(const std::string& name) const {
    const std::string s = text(name);
    errno = 0;
    char* end = nullptr;
    const long v = std::strtol(s.c_str(), &end, 10);
    if (s.empty() || *end || errno == ERANGE)
      throw measure::Error("--" + name + ": not a whole number: '" + s + "'");
    return v;
  }
  long integer(const std::string& name, long fallback) const {
    return has(name) ? integer(name) : fallback;
  }
  long integer(const std::string& name, long low, long high) const {
    const long v = integer(name);
    if (v < low || v > high)
      throw measure::Error("--" + name + " = " + std::to_string(v) + " is out of range (" +
                           std::to_string(low) + " to " + std::to_string(high) + ")");
    return v;
  }
};

// ------------------------------------------------------------------- parser
// --name value, or a flag
inline Parsed parse(int argc, char** argv, int first,
                    const std::set<std::string>& options,
                    const std::set<std::string>& flags, const char* usage) {
  Parsed out;
  for (int i = first; i < argc; ++i) {
    std::string a = argv[i];
    if (a == "-h" || a == "--help") {
      std::fputs(usage, stdout);
      std::exit(0);
    }
    if (a.rfind("--", 0) != 0) throw measure::Error("unexpected argument '" + a + "'");
    std::string name = a.substr(2), value;
    const auto equals = name.find('=');
    const bool inline_value = equals != std::string::npos;
    if (inline_value) {
      value = name.substr(equals + 1);
      name = name.substr(0, equals);
    }
    if (flags.count(name)) {
      if (inline_value) throw measure::Error("--" + name + " takes no value");
      if (!out.flags.insert(name).second) throw measure::Error("--" + name + " given twice");
      continue;
    }
    if (!options.count(name)) throw measure::Error("unknown option --" + name);
    if (!inline_value) {
      if (i + 1 >= argc) throw measure::Error("--" + name + " needs a value");
      value = argv[++i];
    }
    if (out.values.count(name)) throw measure::Error("--" + name + " given twice");
    out.values[name] = value;
  }
  return out;
}

}  // namespace arguments
