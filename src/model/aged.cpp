// Aged arc model
#include "model/aged.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/groups.hpp"
#include "model/pchip.hpp"

namespace husk::model {

namespace {

double aged_value(const Table& fresh, const std::vector<double>& xs, const std::vector<Table>& deltas, double slew,
                  double load, double x, const std::string& where) {
  // Return the fresh table itself at x = 0, bit for bit.
  double base = fresh(slew, load);
  if (x == 0) return base;

  // Run the PCHIP through D(0) = 0
  std::vector<double> knots{0.0}, values{0.0};
  for (size_t k = 0; k < xs.size(); ++k) {
    knots.push_back(xs[k]);
    values.push_back(deltas[k](slew, load));
  }
  return base + Pchip(knots, values, where)(x);
}

}  // namespace

const char* form_name(Form form) {
  switch (form) {
    case Form::anchored: return "anchored";
    case Form::equivalent: return "equivalent";
    case Form::pairwise: return "pairwise";
  }
  return "unknown";
}

double StateModel::delay(double input_slew, double load, double x) const {
  return aged_value(fresh_delay, xs, aged_delay, input_slew, load, x, "delay of state " + state);
}

double StateModel::slew(double input_slew, double load, double x) const {
  return aged_value(fresh_slew, xs, aged_slew, input_slew, load, x, "slew of state " + state);
}

double StateModel::x_active(const StressVector& x) const {
  if (active.empty()) fail("state " + state, "no active stress group");
  double sum = 0;
  for (auto& group : active) {
    auto it = x.find(group);
    if (it == x.end()) fail("state " + state, "the stress vector has no x for group " + group);
    sum += it->second;
  }
  return sum / static_cast<double>(active.size());
}

namespace {

// The interval of a rising index that holds value, as Table looks it up: the first below the
// index and the last above it
size_t interval_of(const std::vector<double>& index, double value) {
  if (value <= index.front()) return 0;
  if (value >= index[index.size() - 2]) return index.size() - 2;
  return static_cast<size_t>(std::upper_bound(index.begin(), index.end(), value) - index.begin()) - 1;
}

}  // namespace

// A line's delta at its knots at (slew, load), between the corners of the group grid's cell that
// holds the point. Along load, at each of the cell's two slews, the line is linear between the
// corners plus a factor c times D_all's own bend there (D_all, measured on the whole grid, less
// its straight line between the same corners), so that a line keeps D_all's shape between the
// group grid's loads, where the refinement found D_all bending. c is the line's change over
// D_all's across the cell, or, where D_all changes by less than a tenth of its size, the line's
// share of D_all at the corner where D_all is larger; c is held to [-3, 3]. Along slew the line
// is linear.
std::vector<double> line_knots(const std::vector<Table>& all, const std::vector<Table>& line, double slew, double load) {
  std::vector<double> values;
  for (size_t k = 0; k < line.size(); ++k) {
    const Table& measured = line[k];
    const auto &slews = measured.index_1, &loads = measured.index_2;

    // Hold a one-point axis constant, as Table does
    size_t i = slews.size() > 1 ? interval_of(slews, slew) : 0, j = loads.size() > 1 ? interval_of(loads, load) : 0;
    size_t i1 = slews.size() > 1 ? i + 1 : i, j1 = loads.size() > 1 ? j + 1 : j;
    double t = slews.size() > 1 ? (slew - slews[i]) / (slews[i1] - slews[i]) : 0.0;
    double u = loads.size() > 1 ? (load - loads[j]) / (loads[j1] - loads[j]) : 0.0;

    // Follow D_all's bend along load at each slew of the cell
    double row_value[2];
    for (size_t a = 0; a < 2; ++a) {
      size_t row = a ? i1 : i;
      double low = measured.values(static_cast<Eigen::Index>(row), static_cast<Eigen::Index>(j));
      double high = measured.values(static_cast<Eigen::Index>(row), static_cast<Eigen::Index>(j1));
      double all_low = all[k](slews[row], loads[j]), all_high = all[k](slews[row], loads[j1]);
      double span = all_high - all_low, size = std::max(std::fabs(all_low), std::fabs(all_high));
      double follow = 0;
      if (j1 == j) follow = 0;
      else if (span != 0 && std::fabs(span) >= 0.1 * size) follow = (high - low) / span;
      else if (size > 1e-15) follow = std::fabs(all_high) > std::fabs(all_low) ? high / all_high : low / all_low;
      follow = std::clamp(follow, -3.0, 3.0);
      double bend = all[k](slews[row], load) - (all_low + span * u);
      row_value[a] = low + (high - low) * u + follow * bend;
    }
    values.push_back(row_value[0] + (row_value[1] - row_value[0]) * t);
  }
  return values;
}

namespace {

// A cubic in x through D(0) = 0 and the knots
double along(const std::vector<double>& xs, const std::vector<double>& values, double x, const std::string& where) {
  std::vector<double> knots{0.0}, ys{0.0};
  knots.insert(knots.end(), xs.begin(), xs.end());
  ys.insert(ys.end(), values.begin(), values.end());
  return Pchip(knots, ys, where)(x);
}

// The interaction that a ray measures at each knot, the ray less the high group's line at that x
// and the low group's line at its own x, taken at the group grid's points and bilinear between
// them, so that a pair that hardly interacts stays near zero anywhere in slew and load
std::vector<double> ray_interaction(const std::vector<double>& xs, const std::vector<Table>& ray, const std::vector<Table>& high,
                                    const std::vector<Table>& low, double ratio, double slew, double load) {
  // Take the corners of the group grid's cell that holds the point, one-point axes held constant
  const auto &slews = ray.front().index_1, &loads = ray.front().index_2;
  size_t i = slews.size() > 1 ? interval_of(slews, slew) : 0, j = loads.size() > 1 ? interval_of(loads, load) : 0;
  size_t i1 = slews.size() > 1 ? i + 1 : i, j1 = loads.size() > 1 ? j + 1 : j;
  double t = slews.size() > 1 ? (slew - slews[i]) / (slews[i1] - slews[i]) : 0.0;
  double u = loads.size() > 1 ? (load - loads[j]) / (loads[j1] - loads[j]) : 0.0;
  const double weight[2][2] = {{(1 - t) * (1 - u), (1 - t) * u}, {t * (1 - u), t * u}};

  // Blend each knot's interaction over the corners
  std::vector<double> values(ray.size(), 0.0);
  for (size_t a = 0; a < 2; ++a)
    for (size_t b = 0; b < 2; ++b) {
      auto row = static_cast<Eigen::Index>(a ? i1 : i), column = static_cast<Eigen::Index>(b ? j1 : j);
      std::vector<double> at{0.0}, knots{0.0};
      at.insert(at.end(), xs.begin(), xs.end());
      for (auto& table : low) knots.push_back(table.values(row, column));
      Pchip low_line(at, knots, "ray");
      for (size_t k = 0; k < ray.size(); ++k)
        values[k] += weight[a][b] * (ray[k].values(row, column) - high[k].values(row, column) - low_line(ratio * xs[k]));
    }
  return values;
}

// The model at a stress vector, for the delay or the slew tables
double at_vector(const StateModel& model, const Table& fresh, const std::vector<Table>& all,
                 const std::vector<Table> GroupDelta::*tables, double slew, double load, const StressVector& x, Form form,
                 const std::string& what) {
  std::string where = what + " of state " + model.state;
  double mean = model.x_active(x);

  // Keep the uniform value bit for bit where the active groups agree
  double first = x.at(model.active.front());
  bool uniform = true;
  for (auto& group : model.active) uniform &= x.at(group) == first;
  if (uniform) return aged_value(fresh, model.xs, all, slew, load, first, where);
  if (model.groups.size() != model.active.size())
    fail(where, "no single-group deltas for " + std::to_string(model.active.size()) + " active groups");
  auto cubic = [&](const GroupDelta& line, double at) {
    return along(model.xs, line_knots(all, line.*tables, slew, load), at, where + " line " + line.group + ":" + line.low);
  };

  if (form == Form::equivalent) {
    double weighted = 0, weights = 0;
    for (auto& group : model.groups) {
      double weight = std::fabs(line_knots(all, group.*tables, slew, load).back());
      weighted += weight * x.at(group.group);
      weights += weight;
    }
    double equivalent = weights > 0 ? weighted / weights : mean;
    return aged_value(fresh, model.xs, all, slew, load, equivalent, where);
  }

  if (form == Form::pairwise && model.active.size() == 2) {
    // Add both groups' own lines, and the interaction that the rays measure, in the ratio of the
    // lower x to the higher at the higher x
    const std::string& a = model.active[0];
    const std::string& b = model.active[1];
    const std::string& high = x.at(a) > x.at(b) ? a : b;
    const std::string& low = high == a ? b : a;
    double top = x.at(high), ratio = x.at(low) / top;
    const GroupDelta *high_line = nullptr, *low_line = nullptr;
    for (auto& group : model.groups) {
      if (group.group == high) high_line = &group;
      if (group.group == low) low_line = &group;
    }
    if (!high_line || !low_line) fail(where, "no single-group line of " + high + " or " + low);
    double own = cubic(*high_line, top);
    std::vector<double> ratios{0.0}, interaction{0.0};
    for (auto& ray : model.rays)
      if (ray.group == high && ray.low == low) {
        ratios.push_back(ray.ratio);
        interaction.push_back(
            along(model.xs, ray_interaction(model.xs, ray.*tables, high_line->*tables, low_line->*tables, ray.ratio, slew, load),
                  top, where + " ray " + ray.group + ":" + ray.low));
      }
    if (ratios.size() != ray_ratios().size() + 1)
      fail(where, std::to_string(ratios.size() - 1) + " measured rays from " + high + " to " + low + ", not " +
                      std::to_string(ray_ratios().size()));
    ratios.push_back(1.0);
    double uniform = aged_value(fresh, model.xs, all, slew, load, top, where) - fresh(slew, load);
    interaction.push_back(uniform - own - cubic(*low_line, top));
    return fresh(slew, load) + own + cubic(*low_line, x.at(low)) +
           Pchip(ratios, interaction, where + " ratio " + low + "/" + high)(ratio);
  }

  // Anchor at the mean and add each group's own departure from it
  double value = aged_value(fresh, model.xs, all, slew, load, mean, where);
  for (auto& group : model.groups) value += cubic(group, x.at(group.group)) - cubic(group, mean);
  return value;
}

}  // namespace

double StateModel::delay(double input_slew, double load, const StressVector& x, Form form) const {
  return at_vector(*this, fresh_delay, aged_delay, &GroupDelta::delay, input_slew, load, x, form, "delay");
}

double StateModel::slew(double input_slew, double load, const StressVector& x, Form form) const {
  return at_vector(*this, fresh_slew, aged_slew, &GroupDelta::slew, input_slew, load, x, form, "slew");
}

double ArcEdgeModel::worst_delay(double input_slew, double load, double x, size_t* which) const {
  size_t best = 0;
  double worst = 0;
  for (size_t i = 0; i < states.size(); ++i) {
    double delay = states[i].delay(input_slew, load, x);
    if (i == 0 || delay > worst) {
      worst = delay;
      best = i;
    }
  }
  if (which) *which = best;
  return worst;
}

double ArcEdgeModel::worst_delay(double input_slew, double load, const StressVector& x, size_t* which, Form form) const {
  size_t best = 0;
  double worst = 0;
  for (size_t i = 0; i < states.size(); ++i) {
    double delay = states[i].delay(input_slew, load, x, form);
    if (i == 0 || delay > worst) {
      worst = delay;
      best = i;
    }
  }
  if (which) *which = best;
  return worst;
}

double ArcEdgeModel::worst_slew(double input_slew, double load, double x) const {
  double worst = states.at(0).slew(input_slew, load, x);
  for (size_t i = 1; i < states.size(); ++i) worst = std::max(worst, states[i].slew(input_slew, load, x));
  return worst;
}

double ArcEdgeModel::worst_slew(double input_slew, double load, const StressVector& x, Form form) const {
  double worst = states.at(0).slew(input_slew, load, x, form);
  for (size_t i = 1; i < states.size(); ++i) worst = std::max(worst, states[i].slew(input_slew, load, x, form));
  return worst;
}

void ArcEdgeModel::tables(double x, Table& delay, Table& slew) const {
  const auto& fresh = states.at(0).fresh_delay;
  delay = Table(fresh.index_1, fresh.index_2);
  slew = Table(fresh.index_1, fresh.index_2);
  for (size_t i = 0; i < fresh.index_1.size(); ++i)
    for (size_t j = 0; j < fresh.index_2.size(); ++j) {
      delay.values(i, j) = worst_delay(fresh.index_1[i], fresh.index_2[j], x);
      slew.values(i, j) = worst_slew(fresh.index_1[i], fresh.index_2[j], x);
    }
}

void ArcEdgeModel::tables(const StressVector& x, Table& delay, Table& slew, Form form) const {
  const auto& fresh = states.at(0).fresh_delay;
  delay = Table(fresh.index_1, fresh.index_2);
  slew = Table(fresh.index_1, fresh.index_2);
  for (size_t i = 0; i < fresh.index_1.size(); ++i)
    for (size_t j = 0; j < fresh.index_2.size(); ++j) {
      delay.values(i, j) = worst_delay(fresh.index_1[i], fresh.index_2[j], x, nullptr, form);
      slew.values(i, j) = worst_slew(fresh.index_1[i], fresh.index_2[j], x, form);
    }
}

const ArcEdgeModel& CellModel::arc(const std::string& related, const std::string& out_edge, const std::string& sense) const {
  for (auto& edge : arcs)
    if (edge.related_pin == related && edge.out_edge == out_edge && edge.sense == sense) return edge;
  fail(full_name, "no arc " + related + "->" + output + " " + out_edge + " " + sense);
}

spice::Point point_of(const ArcEdge& edge, double alpha, double age_s, double slew_s, double load_f, const std::string& group) {
  spice::Point point;
  point.arc = edge.arc.name();
  point.out_edge = edge.out_edge;
  point.sense = sense_name(edge.arc.sense);
  point.state = edge.arc.state.name();
  point.group = group;
  point.alpha = alpha;
  point.age_s = age_s;
  point.slew_s = slew_s;
  point.load_f = load_f;
  return point;
}

Grid grid_of_points(const CellPlan& plan, const std::vector<spice::Point>& points) {
  std::set<double> slews, loads;
  for (auto& point : points)
    if (point.alpha == 0) {
      slews.insert(point.slew_s);
      loads.insert(point.load_f);
    }
  Grid grid;
  grid.slews_s.assign(slews.begin(), slews.end());
  grid.loads_f.assign(loads.begin(), loads.end());

  // Check every line of the base grid is there, because the refinement only adds lines.
  for (double slew : plan.grid.slews_s)
    if (!slews.count(slew)) fail(plan.full_name, "the session has no slew row " + exact(slew) + " s of the base grid");
  for (double load : plan.grid.loads_f)
    if (!loads.count(load)) fail(plan.full_name, "the session has no load column " + exact(load) + " F of the base grid");
  return grid;
}

CellModel build_model(const CellPlan& plan, const std::vector<spice::Point>& points,
                      const std::vector<spice::PinCap>& caps, const stress::Spec& spec) {
  // Copy the cell and its grid
  CellModel model;
  model.kit = plan.kit;
  model.cell = plan.cell;
  model.full_name = plan.full_name;
  model.output = plan.output;
  model.grid = grid_of_points(plan, points);
  const auto& grid = model.grid;
  auto stress = stress_points(spec);

  // Index the points by key
  std::map<std::string, const spice::Point*> by_key;
  for (auto& point : points) by_key[point.key()] = &point;
  size_t used = 0;
  auto find = [&](const ArcEdge& arc, const spice::DeckStress& stress_point, double slew, double load,
                  const std::string& group = "all") -> const spice::Point& {
    auto want = point_of(arc, stress_point.alpha, stress_point.age_s, slew, load, group);
    auto it = by_key.find(want.key());
    if (it == by_key.end()) fail(plan.full_name, "the session has no point " + want.key());
    ++used;
    return *it->second;
  };

  // Find the grid of a group's own points, which must be a product of slews and loads on the grid
  auto group_grid_of = [&](const ArcEdge& arc, const std::string& group) {
    std::set<double> slews, loads;
    size_t count = 0;
    for (auto& point : points)
      if (point.group == group && point.arc == arc.arc.name() && point.out_edge == arc.out_edge &&
          point.state == arc.arc.state.name() && point.alpha == stress.back().alpha && point.age_s == stress.back().age_s) {
        slews.insert(point.slew_s);
        loads.insert(point.load_f);
        ++count;
      }
    if (count == 0 || count != slews.size() * loads.size())
      fail(plan.full_name, arc.arc.name() + " " + arc.out_edge + " " + arc.arc.state.name() + ": the points of group " + group +
                               " are not a product of slews and loads");
    Grid out{{slews.begin(), slews.end()}, {loads.begin(), loads.end()}};
    for (double slew : out.slews_s)
      if (!std::count(grid.slews_s.begin(), grid.slews_s.end(), slew))
        fail(plan.full_name, "group " + group + " has slew " + exact(slew) + " s off the grid");
    for (double load : out.loads_f)
      if (!std::count(grid.loads_f.begin(), grid.loads_f.end(), load))
        fail(plan.full_name, "group " + group + " has load " + exact(load) + " F off the grid");
    return out;
  };

  for (auto& arc_edge : plan.arcs) {
    // Find or add the timing group
    ArcEdgeModel* edge = nullptr;
    for (auto& existing : model.arcs)
      if (existing.related_pin == arc_edge.arc.related_pin && existing.out_edge == arc_edge.out_edge &&
          existing.sense == sense_name(arc_edge.arc.sense))
        edge = &existing;
    if (!edge) {
      model.arcs.push_back({arc_edge.arc.related_pin, arc_edge.arc.pin, sense_name(arc_edge.arc.sense),
                            arc_edge.out_edge, arc_edge.pmos_driven, {}});
      edge = &model.arcs.back();
    }

    // Take the fresh tables
    StateModel state_model;
    state_model.state = arc_edge.arc.state.name();
    state_model.side = arc_edge.arc.state.values;
    state_model.fresh_delay = Table(grid.slews_s, grid.loads_f);
    state_model.fresh_slew = Table(grid.slews_s, grid.loads_f);
    for (size_t i = 0; i < grid.slews_s.size(); ++i)
      for (size_t j = 0; j < grid.loads_f.size(); ++j) {
        auto& point = find(arc_edge, stress[0], grid.slews_s[i], grid.loads_f[j]);
        state_model.fresh_delay.values(i, j) = point.delay_s;
        state_model.fresh_slew.values(i, j) = point.slew_out_s;
      }

    // Keep D itself, never a ratio, because some fresh fall delays cross zero at slow inputs.
    for (size_t k = 1; k < stress.size(); ++k) {
      Table delay_delta(grid.slews_s, grid.loads_f), slew_delta(grid.slews_s, grid.loads_f);
      for (size_t i = 0; i < grid.slews_s.size(); ++i)
        for (size_t j = 0; j < grid.loads_f.size(); ++j) {
          auto& point = find(arc_edge, stress[k], grid.slews_s[i], grid.loads_f[j]);
          delay_delta.values(i, j) = point.delay_s - state_model.fresh_delay.values(i, j);
          slew_delta.values(i, j) = point.slew_out_s - state_model.fresh_slew.values(i, j);
        }
      state_model.xs.push_back(stress[k].x);
      state_model.aged_delay.push_back(delay_delta);
      state_model.aged_slew.push_back(slew_delta);
    }

    // Take each active group's own delta on its grid, where two or more are active
    state_model.active = arc_edge.active_groups;
    state_model.skipped = arc_edge.skipped_groups;
    if (state_model.active.size() >= 2) {
      auto group_grid = group_grid_of(arc_edge, state_model.active.front());
      std::vector<GroupDelta> lines;
      for (auto& group : state_model.active) lines.push_back({group, {}, {}, "", 0.0});
      if (state_model.active.size() == 2)
        for (size_t high = 0; high < 2; ++high)
          for (size_t ratio = 0; ratio < ray_ratios().size(); ++ratio)
            lines.push_back({state_model.active[high], {}, {}, state_model.active[1 - high], ray_ratios()[ratio]});
      for (auto& line : lines) {
        GroupDelta delta = line;
        std::string label = line.group;
        if (!line.low.empty())
          label = ray_label(line.group, line.low, line.ratio == ray_ratios()[0] ? 0 : 1);
        for (size_t k = 1; k < stress.size(); ++k) {
          Table delay_delta(group_grid.slews_s, group_grid.loads_f), slew_delta(group_grid.slews_s, group_grid.loads_f);
          for (size_t i = 0; i < group_grid.slews_s.size(); ++i)
            for (size_t j = 0; j < group_grid.loads_f.size(); ++j) {
              double slew = group_grid.slews_s[i], load = group_grid.loads_f[j];
              auto& point = find(arc_edge, stress[k], slew, load, label);
              delay_delta.values(i, j) = point.delay_s - state_model.fresh_delay(slew, load);
              slew_delta.values(i, j) = point.slew_out_s - state_model.fresh_slew(slew, load);
            }
          delta.delay.push_back(delay_delta);
          delta.slew.push_back(slew_delta);
        }
        (line.low.empty() ? state_model.groups : state_model.rays).push_back(delta);
      }
    }
    edge->states.push_back(state_model);
  }

  // Check every point was used
  if (used != points.size())
    fail(plan.full_name, std::to_string(points.size() - used) + " points of the session lie off the grid or belong to no arc");

  // Take the pin capacitances
  for (auto& cap : caps) {
    auto& pair = model.pin_cap_f[cap.pin];
    (cap.in_edge == "rise" ? pair.first : pair.second) = cap.cap_f;
  }
  for (auto& pin : plan.kit_cell.inputs()) {
    auto it = model.pin_cap_f.find(pin);
    if (it == model.pin_cap_f.end() || !(it->second.first > 0) || !(it->second.second > 0))
      fail(plan.full_name, "no measured capacitance, rise and fall, for pin " + pin);
  }
  return model;
}

}  // namespace husk::model
