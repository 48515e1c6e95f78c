// Walks along one stress group's x
#include "report/group_walk.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/groups.hpp"
#include "model/store.hpp"
#include "report/checks.hpp"

namespace husk::report {

namespace {

struct Walk {
  double fall_s = 0, x = 0, peak_s = 0;
};

// Step x from 0 to 1 and keep the deepest point below the highest delay before it
template <class Delay>
Walk walk(Delay delay, const std::string& where) {
  Walk out;
  double highest = 0;
  for (int step = 0; step <= walk_steps; ++step) {
    double x = static_cast<double>(step) / walk_steps;
    double value = delay(x);
    if (!std::isfinite(value)) fail(where, "the delay at x = " + exact(x) + " is not a number");
    if (step > 0 && highest - value > out.fall_s) {
      out.fall_s = highest - value;
      out.x = x;
      out.peak_s = highest;
    }
    if (step == 0 || value > highest) highest = value;
  }
  return out;
}

// Walk each group of a vector at every held value and grid point, keeping each group's largest fall
template <class Delay>
void walk_groups(const std::string& kit, const model::CellModel& model, const model::ArcEdgeModel& arc,
                 const std::string& state, const std::vector<std::string>& groups, Delay delay,
                 const std::map<std::string, std::string>& pending, std::vector<GroupFall>& out) {
  std::string arc_name = arc.related_pin + "-" + arc.pin;
  for (auto& group : groups) {
    GroupFall largest;
    for (double held : held_values())
      for (double slew : model.grid.slews_s)
        for (double load : model.grid.loads_f) {
          model::StressVector x;
          for (auto& other : groups) x[other] = held;
          std::string where = kit + " " + model.cell + " " + arc_name + " " + arc.out_edge + " state " + state + " group " +
                              group + " held at " + exact(held) + ", slew " + ps(slew) + " ps, load " + g4(load * 1e15) + " fF";
          auto found = walk(
              [&](double at) {
                x[group] = at;
                return delay(slew, load, x);
              },
              where);
          if (found.fall_s <= 0) continue;
          ++largest.walks;
          if (found.fall_s <= largest.fall_s) continue;
          largest.held = held;
          largest.slew_s = slew;
          largest.load_f = load;
          largest.x = found.x;
          largest.fall_s = found.fall_s;
          largest.delay_s = found.peak_s;
        }
    if (largest.walks == 0) continue;
    largest.kit = kit;
    largest.cell = model.cell;
    largest.arc = arc_name;
    largest.out_edge = arc.out_edge;
    largest.state = state;
    largest.group = group;
    largest.key = group_fall_key(kit, model.cell, arc_name, arc.out_edge, state, group);
    largest.listed = pending.count(largest.key) > 0;
    out.push_back(largest);
  }
}

}  // namespace

const std::vector<double>& held_values() {
  static const std::vector<double> values{0.0, 0.5, 1.0};
  return values;
}

std::string group_fall_key(const std::string& kit, const std::string& cell, const std::string& arc,
                           const std::string& out_edge, const std::string& state, const std::string& group) {
  return "husk:group_fall:" + kit + "/" + cell + "/" + arc + "-" + out_edge + "-" + state + "-" + group;
}

std::vector<GroupFall> group_falls(const std::string& kit, const model::CellModel& model,
                                   const std::map<std::string, std::string>& pending, model::Form form) {
  std::vector<GroupFall> out;
  for (auto& arc : model.arcs) {
    if (!arc.pmos_driven) continue;

    // Walk each side state with two or more active groups
    std::vector<std::string> every;
    for (auto& state : arc.states) {
      for (auto& group : state.active)
        if (std::find(every.begin(), every.end(), group) == every.end()) every.push_back(group);
      if (state.active.size() < 2) continue;
      walk_groups(kit, model, arc, state.state, state.active,
                  [&](double slew, double load, const model::StressVector& x) {
                    return state.delay(slew, load, x, form);
                  },
                  pending, out);
    }

    // Walk the slowest state's delay over every group active in any state. With one state it is
    // that state's own walk.
    if (arc.states.size() < 2 || every.size() < 2) continue;
    walk_groups(kit, model, arc, "worst", every,
                [&](double slew, double load, const model::StressVector& x) {
                  return arc.worst_delay(slew, load, x, nullptr, form);
                },
                pending, out);
  }
  return out;
}

std::string group_falls_table(const std::vector<GroupFall>& falls) {
  std::string text =
      "| kit | cell | arc | edge | state | group | largest fall (ps) | of delay | others held at x | slew (ps) | load (fF) | x | "
      "walks that fall | pending row |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n";
  for (auto& fall : falls)
    text += "| " + fall.kit + " | " + fall.cell + " | " + fall.arc + " | " + fall.out_edge + " | " + fall.state + " | " + fall.group + " | " +
            g4(fall.fall_s * 1e12) + " | " + of_fresh_text(-fall.fall_s, fall.delay_s) + " | " + exact(fall.held) + " | " +
            ps(fall.slew_s) + " | " + g4(fall.load_f * 1e15) + " | " + exact(fall.x) + " | " + std::to_string(fall.walks) +
            " | " + (fall.listed ? "listed" : "none") + " |\n";
  return text;
}

}  // namespace husk::report
