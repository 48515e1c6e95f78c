// Sub-grid against whole-grid group deltas
#pragma once
#include <string>
#include <utility>
#include <vector>

#include "model/aged.hpp"
#include "model/characterise.hpp"

namespace husk::model {

// The largest difference of one group's delta at one knot between a model whose D_g lies on the
// 4 x 4 sub-grid (read bilinearly) and one whose D_g lies on the whole grid, over the base grid
// points. fraction is the difference over the bound max(5%, 2 ps) of the whole-grid delay with
// that group alone shifted (fresh + D_g).
struct GroupDeltaDifference {
  std::string arc, out_edge, state, group;
  double x = 0;
  double difference_s = 0, fraction = 0;  // sub minus whole, signed
  double slew_s = 0, load_f = 0;
};

// The largest effect of the sub-grid on the anchored model at one held-out corner, over the base
// grid points, as the difference of the two models and its share of the bound of the whole-grid
// model's delay.
struct CornerEffect {
  std::string arc, out_edge, state, corner;
  double difference_s = 0, fraction = 0;
  double slew_s = 0, load_f = 0;
};

// One row per (arc edge, state with two or more active groups, group, knot), the worst by
// |difference_s|. The two models must hold the same arcs, states and groups, or this throws.
std::vector<GroupDeltaDifference> group_delta_differences(const CellModel& sub, const CellModel& whole, const Grid& base);

// One row per (arc edge, state with two or more active groups, corner), the worst by |fraction|.
std::vector<CornerEffect> corner_effects(const CellModel& sub, const CellModel& whole, const Grid& base,
                                         const std::vector<std::pair<std::string, StressVector>>& corners);

// The largest difference of the fresh and D_all delay tables of the two models at the base grid
// points, which come from the same uniform runs.
double uniform_difference_s(const CellModel& sub, const CellModel& whole, const Grid& base);

}  // namespace husk::model
