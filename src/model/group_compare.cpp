// Sub-grid against whole-grid group deltas
#include "model/group_compare.hpp"

#include <algorithm>
#include <cmath>

#include "common/error.hpp"
#include "model/form.hpp"
#include "model/groups.hpp"

namespace husk::model {

namespace {

// A line's name: the group, or the ray's label
std::string line_name(const GroupDelta& line) {
  if (line.low.empty()) return line.group;
  for (size_t ratio = 0; ratio < ray_ratios().size(); ++ratio)
    if (ray_ratios()[ratio] == line.ratio) return ray_label(line.group, line.low, ratio);
  fail("line " + line.group + ":" + line.low, "a ray at a ratio that is not measured");
}

// Every line of a state, the groups alone first
std::vector<const GroupDelta*> lines_of(const StateModel& state) {
  std::vector<const GroupDelta*> lines;
  for (auto& group : state.groups) lines.push_back(&group);
  for (auto& ray : state.rays) lines.push_back(&ray);
  return lines;
}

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
      auto ones = lines_of(one), others = lines_of(other);
      bool same = one.state == other.state && one.active == other.active && one.xs == other.xs && ones.size() == others.size();
      for (size_t k = 0; same && k < ones.size(); ++k) same = line_name(*ones[k]) == line_name(*others[k]);
      if (!same)
        fail(whole.full_name, right.related_pin + " " + right.out_edge + " state " + other.state +
                                  ": the two models hold different states, lines or knots");
      visit(right, one, other);
    }
  }
}

std::string arc_name(const ArcEdgeModel& arc, const std::string& output) { return arc.related_pin + "->" + output; }

// Keep the larger share of the bound, and count the points past half of it
void keep(GridDifference& worst, double coarse, double fine, double slew, double load, double x) {
  auto error = form_error(coarse, fine);
  if (!within_limit(error)) ++worst.past_half;
  if (worst.compared++ == 0 || std::fabs(error.fraction) > std::fabs(worst.fraction)) {
    worst.difference_s = error.error_s;
    worst.fraction = error.fraction;
    worst.slew_s = slew;
    worst.load_f = load;
    worst.x = x;
  }
}

}  // namespace

std::vector<LineDifference> line_differences(const CellModel& sub, const CellModel& whole, const Grid& base) {
  std::vector<LineDifference> rows;
  each_state(sub, whole, [&](const ArcEdgeModel& arc, const StateModel& one, const StateModel& other) {
    auto ones = lines_of(one), others = lines_of(other);
    for (size_t l = 0; l < others.size(); ++l) {
      LineDifference row{arc_name(arc, whole.output), arc.out_edge, other.state, line_name(*others[l]), {}, {}};

      // Compare fresh plus the line at every knot and base grid point
      for (double slew : base.slews_s)
        for (double load : base.loads_f) {
          auto coarse_delay = line_knots(one.aged_delay, ones[l]->delay, slew, load);
          auto fine_delay = line_knots(other.aged_delay, others[l]->delay, slew, load);
          auto coarse_slew = line_knots(one.aged_slew, ones[l]->slew, slew, load);
          auto fine_slew = line_knots(other.aged_slew, others[l]->slew, slew, load);
          double fresh_delay = other.fresh_delay(slew, load), fresh_slew = other.fresh_slew(slew, load);
          for (size_t k = 0; k < other.xs.size(); ++k) {
            keep(row.delay, fresh_delay + coarse_delay[k], fresh_delay + fine_delay[k], slew, load, other.xs[k]);
            keep(row.slew, fresh_slew + coarse_slew[k], fresh_slew + fine_slew[k], slew, load, other.xs[k]);
          }
        }
      rows.push_back(row);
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
      CornerEffect row{arc_name(arc, whole.output), arc.out_edge, other.state, corner, {}, {}};

      // Compare the pairwise models at every base grid point
      for (double slew : base.slews_s)
        for (double load : base.loads_f) {
          keep(row.delay, one.delay(slew, load, x, Form::pairwise), other.delay(slew, load, x, Form::pairwise), slew, load, 0);
          keep(row.slew, one.slew(slew, load, x, Form::pairwise), other.slew(slew, load, x, Form::pairwise), slew, load, 0);
        }
      rows.push_back(row);
    }
  });
  return rows;
}

double uniform_difference_s(const CellModel& sub, const CellModel& whole, const Grid& base) {
  double largest = 0;
  auto compare = [&](const Table& left, const Table& right, double slew, double load) {
    largest = std::max(largest, std::fabs(left(slew, load) - right(slew, load)));
  };
  each_state(sub, whole, [&](const ArcEdgeModel&, const StateModel& one, const StateModel& other) {
    for (double slew : base.slews_s)
      for (double load : base.loads_f) {
        compare(one.fresh_delay, other.fresh_delay, slew, load);
        compare(one.fresh_slew, other.fresh_slew, slew, load);
        for (size_t k = 0; k < other.xs.size(); ++k) {
          compare(one.aged_delay[k], other.aged_delay[k], slew, load);
          compare(one.aged_slew[k], other.aged_slew[k], slew, load);
        }
      }
  });
  return largest;
}

}  // namespace husk::model
