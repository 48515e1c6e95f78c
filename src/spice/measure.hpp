// Session results
#pragma once
#include <string>
#include <vector>

namespace husk::spice {

struct Point {
  std::string arc, out_edge, sense, state, group;
  double alpha = 0, age_s = 0, slew_s = 0, load_f = 0;
  int tries = 0;                 // window doublings
  double delay_s = 0, slew_out_s = 0;
  std::string key() const;       // everything but the measured values, to find repeats
};

struct PinCap {
  std::string pin, in_edge, state;
  double cap_f = 0;
};

struct Session {
  std::vector<Point> points;
  std::vector<PinCap> caps;
};

// Parse the POINT and CAP lines of an ngspice log strictly, so no point ever gets a default. A
// line with a missing or non-numeric value, a point whose window was doubled 4 times and still
// missed the output, a repeated point, or counts other than expected throw, naming the deck and
// the point.
Session parse_session(const std::string& log, const std::string& deck, size_t expect_points, size_t expect_caps);

// The value of a NAME=VALUE word of a log (an echoed .meas result). A missing or empty value
// (a failed meas) or a word that is not a number throws, naming where.
double named_value(const std::string& log, const std::string& name, const std::string& where);

}  // namespace husk::spice
