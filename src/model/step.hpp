// Session steps
#pragma once
#include <optional>
#include <string>
#include <vector>

#include "spice/deck.hpp"
#include "spice/measure.hpp"

namespace husk::model {

// One ngspice run of a session, kept in the run folder as STEP.sp, STEP.log and
// STEP.points.csv. A step whose deck text is unchanged and whose points were kept is not run
// again. A killed step keeps its finished points in STEP.partial.csv (pin capacitances in
// STEP.partial.caps.csv) beside STEP.partial.json, which holds the deck's hash, and a re-run
// simulates only the rest, from STEP.rest.sp.
struct Step {
  std::vector<spice::Point> points;
  std::vector<spice::PinCap> caps;
  double cpu_s = 0, wall_s = 0;
  std::optional<double> setup_cpu_s;  // not measured where /proc cannot be read
  bool reused = false;
  size_t resumed_from = 0;  // points and pin capacitances kept from a killed run
};

// The plan and template a step's deck is filled from, so that part of it can be run.
struct StepDeck {
  spice::DeckPlan plan;
  std::string template_text, template_name;
};

// Run, resume or reuse a step. Progress lines name the cell and the step and give the points
// done of the total at the start and each tenth of a step of 200 points or more, and once at the
// end of a smaller one. A killed ngspice keeps the finished points and throws, saying how many
// were done, where they are kept and the point a re-run resumes from. A stop of husk itself
// throws spice::Stopped with the same message.
Step run_step(const std::string& folder, const std::string& name, const StepDeck& deck, const std::string& kit,
              const std::string& cell, const std::string& label);

// Put kept and newly run points and pin capacitances into the order of the plan's deck. A point
// of the plan that is missing or doubled, or one that the plan lacks, throws naming it and where.
spice::Session merge_in_deck_order(const spice::DeckPlan& plan, const spice::Session& kept, const spice::Session& rest,
                                   const std::string& where);

// The progress line of a step.
std::string progress_line(const std::string& label, const std::string& step, size_t done, size_t total);

}  // namespace husk::model
