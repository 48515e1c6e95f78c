// Session steps
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "spice/measure.hpp"

namespace husk::model {

// One ngspice run of a session, kept in the run folder as STEP.sp, STEP.log and
// STEP.points.csv. A step whose deck text is unchanged and whose points were kept is not run
// again, so a killed session resumes step by step.
struct Step {
  std::vector<spice::Point> points;
  std::vector<spice::PinCap> caps;
  double cpu_s = 0, wall_s = 0;
  std::optional<double> setup_cpu_s;  // not measured where /proc cannot be read
  bool reused = false;
};

// Run or reuse a step. Progress lines name the cell and the step and give the points done of
// the total at the start and each tenth of a step of 200 points or more, and once at the end of a
// smaller one. A killed ngspice throws, saying how many points were done and that a
// re-run resumes the cell at this step.
Step run_step(const std::string& folder, const std::string& name, const std::string& deck_text, const std::string& kit,
              const std::string& cell, const std::string& label);

// The progress line of a step.
std::string progress_line(const std::string& label, const std::string& step, size_t done, size_t total);

}  // namespace husk::model
