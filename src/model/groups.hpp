// Stress groups of an arc
#pragma once
#include <string>
#include <vector>

#include "model/characterise.hpp"
#include "spice/subckt.hpp"

namespace husk::model {

// The cell's stress groups (pMOS gate nets, in netlist order) from its extracted netlist, and each
// arc edge's active and skipped groups. A group is skipped where every pMOS of it has its gate at
// 1 in the settled state before and after the arc, by the switch-level model of the same
// transistors; its D_g is 0 and nothing is simulated for it. A gate left at x is active. A pin of
// the plan that the netlist lacks throws, naming it.
void assign_groups(CellPlan& plan, const spice::Subckt& extracted);

// The settled value ('0', '1' or 'x') of every stress group before and after an arc edge.
struct GroupStates {
  std::vector<std::string> groups;
  std::string before, after;
};
GroupStates group_states(const CellPlan& plan, const spice::Subckt& extracted, const ArcEdge& edge);

// Each arc edge's groups as CSV (kit, cell, arc, out_edge, state, group, role active or skipped),
// which a session writes beside its points and the model store keeps. Reading it back into a plan
// throws on a garbled row, another cell's row, an arc edge of the plan with no row, or a row of
// no arc edge of the plan, naming the file and line.
std::string groups_csv(const CellPlan& plan);
void read_groups_csv(CellPlan& plan, const std::string& path);

// Rays of a pair of active groups: the high group at x and the low one at ratio times x, every
// other pMOS fresh. A state with exactly two active groups runs both orders at every ratio, named
// as ray_label gives ("A1:A2:1/3"). Stress group names hold no colon.
const std::vector<double>& ray_ratios();  // 1/3, 2/3
std::string ray_label(const std::string& high, const std::string& low, size_t ratio);

// The grid that the lines of single groups and rays run on: the whole base grid, every slew of it
// by four of its loads (0, 2, 5 and 7 of 9 x 8), or the 4 x 4 sub-grid (slews 0, 3, 6, 8 as well).
// The sessions take the whole grid. On sky130hd o21ai_2 the sub-grid missed signoff's held-out
// check by 28% (B1->Y rise transition at 130 ps and 0.5 fF), and the slew-by-four-loads grid moved
// the held-out output slews by up to 1.20 of the bound at loads off its own (reports/group-grid.md),
// where the whole grid costs 20% more CPU a session.
enum class GroupGrid { sub, slews, whole };
Grid group_grid(const Grid& base, GroupGrid kind);
GroupGrid group_grid_kind(const std::string& name);  // "sub", "slews" or "whole"; anything else throws

}  // namespace husk::model
