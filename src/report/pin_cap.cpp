// Pin capacitance against a driver's delay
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

std::string femtofarads_text(double farads) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g fF", farads * 1e15);
  return buffer;
}

std::string picoseconds_text(double seconds) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.2f ps", seconds * 1e12);
  return buffer;
}

// Sort by capacitance and check that the points can be interpolated.
std::vector<CapDelay> ordered(std::vector<CapDelay> points, const std::string& where) {
  if (points.size() < 2) fail(where, "fewer than two capacitor points");
  for (auto& point : points)
    if (!std::isfinite(point.cap_f) || !std::isfinite(point.delay_s) || !(point.cap_f > 0))
      fail(where, "a capacitor point that is not a positive finite number");

  // Sort and check the delay rises
  std::sort(points.begin(), points.end(), [](const CapDelay& left, const CapDelay& right) { return left.cap_f < right.cap_f; });
  for (size_t i = 1; i < points.size(); ++i)
    if (!(points[i].cap_f > points[i - 1].cap_f) || !(points[i].delay_s > points[i - 1].delay_s))
      fail(where, "the delay does not rise with the capacitance between " + femtofarads_text(points[i - 1].cap_f) + " (" +
                      picoseconds_text(points[i - 1].delay_s) + ") and " + femtofarads_text(points[i].cap_f) + " (" + picoseconds_text(points[i].delay_s) + ")");
  return points;
}

}  // namespace

const std::vector<double>& pin_cap_multiples() {
  static const std::vector<double> multiples = {0.4, 0.7, 1.0, 1.4, 2.0, 2.5};
  return multiples;
}

double equivalent_cap(std::vector<CapDelay> points, double delay_s, const std::string& where) {
  // Check the delay lies in range
  auto sorted = ordered(std::move(points), where);
  if (!std::isfinite(delay_s)) fail(where, "the delay into the pin is not a number");
  if (delay_s < sorted.front().delay_s || delay_s > sorted.back().delay_s)
    fail(where, "the delay into the pin, " + picoseconds_text(delay_s) + ", lies outside the capacitor range (" +
                    picoseconds_text(sorted.front().delay_s) + " at " + femtofarads_text(sorted.front().cap_f) + " to " +
                    picoseconds_text(sorted.back().delay_s) + " at " + femtofarads_text(sorted.back().cap_f) + ")");

  // Interpolate in the bracketing interval
  size_t i = 1;
  while (i + 1 < sorted.size() && delay_s > sorted[i].delay_s) ++i;
  const auto& below = sorted[i - 1];
  const auto& above = sorted[i];
  return below.cap_f + (delay_s - below.delay_s) * (above.cap_f - below.cap_f) / (above.delay_s - below.delay_s);
}

PinCapVerdict pin_cap_verdict(double written_f, const std::vector<CapDelay>& points, double pin_delay_s, double bound,
                              const std::string& where) {
  PinCapVerdict verdict;
  if (!std::isfinite(written_f) || !(written_f > 0)) fail(where, "the written capacitance is not a positive number");
  auto sorted = ordered(points, where);
  if (!std::isfinite(pin_delay_s)) fail(where, "the delay into the pin is not a number");

  // Report a delay out of range without throwing
  if (pin_delay_s < sorted.front().delay_s || pin_delay_s > sorted.back().delay_s) {
    verdict.equivalent_f = std::nan("");
    verdict.error = std::nan("");
    verdict.why = "the delay into the pin, " + picoseconds_text(pin_delay_s) + ", lies outside the capacitor range (" +
                  femtofarads_text(sorted.front().cap_f) + " to " + femtofarads_text(sorted.back().cap_f) + ")";
    return verdict;
  }

  // Judge the written value
  verdict.equivalent_f = equivalent_cap(sorted, pin_delay_s, where);
  verdict.error = written_f / verdict.equivalent_f - 1;
  verdict.pass = std::fabs(verdict.error) <= bound;
  if (!verdict.pass)
    verdict.why = "the written " + femtofarads_text(written_f) + " misses the equivalent " + femtofarads_text(verdict.equivalent_f) +
                  " by more than " + std::to_string(static_cast<int>(std::lround(bound * 100))) + "%";
  return verdict;
}

size_t worst_pin_cap(const std::vector<PinCapVerdict>& verdicts, const std::string& where) {
  if (verdicts.empty()) fail(where, "no pin to judge");
  size_t worst = 0;
  auto rank = [](const PinCapVerdict& verdict) {
    return std::isfinite(verdict.error) ? std::fabs(verdict.error) : INFINITY;
  };
  for (size_t i = 1; i < verdicts.size(); ++i)
    if (rank(verdicts[i]) > rank(verdicts[worst])) worst = i;
  return worst;
}

StageDelays read_stage_delays(const std::string& log, const std::string& tag, size_t count, const std::string& where) {
  // Find the stage's one line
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

  // Read its values
  auto value = [&](const std::string& name) {
    std::smatch match;
    if (!std::regex_search(found, match, std::regex("(?:^|\\s)" + name + "=(\\S*)")) || match[1].str().empty())
      fail(stage, name + " missing (a meas failed)");
    return parse_number(match[1].str(), stage + ", " + name);
  };
  StageDelays delays;
  delays.pin_s = value("pin");
  for (size_t i = 0; i < count; ++i) delays.caps_s.push_back(value("c" + std::to_string(i)));
  return delays;
}

}  // namespace husk::report
