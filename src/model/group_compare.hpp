// Sub-grid against whole-grid group deltas
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "model/aged.hpp"
#include "model/characterise.hpp"

namespace husk::model {

// The largest share of the bound by which a value of the model with its lines on the group grid
// differs from the one with its lines on the whole grid, over the base grid points (and
// over the knots, for a line). fraction is sub minus whole over max(5%, 2 ps) of the whole-grid
// value, and the first of equal shares is kept. past_half counts the points (and knots) beyond
// half the bound.
struct GridDifference {
  double difference_s = 0, fraction = 0;
  double slew_s = 0, load_f = 0, x = 0;
  size_t compared = 0, past_half = 0;
};

// One line of a state (a group alone, or a ray as ray_label names it), read as the model reads it
// (line_knots). The value compared is fresh plus the line's delta, for the delay and for the
// output slew.
struct LineDifference {
  std::string arc, out_edge, state, line;
  GridDifference delay, slew;
};

// The effect of the group grid on the pairwise model at one held-out corner, for the delay and the
// output slew of one state
struct CornerEffect {
  std::string arc, out_edge, state, corner;
  GridDifference delay, slew;
};

// One row per (arc edge, state with two or more active groups, line): the groups alone, then the
// rays. The two models must hold the same arcs, states, lines and knots, or this throws.
std::vector<LineDifference> line_differences(const CellModel& sub, const CellModel& whole, const Grid& base);

// One row per (arc edge, state with two or more active groups, corner)
std::vector<CornerEffect> corner_effects(const CellModel& sub, const CellModel& whole, const Grid& base,
                                         const std::vector<std::pair<std::string, StressVector>>& corners);

// The largest difference of the fresh and D_all tables, delay and slew, of the two models at the
// base grid points, which come from the same uniform runs.
double uniform_difference_s(const CellModel& sub, const CellModel& whole, const Grid& base);

}  // namespace husk::model
