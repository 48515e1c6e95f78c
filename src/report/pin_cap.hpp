// Pin capacitance against a driver's delay
#pragma once
#include <string>
#include <vector>

namespace husk::report {

// A factor of 2 either way is an error of +100% or -50%, both far outside this bound.
constexpr double pin_cap_bound = 0.25;

// Capacitors of each stage as multiples of the written value. 1 must be among them, because the
// report gives the delay into the written value.
const std::vector<double>& pin_cap_multiples();

// One capacitor load of the driver and the driver's delay into it.
struct CapDelay {
  double cap_f = 0, delay_s = 0;
};

// The capacitance whose delay equals delay_s, by linear interpolation between the two capacitor
// points that bracket it, in any order of points. Fewer than two points, a value that is not
// finite, or a delay that does not rise with the capacitance throws. So does a delay outside the
// points' range, which is never extrapolated.
double equivalent_cap(std::vector<CapDelay> points, double delay_s, const std::string& where);

// The written value against the equivalent capacitance, with error = written / equivalent - 1.
// A delay outside the capacitor range fails with a reason rather than throwing, so the check
// can report every pin before it exits.
struct PinCapVerdict {
  double equivalent_f = 0, error = 0;
  bool pass = false;
  std::string why;
};
PinCapVerdict pin_cap_verdict(double written_f, const std::vector<CapDelay>& points, double pin_delay_s, double bound,
                              const std::string& where);

// The index of the verdict with the largest error magnitude (the first of equals). Verdicts
// without an equivalent capacitance (a delay outside the range) come before any other. An
// empty list throws.
size_t worst_pin_cap(const std::vector<PinCapVerdict>& verdicts, const std::string& where);

// The delays of one stage from the session log, read from the line
// "PINCAP TAG pin=<s> c0=<s> c1=<s> ...", which must appear exactly once with every value a
// number. A missing line or value (a meas that failed) or a garbled one throws, naming the stage
// and the value.
struct StageDelays {
  double pin_s = 0;
  std::vector<double> caps_s;
};
StageDelays read_stage_delays(const std::string& log, const std::string& tag, size_t count, const std::string& where);

}  // namespace husk::report
