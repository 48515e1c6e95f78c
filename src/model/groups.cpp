// Stress groups of an arc
#include "model/groups.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"
#include "switch/cell.hpp"

namespace husk::model {

namespace sw = husk::switch_level;

GroupStates group_states(const CellPlan& plan, const spice::Subckt& extracted, const ArcEdge& edge) {
  sw::Cell cell(extracted, plan.kit_cell.inputs());
  sw::State state(cell);

  // Settle with the related pin at its first value, then at its last
  auto node_of = [&](const std::string& pin) {
    int node = cell.node(pin);
    if (node < 0) fail(extracted.source, plan.full_name + " has no node for pin " + pin);
    return node;
  };
  std::vector<std::pair<int, sw::Value>> inputs;
  for (auto& [pin, value] : edge.arc.state.values) inputs.push_back({node_of(pin), value ? sw::Value::one : sw::Value::zero});
  bool rises = edge.in_edge == "rise";
  int related = node_of(edge.arc.related_pin);
  inputs.push_back({related, rises ? sw::Value::zero : sw::Value::one});

  GroupStates states;
  auto record = [&](std::string& into, const char* when) {
    auto settled = state.apply(inputs, 16);
    if (settled.outcome != sw::Settled::Outcome::settled)
      fail(extracted.source, plan.full_name + " " + edge.arc.name() + " " + edge.arc.state.name() + ": the switch-level model " +
                                 settled.outcome_name() + " " + when + " the arc");
    for (auto& group : cell.stress_groups()) into += sw::letter(state.value(group.node));
  };
  record(states.before, "before");
  inputs = {{related, rises ? sw::Value::one : sw::Value::zero}};
  record(states.after, "after");
  for (auto& group : cell.stress_groups()) states.groups.push_back(group.net);
  return states;
}

void assign_groups(CellPlan& plan, const spice::Subckt& extracted) {
  plan.groups.clear();
  sw::Cell cell(extracted, plan.kit_cell.inputs());
  for (auto& group : cell.stress_groups()) plan.groups.push_back(group.net);
  if (plan.groups.empty()) fail(extracted.source, plan.full_name + " has no pMOS, so nothing ages");

  // Sort each arc's groups
  for (auto& edge : plan.arcs) {
    auto states = group_states(plan, extracted, edge);
    edge.active_groups.clear();
    edge.skipped_groups.clear();
    for (size_t g = 0; g < states.groups.size(); ++g) {
      bool off = states.before[g] == '1' && states.after[g] == '1';
      (off ? edge.skipped_groups : edge.active_groups).push_back(states.groups[g]);
    }
    if (edge.active_groups.empty())
      fail(extracted.source, plan.full_name + " " + edge.arc.name() + " " + edge.out_edge + " " + edge.arc.state.name() +
                                 ": every stress group is off before and after the arc");
  }
}

std::string groups_csv(const CellPlan& plan) {
  std::string text = "kit,cell,arc,out_edge,state,group,role\n";
  for (auto& edge : plan.arcs) {
    std::string head = plan.kit + "," + plan.cell + "," + edge.arc.name() + "," + edge.out_edge + "," + edge.arc.state.name() + ",";
    for (auto& group : edge.active_groups) text += head + group + ",active\n";
    for (auto& group : edge.skipped_groups) text += head + group + ",skipped\n";
  }
  return text;
}

void read_groups_csv(CellPlan& plan, const std::string& path) {
  for (auto& edge : plan.arcs) {
    edge.active_groups.clear();
    edge.skipped_groups.clear();
  }
  plan.groups.clear();

  // Sort each row onto its arc edge
  for_each_csv_row(read_file(path), path, "kit,cell,arc,out_edge,state,group,role", 7,
                   [&](const std::vector<std::string>& row, const std::string& where) {
                     if (row[0] != plan.kit || row[1] != plan.cell) fail(where, "a row of " + row[0] + " " + row[1]);
                     ArcEdge* edge = nullptr;
                     for (auto& candidate : plan.arcs)
                       if (candidate.arc.name() == row[2] && candidate.out_edge == row[3] && candidate.arc.state.name() == row[4])
                         edge = &candidate;
                     if (!edge) fail(where, "no arc edge " + row[2] + " " + row[3] + " " + row[4] + " in the plan of " + plan.full_name);
                     if (row[6] == "active") edge->active_groups.push_back(row[5]);
                     else if (row[6] == "skipped") edge->skipped_groups.push_back(row[5]);
                     else fail(where, "role '" + row[6] + "' is neither active nor skipped");
                     if (std::find(plan.groups.begin(), plan.groups.end(), row[5]) == plan.groups.end()) plan.groups.push_back(row[5]);
                   });
  for (auto& edge : plan.arcs)
    if (edge.active_groups.empty())
      fail(path, "no active group for " + edge.arc.name() + " " + edge.out_edge + " " + edge.arc.state.name());
}

const std::vector<double>& ray_ratios() {
  static const std::vector<double> ratios{1.0 / 3, 2.0 / 3};
  return ratios;
}

std::string ray_label(const std::string& high, const std::string& low, size_t ratio) {
  static const char* const names[] = {"1/3", "2/3"};
  if (ratio >= ray_ratios().size()) fail("rays", "no ratio " + std::to_string(ratio));
  return high + ":" + low + ":" + names[ratio];
}

Grid group_grid(const Grid& base, GroupGrid kind) {
  if (kind == GroupGrid::whole) return base;

  // Pick four lines of each axis, ends included
  auto pick = [](const std::vector<double>& values, double low, double high) {
    size_t last = values.size() - 1;
    std::vector<size_t> at{0, static_cast<size_t>(std::lround(low * last)), static_cast<size_t>(std::lround(high * last)), last};
    at.erase(std::unique(at.begin(), at.end()), at.end());
    std::vector<double> out;
    for (size_t index : at) out.push_back(values[index]);
    return out;
  };
  if (base.slews_s.size() < 2 || base.loads_f.size() < 2) fail("grid", "a sub-grid needs two slews and two loads at least");
  auto loads = pick(base.loads_f, 2.0 / 7, 5.0 / 7);
  if (kind == GroupGrid::slews) return {base.slews_s, loads};
  return {pick(base.slews_s, 3.0 / 8, 6.0 / 8), loads};
}

GroupGrid group_grid_kind(const std::string& name) {
  if (name == "sub") return GroupGrid::sub;
  if (name == "slews") return GroupGrid::slews;
  if (name == "whole") return GroupGrid::whole;
  fail("group grid", "'" + name + "' is none of sub, slews and whole");
}

}  // namespace husk::model
