// =============================================================================
// params.cpp    parameter folder reader with file and line errors
// =============================================================================
#include "link/params.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <set>
#include <sstream>

namespace link_model {
namespace {

// ------------------------------------------------------------ text helpers
std::string slurp(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  if (!in) throw Error(path + ": cannot open (missing file?)");
  std::string text((std::istreambuf_iterator<char>(in)),
                   std::istreambuf_iterator<char>());
  if (in.bad()) throw Error(path + ": read error");
  if (text.empty()) throw Error(path + ": empty file");
  if (text.back() != '\n')
    throw Error(path + ": last line has no line end (file cut short?)");
  return text;
}

std::string trim(const std::string& s) {
  const auto a = s.find_first_not_of(" \t\r");
  if (a == std::string::npos) return "";
  const auto b = s.find_last_not_of(" \t\r");
  return s.substr(a, b - a + 1);
}

std::vector<std::string> split(const std::string& s) {
  std::vector<std::string> tokens;
  std::istringstream in(s);
  for (std::string t; in >> t;) tokens.push_back(t);
  return tokens;
}

std::string where(const std::string& path, std::size_t line) {
  return path + ":" + std::to_string(line) + ": ";
}

double number(const std::string& token, const std::string& path,
              std::size_t line) {
  errno = 0;
  char* end = nullptr;
  const double v = std::strtod(token.c_str(), &end);
  if (token.empty() || end != token.c_str() + token.size() || errno == ERANGE ||
      !std::isfinite(v))
    throw Error(where(path, line) + "not a number: '" + token + "'");
  return v;
}

long whole(const std::string& token, const std::string& path,
           std::size_t line) {
  const double v = number(token, path, line);
  if (v != std::floor(v) || std::fabs(v) > 9.0e15)
    throw Error(where(path, line) + "not a whole number: '" + token + "'");
  return static_cast<long>(v);
}

void in_range(double v, double low, double high, const std::string& what,
              const std::string& path, std::size_t line) {
  if (!(v >= low && v <= high))
    throw Error(where(path, line) + what + " = " + measure::to_text(v) +
                " is out of range (" + measure::to_text(low) + " to " +
                measure::to_text(high) + ")");
}

// ------------------------------------------------------- two-column files
// time and volts, rising
measure::Waveform read_two_columns(const std::string& path, double ui) {
  const std::string text = slurp(path);
  measure::Waveform w;
  std::istringstream in(text);
  std::size_t lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    const auto tokens = split(line);
    if (tokens.empty()) continue;
    if (tokens.size() != 2)
      throw Error(where(path, lineno) + std::to_string(tokens.size()) +
                  " columns, expected 2 (time in s, volts)");
    const double t = number(tokens[0], path, lineno);
    const double v = number(tokens[1], path, lineno);
    in_range(v, -5.0, 5.0, "voltage", path, lineno);
    in_range(t, -1e-6, 1e-6, "time", path, lineno);
    if (!w.t.empty() && !(t > w.t.back()))
      throw Error(where(path, lineno) + "time " + measure::to_text(t) +
                  " s does not rise past the line before");
    w.t.push_back(t);
    w.v.push_back(v);
  }
  if (w.t.size() < 16)
    throw Error(path + ": " + std::to_string(w.t.size()) +
                " data lines, at least 16 needed");
  if (w.t.back() - w.t.front() < 2 * ui)
    throw Error(path + ": spans " + measure::to_text(w.t.back() - w.t.front()) +
                " s, less than two unit intervals");
  return w;
}

struct Entry {
  std::string value;
  std::size_t line = 0;
};

}  // namespace

