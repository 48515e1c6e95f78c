// Walks along one stress group's x
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/aged.hpp"
#include "stress/nbti.hpp"

namespace husk::report {

// Each walk steps one active group's x from 0 to 1 in 1/128 with every other active group held at
// one of these values, on the model of the written libraries (model::library_form) unless another
// form is given.
constexpr int walk_steps = 128;
const std::vector<double>& held_values();

// The largest fall of a side state (or of the timing group's worst delay, state "worst") along one
// group's x. The fall is measured below the highest delay earlier in the same walk, and the held
// value, slew, load and x are those of the largest one. walks counts the walks that fall at all.
struct GroupFall {
  std::string kit, cell, arc, out_edge, state, group;  // arc as A1-Y
  double held = 0, slew_s = 0, load_f = 0, x = 0;
  double fall_s = 0, delay_s = 0;  // delay_s: the highest delay before the fall
  int walks = 0;
  std::string key;
  bool listed = false;  // signoff/pending has a row for key
};

// The pending key of a fall: husk:group_fall:KIT/CELL/ARC-EDGE-STATE-GROUP
std::string group_fall_key(const std::string& kit, const std::string& cell, const std::string& arc,
                           const std::string& out_edge, const std::string& state, const std::string& group);

// Walk every pMOS-driven timing group of a cell at every point of its grid: each side state with
// two or more active groups, and, where the timing group has two or more states, its worst delay
// over them wherever they hold two or more active groups between them. Output falls through nMOS
// alone are not walked.
std::vector<GroupFall> group_falls(const std::string& kit, const model::CellModel& model,
                                   const std::map<std::string, std::string>& pending,
                                   model::Form form = model::library_form);

// The Markdown table of the falls, with units
std::string group_falls_table(const std::vector<GroupFall>& falls);

}  // namespace husk::report
