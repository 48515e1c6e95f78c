#include "report/pin_cap.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::report {

namespace {

std::string fF(double f) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g fF", f * 1e15);
  return b;
}

std::string ps(double s) {
  char b[32];
  std::snprintf(b, sizeof b, "%.2f ps", s * 1e12);
  return b;
}

// Sort by capacitance and check that the points can be interpolated.
std::vector<CapDelay> ordered(std::vector<CapDelay> points, const std::string& where) {
  if (points.size() < 2) fail(where, "fewer than two capacitor points");
  for (auto& p : points)
    if (!std::isfinite(p.cap_f) || !std::isfinite(p.delay_s) || !(p.cap_f > 0))
      fail(where, "a capacitor point that is not a positive finite number");
  std::sort(points.begin(), points.end(), [](const CapDelay& a, const CapDelay& b) { return a.cap_f < b.cap_f; });
  for (size_t i = 1; i < points.size(); ++i)
    if (!(points[i].cap_f > points[i - 1].cap_f) || !(points[i].delay_s > points[i - 1].delay_s))
      fail(where, "the delay does not rise with the capacitance between " + fF(points[i - 1].cap_f) + " (" +
                      ps(points[i - 1].delay_s) + ") and " + fF(points[i].cap_f) + " (" + ps(points[i].delay_s) + ")");
  return points;
}

}  // namespace

const std::vector<double>& pin_cap_multiples() {
  static const std::vector<double> multiples = {0.4, 0.7, 1.0, 1.4, 2.0, 2.5};
  return multiples;
}

double equivalent_cap(std::vector<CapDelay> points, double delay_s, const std::string& where) {
  auto p = ordered(std::move(points), where);
  if (!std::isfinite(delay_s)) fail(where, "the delay into the pin is not a number");
  if (delay_s < p.front().delay_s || delay_s > p.back().delay_s)
    fail(where, "the delay into the pin, " + ps(delay_s) + ", lies outside the capacitor range (" +
                    ps(p.front().delay_s) + " at " + fF(p.front().cap_f) + " to " + ps(p.back().delay_s) + " at " +
                    fF(p.back().cap_f) + ")");
  size_t i = 1;
  while (i + 1 < p.size() && delay_s > p[i].delay_s) ++i;
  const auto& a = p[i - 1];
  const auto& b = p[i];
  return a.cap_f + (delay_s - a.delay_s) * (b.cap_f - a.cap_f) / (b.delay_s - a.delay_s);
}

PinCapVerdict pin_cap_verdict(double written_f, const std::vector<CapDelay>& points, double pin_delay_s, double bound,
                              const std::string& where) {
  PinCapVerdict v;
  if (!std::isfinite(written_f) || !(written_f > 0)) fail(where, "the written capacitance is not a positive number");
  auto p = ordered(points, where);
  if (!std::isfinite(pin_delay_s)) fail(where, "the delay into the pin is not a number");
  if (pin_delay_s < p.front().delay_s || pin_delay_s > p.back().delay_s) {
    v.equivalent_f = std::nan("");
    v.error = std::nan("");
    v.why = "the delay into the pin, " + ps(pin_delay_s) + ", lies outside the capacitor range (" +
            fF(p.front().cap_f) + " to " + fF(p.back().cap_f) + ")";
    return v;
  }
  v.equivalent_f = equivalent_cap(p, pin_delay_s, where);
  v.error = written_f / v.equivalent_f - 1;
  v.pass = std::fabs(v.error) <= bound;
  if (!v.pass)
    v.why = "the written " + fF(written_f) + " misses the equivalent " + fF(v.equivalent_f) + " by more than " +
            std::to_string(static_cast<int>(std::lround(bound * 100))) + "%";
  return v;
}

size_t worst_pin_cap(const std::vector<PinCapVerdict>& verdicts, const std::string& where) {
  if (verdicts.empty()) fail(where, "no pin to judge");
  size_t worst = 0;
  auto rank = [](const PinCapVerdict& v) { return std::isfinite(v.error) ? std::fabs(v.error) : INFINITY; };
  for (size_t i = 1; i < verdicts.size(); ++i)
    if (rank(verdicts[i]) > rank(verdicts[worst])) worst = i;
  return worst;
}

StageDelays read_stage_delays(const std::string& log, const std::string& tag, size_t count, const std::string& where) {
  std::string stage = where + ", stage " + tag;
  std::string found;
  int lines = 0;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    auto words = split_ws(line);
    if (words.size() >= 2 && words[0] == "PINCAP" && words[1] == tag) {
      found = line;
      ++lines;
    }
  }
  if (lines != 1) fail(stage, std::to_string(lines) + " PINCAP lines, expected 1");

  auto value = [&](const std::string& name) {
    std::smatch m;
    if (!std::regex_search(found, m, std::regex("(?:^|\\s)" + name + "=(\\S*)")) || m[1].str().empty())
      fail(stage, name + " missing (a meas failed)");
    return parse_number(m[1].str(), stage + ", " + name);
  };
  StageDelays d;
  d.pin_s = value("pin");
  for (size_t i = 0; i < count; ++i) d.caps_s.push_back(value("c" + std::to_string(i)));
  return d;
}

}  // namespace husk::report