// ---------------------------------------------------------------- model.txt
Params read_model_text(const std::string& path, Scope scope) {
  const std::string text = slurp(path);
  Params p;
  p.scope = scope;
  const bool training = scope == Scope::training;
  std::map<std::string, Entry> keys;
  std::set<std::string> known = {
      "corner", "ui_s", "step_amp_v", "tap0_full", "tap1_full", "tap2_full",
      "slicer_delay_s", "edge_sigma_s", "edge_seed", "slicer_sigma_v", "path_sigma_v", "offset_seed",
      "ring_fine_tau_s", "summer_g_none_s", "summer_c_none_f"};
  for (int k = 0; k < 8; ++k) known.insert("edge_offset_s_" + std::to_string(k));
  for (int k = 0; k < 3; ++k) {
    known.insert("summer_g_tap" + std::to_string(k) + "_s");
    known.insert("summer_c_tap" + std::to_string(k) + "_f");
  }

  struct CalLine { long code, value; std::size_t line; };
  struct RingLine { long band, fine; double frequency; std::size_t line; };
  std::vector<CalLine> cal_lines;
  std::vector<std::pair<FilterStep, std::size_t>> filter_lines;
  std::vector<RingLine> ring_lines;

  std::istringstream in(text);
  std::size_t lineno = 0;
  for (std::string line; std::getline(in, line);) {
    ++lineno;
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    if (trim(line).empty()) continue;

    const auto equals = line.find('=');
    if (equals != std::string::npos) {
      const std::string key = trim(line.substr(0, equals));
      const std::string value = trim(line.substr(equals + 1));
      if (!known.count(key))
        throw Error(where(path, lineno) + "unknown key '" + key + "'");
      if (keys.count(key))
        throw Error(where(path, lineno) + "'" + key + "' given twice (first on line " +
                    std::to_string(keys[key].line) + ")");
      if (value.empty() || split(value).size() != 1)
        throw Error(where(path, lineno) + "'" + key + "' needs one value");
      keys[key] = {value, lineno};
      continue;
    }

    const auto tokens = split(line);
    if (tokens[0] == "cal_q") {
      if (tokens.size() != 3)
        throw Error(where(path, lineno) + "cal_q needs CODE VALUE");
      cal_lines.push_back({whole(tokens[1], path, lineno),
                           whole(tokens[2], path, lineno), lineno});
    } else if (tokens[0] == "ring") {
      if (tokens.size() != 4)
        throw Error(where(path, lineno) + "ring needs BAND FINE FREQ_HZ");
      ring_lines.push_back({whole(tokens[1], path, lineno),
                            whole(tokens[2], path, lineno),
                            number(tokens[3], path, lineno), lineno});
    } else if (tokens[0] == "tap_steps") {
      if (tokens.size() != 2)
        throw Error(where(path, lineno) + "tap_steps needs GSEL");
      const long g = whole(tokens[1], path, lineno);
      in_range(static_cast<double>(g), 0, 1, "tap_steps gain select", path, lineno);
      if (p.has_tap_steps[static_cast<std::size_t>(g)])
        throw Error(where(path, lineno) + "tap_steps " + std::to_string(g) + " given twice");
      p.has_tap_steps[static_cast<std::size_t>(g)] = true;
    } else if (tokens[0] == "filter_step") {
      if (tokens.size() != 5)
        throw Error(where(path, lineno) + "filter_step needs GSEL TAP0 TAP1 TAP2");
      FilterStep f;
      f.gsel = static_cast<int>(whole(tokens[1], path, lineno));
      f.tap0 = static_cast<int>(whole(tokens[2], path, lineno));
      f.tap1 = static_cast<int>(whole(tokens[3], path, lineno));
      f.tap2 = static_cast<int>(whole(tokens[4], path, lineno));
      filter_lines.push_back({f, lineno});
    } else {
      throw Error(where(path, lineno) +
                  "neither 'key = value' nor a cal_q, ring, tap_steps or filter_step line: '" +
                  trim(line) + "'");
    }
  }

  // scalar keys
  auto get = [&](const std::string& key) -> const Entry& {
    auto it = keys.find(key);
    if (it == keys.end()) throw Error(path + ": no line '" + key + " = ...'");
    return it->second;
  };
  auto value = [&](const std::string& key, double low, double high) {
    const Entry& e = get(key);
    const double v = number(e.value, path, e.line);
    in_range(v, low, high, key, path, e.line);
    return v;
  };
  auto integer = [&](const std::string& key, long low, long high) {
    const Entry& e = get(key);
    const long v = whole(e.value, path, e.line);
    in_range(static_cast<double>(v), static_cast<double>(low),
             static_cast<double>(high), key, path, e.line);
    return static_cast<int>(v);
  };

  p.corner = get("corner").value;
  p.ui = value("ui_s", 1e-10, 1e-8);
  p.step_amplitude = value("step_amp_v", 1e-3, 2.0);
  p.tap_full = {integer("tap0_full", 1, 15), integer("tap1_full", 1, 31),
                integer("tap2_full", 1, 7)};
  p.slicer_delay = value("slicer_delay_s", 0.0, p.ui);
  for (int k = 0; k < 8; ++k)
    p.edge_offset[static_cast<std::size_t>(k)] =
        value("edge_offset_s_" + std::to_string(k), -p.ui / 4, p.ui / 4);
  p.edge_sigma = value("edge_sigma_s", 0.0, p.ui / 8);
  p.slicer_sigma = value("slicer_sigma_v", 0.0, 0.2);
  p.path_sigma = value("path_sigma_v", 0.0, 0.2);
  auto seed = [&](const std::string& key) {
    const Entry& e = get(key);
    const long v = whole(e.value, path, e.line);
    in_range(static_cast<double>(v), 0, 9.0e15, key, path, e.line);
    return static_cast<std::uint64_t>(v);
  };
  p.offset_seed = seed("offset_seed");
  p.edge_seed = seed("edge_seed");
  // optional front-end parts
  auto needed = [&](const std::string& key, bool part_needed) {
    return part_needed || keys.count(key) != 0;
  };
  if (needed("ring_fine_tau_s", training)) p.ring_fine_tau = value("ring_fine_tau_s", 0.0, 1e-6);
  const bool summer = training || p.has_tap_steps[0] || p.has_tap_steps[1];
  if (needed("summer_g_none_s", summer)) p.summer_g_none = value("summer_g_none_s", 1e-5, 1.0);
  if (needed("summer_c_none_f", summer)) p.summer_c_none = value("summer_c_none_f", 1e-15, 1e-10);
  for (int k = 0; k < 3; ++k) {
    const std::string g = "summer_g_tap" + std::to_string(k) + "_s";
    const std::string c = "summer_c_tap" + std::to_string(k) + "_f";
    if (needed(g, summer)) p.summer_g_tap[static_cast<std::size_t>(k)] = value(g, 1e-5, 1.0);
    if (needed(c, summer)) p.summer_c_tap[static_cast<std::size_t>(k)] = value(c, 1e-15, 1e-10);
  }

  // whole filter's steps: codes in range, none twice
  for (const auto& [f, line] : filter_lines) {
    in_range(f.gsel, 0, 1, "filter_step gain select", path, line);
    in_range(f.tap0, 0, p.tap_full[0], "filter_step tap 0", path, line);
    in_range(f.tap1, 0, p.tap_full[1], "filter_step tap 1", path, line);
    in_range(f.tap2, 0, p.tap_full[2], "filter_step tap 2", path, line);
    for (const auto& other : p.filter_steps)
      if (other.gsel == f.gsel && other.tap0 == f.tap0 && other.tap1 == f.tap1 &&
          other.tap2 == f.tap2)
        throw Error(where(path, line) + "filter_step given twice");
    p.filter_steps.push_back(f);
  }

  // calibration comparator table
  std::array<std::size_t, 32> cal_seen{};
  for (const auto& c : cal_lines) {
    in_range(static_cast<double>(c.code), 0, 31, "cal_q code", path, c.line);
    in_range(static_cast<double>(c.value), 0, 1, "cal_q value", path, c.line);
    auto& seen = cal_seen[static_cast<std::size_t>(c.code)];
    if (seen)
      throw Error(where(path, c.line) + "cal_q code " + std::to_string(c.code) +
                  " given twice (first on line " + std::to_string(seen) + ")");
    seen = c.line;
    p.cal_q[static_cast<std::size_t>(c.code)] = static_cast<int>(c.value);
  }
  for (int code = 0; code < 32 && (training || !cal_lines.empty()); ++code)
    if (!cal_seen[static_cast<std::size_t>(code)])
      throw Error(path + ": no cal_q line for code " + std::to_string(code));

  // ring table
  std::array<std::map<int, std::pair<double, std::size_t>>, 8> bands;
  for (const auto& r : ring_lines) {
    in_range(static_cast<double>(r.band), 0, 7, "ring band", path, r.line);
    in_range(static_cast<double>(r.fine), 0, 511, "ring fine code", path, r.line);
    in_range(r.frequency, 1e7, 1e10, "ring frequency", path, r.line);
    auto& band = bands[static_cast<std::size_t>(r.band)];
    const int fine = static_cast<int>(r.fine);
    if (band.count(fine))
      throw Error(where(path, r.line) + "ring band " + std::to_string(r.band) +
                  " fine " + std::to_string(fine) + " given twice (first on line " +
                  std::to_string(band[fine].second) + ")");
    band[fine] = {r.frequency, r.line};
  }
  for (std::size_t b = 0; b < 8 && (training || !ring_lines.empty()); ++b) {
    const auto& band = bands[b];
    if (!band.count(0) || !band.count(511))
      throw Error(path + ": ring band " + std::to_string(b) +
                  " needs both end codes (fine 0 and 511)");
    double last = 0;
    for (const auto& [fine, entry] : band) {
      if (!(entry.first > last))
        throw Error(where(path, entry.second) + "ring band " + std::to_string(b) +
                    " fine " + std::to_string(fine) +
                    ": frequency does not rise with the fine code");
      last = entry.first;
      p.ring[b].fine.push_back(fine);
      p.ring[b].frequency.push_back(entry.first);
    }
  }
  return p;
}

