// Sub-grid against whole-grid group deltas
#include "model/group_compare.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "model/form.hpp"

namespace husk::model {

namespace {

// Walk the state pairs of the two models, checking they match
template <typename Visit>
void each_state(const CellModel& sub, const CellModel& whole, Visit visit) {
  if (sub.arcs.size() != whole.arcs.size()) fail(whole.full_name, "the two models hold different arcs");
  for (size_t a = 0; a < sub.arcs.size(); ++a) {
    const auto& left = sub.arcs[a];
    const auto& right = whole.arcs[a];
    if (left.related_pin != right.related_pin || left.out_edge != right.out_edge || left.sense != right.sense ||
        left.states.size() != right.states.size())
      fail(whole.full_name, "the two models hold different timing groups at " + right.related_pin + " " + right.out_edge);
    for (size_t s = 0; s < left.states.size(); ++s) {
      const auto& one = left.states[s];
      const auto& other = right.states[s];
      if (one.state != other.state || one.active != other.active || one.groups.size() != other.groups.size() ||
          one.xs != other.xs)
        fail(whole.full_name, right.related_pin + " " + right.out_edge + " state " + other.state +
                                  ": the two models hold different states, groups or knots");
      visit(right, one, other);
    }
  }
}

std::string arc_name(const ArcEdgeModel& arc, const std::string& output) { return arc.related_pin + "->" + output; }

}  // namespace

std::vector<GroupDeltaDifference> group_delta_differences(const CellModel& sub, const CellModel& whole, const Grid& base) {
  std::vector<GroupDeltaDifference> rows;
  each_state(sub, whole, [&](const ArcEdgeModel& arc, const StateModel& one, const StateModel& other) {
    for (size_t g = 0; g < other.groups.size(); ++g) {
      if (one.groups[g].group != other.groups[g].group) fail(whole.full_name, "the two models order their groups differently");
      for (size_t k = 0; k < other.xs.size(); ++k) {
        // Take the largest difference over the base grid
        GroupDeltaDifference row{arc_name(arc, whole.output), arc.out_edge, other.state, other.groups[g].group, other.xs[k], 0, 0, 0, 0};
        bool first = true;
        for (double slew : base.slews_s)
          for (double load : base.loads_f) {
            double fresh = other.fresh_delay(slew, load);
            double coarse = fresh + one.groups[g].delay[k](slew, load);
            double fine = fresh + other.groups[g].delay[k](slew, load);
            double difference = coarse - fine;
            if (first || std::fabs(difference) > std::fabs(row.difference_s)) {
              row.difference_s = difference;
              row.fraction = form_error(coarse, fine).fraction;
              row.slew_s = slew;
              row.load_f = load;
              first = false;
            }
          }
        rows.push_back(row);
      }
    }
  });
  return rows;
}

std::vector<CornerEffect> corner_effects(const CellModel& sub, const CellModel& whole, const Grid& base,
                                         const std::vector<std::pair<std::string, StressVector>>& corners) {
  std::vector<CornerEffect> rows;
  each_state(sub, whole, [&](const ArcEdgeModel& arc, const StateModel& one, const StateModel& other) {
    if (other.groups.empty()) return;
    for (auto& [corner, x] : corners) {
      // Take the largest share of the bound over the base grid
      CornerEffect row{arc_name(arc, whole.output), arc.out_edge, other.state, corner, 0, 0, 0, 0};
      bool first = true;
      for (double slew : base.slews_s)
        for (double load : base.loads_f) {
          double coarse = one.delay(slew, load, x, Form::anchored);
          double fine = other.delay(slew, load, x, Form::anchored);
          auto error = form_error(coarse, fine);
          if (first || std::fabs(error.fraction) > std::fabs(row.fraction)) {
            row.difference_s = error.error_s;
            row.fraction = error.fraction;
            row.slew_s = slew;
            row.load_f = load;
            first = false;
          }
        }
      rows.push_back(row);
    }
  });
  return rows;
}

double uniform_difference_s(const CellModel& sub, const CellModel& whole, const Grid& base) {
  double largest = 0;
  each_state(sub, whole, [&](const ArcEdgeModel&, const StateModel& one, const StateModel& other) {
    for (double slew : base.slews_s)
      for (double load : base.loads_f) {
        largest = std::max(largest, std::fabs(one.fresh_delay(slew, load) - other.fresh_delay(slew, load)));
        for (size_t k = 0; k < other.xs.size(); ++k)
          largest = std::max(largest, std::fabs(one.aged_delay[k](slew, load) - other.aged_delay[k](slew, load)));
      }
  });
  return largest;
}

}  // namespace husk::model
