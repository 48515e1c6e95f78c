// Session results
#include "spice/measure.hpp"

#include <cmath>
#include <cstdlib>
#include <regex>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

std::string Point::key() const {
  return arc + " " + out_edge + " " + sense + " " + state + " " + group + " " + exact(alpha) + " " + exact(age_s) + " " +
         exact(slew_s) + " " + exact(load_f);
}

namespace {

double value(const std::string& word, const std::string& where) { return parse_number(word, where); }

// Read a name=value word. A meas that failed leaves the value empty or an error word.
double named(const std::vector<std::string>& words, size_t at, const std::string& name, const std::string& where) {
  if (at >= words.size()) fail(where, name + " missing (the meas failed)");
  const auto& word = words[at];
  if (!starts_with(word, name + "=")) fail(where, "expected " + name + "=, found '" + word + "'");
  std::string text = word.substr(name.size() + 1);
  if (text.empty()) fail(where, name + " is empty (the meas failed)");
  return value(text, where + ", " + name);
}

}  // namespace

Session parse_session(const std::string& log, const std::string& deck, size_t expect_points, size_t expect_caps) {
  Session session;
  std::set<std::string> seen;
  std::istringstream in(log);
  std::string line;
  while (std::getline(in, line)) {
    auto words = split_ws(line);
    if (words.empty()) continue;

    // Read a POINT or CAP line
    if (words[0] == "POINT") {
      std::string where = deck + ": point '" + trim(line.substr(0, std::min<size_t>(line.size(), 120))) + "'";
      if (words.size() < 13) fail(where, "a short POINT line (a meas failed or the echo was cut)");
      Point point;
      point.arc = words[1];
      point.out_edge = words[2];
      point.sense = words[3];
      point.state = words[4];
      point.group = words[5];
      point.alpha = value(words[6], where);
      point.age_s = value(words[7], where);
      point.slew_s = value(words[8], where);
      point.load_f = value(words[9], where);
      point.tries = static_cast<int>(named(words, 10, "tries", where));
      if (point.tries >= 5) fail(where, "the window was doubled 4 times and the output had still not crossed");
      point.delay_s = named(words, 11, "delay", where);
      point.slew_out_s = named(words, 12, "slew", where);
      if (words.size() != 13) fail(where, "unexpected words after slew=");
      if (!(point.slew_out_s > 0)) fail(where, "output slew " + exact(point.slew_out_s) + " s is not positive");
      if (!seen.insert(point.key()).second) fail(where, "a repeated point");
      session.points.push_back(point);
    } else if (words[0] == "CAP") {
      std::string where = deck + ": '" + trim(line) + "'";
      if (words.size() != 5) fail(where, "a CAP line needs pin, edge, state and cap=");
      PinCap cap{words[1], words[2], words[3], named(words, 4, "cap", where)};
      if (!(cap.cap_f > 0)) fail(where, "pin capacitance is not positive");
      session.caps.push_back(cap);
    }
  }

  // Check the counts
  if (session.points.size() != expect_points)
    fail(deck, std::to_string(session.points.size()) + " POINT lines, expected " + std::to_string(expect_points));
  if (session.caps.size() != expect_caps)
    fail(deck, std::to_string(session.caps.size()) + " CAP lines, expected " + std::to_string(expect_caps));
  return session;
}

double named_value(const std::string& log, const std::string& name, const std::string& where) {
  std::smatch match;
  if (!std::regex_search(log, match, std::regex("\\b" + name + "=(\\S*)")) || match[1].str().empty())
    fail(where, name + " missing (a meas failed)");
  return parse_number(match[1].str(), where + ", " + name);
}

}  // namespace husk::spice
