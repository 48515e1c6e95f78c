// Check decisions
#include "report/checks.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <regex>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::report {

std::string nmos_fall_key(const std::string& kit, const std::string& cell, const std::string& arc) {
  return "husk:nmos_fall:" + kit + "/" + cell + "/" + arc;
}

std::string of_fresh_text(double delta_s, double fresh_s) {
  if (!(fresh_s > 0) || !std::isfinite(delta_s)) return "-";
  char text[32];
  std::snprintf(text, sizeof text, "%.1f%%", delta_s / fresh_s * 100);
  return text;
}

std::string listing_title(const std::string& title, int failures) {
  if (failures <= 0) return "# " + title;
  return "# FAILED CHECK (" + std::to_string(failures) + (failures == 1 ? " failure" : " failures") + "): " + title;
}

double stress_need_s(double fresh_s) { return 2 * std::max(0.05 * std::fabs(fresh_s), 2e-12); }

bool meets_stress(double fresh_s, double aged_s) {
  // Allow a relative slack of 1e-12 (1e-23 s at 10 ps), because aged minus fresh exactly at the
  // need must pass and double rounding can put it a few ulps short.
  double need = stress_need_s(fresh_s);
  return aged_s - fresh_s >= need * (1 - 1e-12);
}

std::optional<DelayItem> parse_delay_item(const std::string& name, const std::string& text, const std::string& where) {
  static const std::regex name_form(R"(^([^/]+)/([^/]+)/delay/([^-/]+)-([^/]+)/(rise|fall)(/[a-z_]+)?$)");
  static const std::regex point_form(R"(at slew ([0-9.eE+-]+) ps\b.*\bload ([0-9.eE+-]+) fF)");

  // Read the item name
  std::smatch match;
  if (!std::regex_match(name, match, name_form)) return std::nullopt;
  DelayItem item;
  item.cell = match[1];
  item.corner = match[2];
  item.related = match[3];
  item.pin = match[4];
  item.edge = match[5];
  item.suffix = match[6].matched ? match[6].str().substr(1) : "";

  // Read the point from the text
  std::smatch point_match;
  if (!std::regex_search(text, point_match, point_form)) fail(where, name + ": no slew and load in '" + text + "'");
  auto number = [&](const std::string& word) { return parse_number(word, where + ": " + name); };
  item.slew_s = number(point_match[1]) * 1e-12;
  item.load_f = number(point_match[2]) * 1e-15;
  if (!(item.slew_s > 0) || !(item.load_f > 0)) fail(where, name + ": slew and load must be positive");
  return item;
}

bool vth_within(double shift_v, double expected_v, double tolerance_v) {
  return std::fabs(shift_v - expected_v) <= tolerance_v;
}

RampVerdict ramp_verdict(double listed_s, double right_s, double none_s, double twice_s, double tolerance) {
  // Refuse values that are not numbers
  RampVerdict verdict;
  for (double x : {listed_s, right_s, none_s, twice_s, tolerance})
    if (!std::isfinite(x)) {
      verdict.why = "a value that is not a number";
      return verdict;
    }
  if (!(std::fabs(right_s) > 0)) {
    verdict.why = "the hand deck's delay is zero";
    return verdict;
  }

  // Judge the error and the power
  verdict.error = std::fabs(listed_s - right_s) / std::fabs(right_s);
  verdict.power = std::min(std::fabs(none_s - right_s), std::fabs(twice_s - right_s)) / std::fabs(right_s);
  if (verdict.power <= 3 * tolerance)
    verdict.why = "the wrong derates lie within 3 x the tolerance of the right one: this entry cannot tell them apart";
  else if (verdict.error > tolerance)
    verdict.why = "the Liberty entry misses the hand deck";
  else
    verdict.pass = true;
  return verdict;
}

std::map<std::string, std::string> parse_pending(const std::string& text, const std::string& source) {
  std::map<std::string, std::string> rows;
  std::istringstream in(text);
  std::string line;
  int line_number = 0;
  while (std::getline(in, line)) {
    ++line_number;
    auto row = trim(line);
    if (row.empty() || row[0] == '#') continue;
    auto words = split_ws(row);
    std::string where = source + ":" + std::to_string(line_number);
    if (words[0].find(':') == std::string::npos) fail(where, "a key without NAME:CHECK: " + words[0]);
    if (words.size() < 4) fail(where, words[0] + " needs its reason, in three words or more");
    if (!rows.emplace(words[0], trim(row.substr(words[0].size()))).second) fail(where, words[0] + " is listed twice");
  }
  return rows;
}

std::vector<std::string> waived_accuracy_rows(const std::map<std::string, std::string>& rows) {
  std::vector<std::string> out;
  for (auto& [key, reason] : rows) {
    auto first = key.find(':');
    auto second = key.find(':', first + 1);
    std::string check = lower(key.substr(first + 1, second == std::string::npos ? std::string::npos : second - first - 1));
    check.erase(std::remove_if(check.begin(), check.end(), [](char character) { return character == '-' || character == '_'; }), check.end());
    if (check == "arcs" || check == "reference" || check == "heldout" || check == "path" || check == "paths" ||
        check == "timedpaths")
      out.push_back(key);
  }
  return out;
}

}  // namespace husk::report