// ------------------------------------------------------------- whole folder
Params read_params(const std::string& folder, Scope scope) {
  Params p = read_model_text(folder + "/model.txt", scope);
  p.folder = folder;
  p.pulse_long = read_two_columns(folder + "/pulse_fe_long.txt", p.ui);
  // long-only folder
  p.has_short = std::ifstream(folder + "/pulse_fe_short.txt").good();
  if (p.has_short) p.pulse_short = read_two_columns(folder + "/pulse_fe_short.txt", p.ui);
  if (p.has_tap_steps[1] && !p.has_short)
    throw Error(folder + "/model.txt: a long-only folder has 'tap_steps 1'");
  for (int g = 0; g < 2; ++g) {
    if (!p.has_tap_steps[static_cast<std::size_t>(g)]) continue;
    for (int k = 0; k < 3; ++k)
      p.step[static_cast<std::size_t>(k)][static_cast<std::size_t>(g)] =
          read_two_columns(folder + "/step_tap" + std::to_string(k) + "_g" +
                               std::to_string(g) + ".txt",
                           p.ui);
  }
  if (!p.has_tap_steps[0] && !p.has_tap_steps[1] && p.filter_steps.empty())
    throw Error(folder + "/model.txt: no 'tap_steps' and no 'filter_step' line: the folder has no filter");
  for (auto& f : p.filter_steps) {
    if (f.gsel == 1 && !p.has_short)
      throw Error(folder + "/model.txt: a long-only folder has a gain-select-1 filter_step");
    f.step = read_two_columns(folder + "/step_filter_g" + std::to_string(f.gsel) + "_" +
                                  std::to_string(f.tap0) + "_" + std::to_string(f.tap1) + "_" +
                                  std::to_string(f.tap2) + ".txt",
                              p.ui);
  }
  return p;
}

// ------------------------------------------------------------ ring frequency
double Params::ring_frequency(int band, double fine) const {
  const RingBand& r = ring[static_cast<std::size_t>(std::clamp(band, 0, 7))];
  fine = std::clamp(fine, 0.0, 511.0);
  std::size_t j = 1;
  while (j + 1 < r.fine.size() && fine > r.fine[j]) ++j;
  const double f0 = r.fine[j - 1], f1 = r.fine[j];
  const double x = (fine - f0) / (f1 - f0);
  return r.frequency[j - 1] + (r.frequency[j] - r.frequency[j - 1]) * x;
}

}  // namespace link_model
