#include "model/aged.hpp"

#include <algorithm>
#include <cmath>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/pchip.hpp"

namespace husk::model {

namespace {

double aged_value(const Table& fresh, const std::vector<double>& xs, const std::vector<Table>& deltas, double slew,
                  double load, double x, const std::string& where) {
  double base = fresh(slew, load);
  // x = 0 is the fresh table itself, bit for bit.
  if (x == 0) return base;
  std::vector<double> knots{0.0}, values{0.0};
  for (size_t k = 0; k < xs.size(); ++k) {
    knots.push_back(xs[k]);
    values.push_back(deltas[k](slew, load));
  }
  return base + Pchip(knots, values, where)(x);
}

}  // namespace

double StateModel::delay(double s, double c, double x) const {
  return aged_value(fresh_delay, xs, aged_delay, s, c, x, "delay of state " + state);
}

double StateModel::slew(double s, double c, double x) const {
  return aged_value(fresh_slew, xs, aged_slew, s, c, x, "slew of state " + state);
}

double ArcEdgeModel::worst_delay(double s, double c, double x, size_t* which) const {
  size_t best = 0;
  double worst = 0;
  for (size_t i = 0; i < states.size(); ++i) {
    double d = states[i].delay(s, c, x);
    if (i == 0 || d > worst) {
      worst = d;
      best = i;
    }
  }
  if (which) *which = best;
  return worst;
}

void ArcEdgeModel::tables(double x, Table& delay, Table& slew) const {
  const auto& g = states.at(0).fresh_delay;
  delay = Table(g.index_1, g.index_2);
  slew = Table(g.index_1, g.index_2);
  for (size_t i = 0; i < g.index_1.size(); ++i)
    for (size_t j = 0; j < g.index_2.size(); ++j) {
      size_t s = 0;
      delay.values(i, j) = worst_delay(g.index_1[i], g.index_2[j], x, &s);
      slew.values(i, j) = states[s].slew(g.index_1[i], g.index_2[j], x);
    }
}

const ArcEdgeModel& CellModel::arc(const std::string& related, const std::string& out_edge, const std::string& sense) const {
  for (auto& a : arcs)
    if (a.related_pin == related && a.out_edge == out_edge && a.sense == sense) return a;
  fail(full_name, "no arc " + related + "->" + output + " " + out_edge + " " + sense);
}

spice::Point point_of(const ArcEdge& a, double alpha, double age_s, double slew_s, double load_f) {
  spice::Point p;
  p.arc = a.arc.name();
  p.out_edge = a.out_edge;
  p.sense = sense_name(a.arc.sense);
  p.state = a.arc.state.name();
  p.group = "all";
  p.alpha = alpha;
  p.age_s = age_s;
  p.slew_s = slew_s;
  p.load_f = load_f;
  return p;
}

Grid grid_of_points(const CellPlan& plan, const std::vector<spice::Point>& points) {
  std::set<double> slews, loads;
  for (auto& p : points)
    if (p.alpha == 0) {
      slews.insert(p.slew_s);
      loads.insert(p.load_f);
    }
  Grid g;
  g.slews_s.assign(slews.begin(), slews.end());
  g.loads_f.assign(loads.begin(), loads.end());

  // every line of the base grid must be there; the refinement only adds lines
  for (double s : plan.grid.slews_s)
    if (!slews.count(s)) fail(plan.full_name, "the session has no slew row " + exact(s) + " s of the base grid");
  for (double c : plan.grid.loads_f)
    if (!loads.count(c)) fail(plan.full_name, "the session has no load column " + exact(c) + " F of the base grid");
  return g;
}

CellModel build_model(const CellPlan& plan, const std::vector<spice::Point>& points,
                      const std::vector<spice::PinCap>& caps, const stress::Spec& spec) {
  CellModel m;
  m.kit = plan.kit;
  m.cell = plan.cell;
  m.full_name = plan.full_name;
  m.output = plan.output;
  m.grid = grid_of_points(plan, points);
  const auto& g = m.grid;
  auto stress = stress_points(spec);

  // Index the session's points by everything that names them.
  std::map<std::string, const spice::Point*> by_key;
  for (auto& p : points) by_key[p.key()] = &p;
  size_t used = 0;
  auto find = [&](const ArcEdge& a, const spice::DeckStress& s, double slew, double load) -> const spice::Point& {
    auto want = point_of(a, s.alpha, s.age_s, slew, load);
    auto it = by_key.find(want.key());
    if (it == by_key.end()) fail(plan.full_name, "the session has no point " + want.key());
    ++used;
    return *it->second;
  };

  for (auto& a : plan.arcs) {
    ArcEdgeModel* edge = nullptr;
    for (auto& e : m.arcs)
      if (e.related_pin == a.arc.related_pin && e.out_edge == a.out_edge && e.sense == sense_name(a.arc.sense)) edge = &e;
    if (!edge) {
      m.arcs.push_back({a.arc.related_pin, a.arc.pin, sense_name(a.arc.sense), a.out_edge, a.pmos_driven, {}});
      edge = &m.arcs.back();
    }
    StateModel st;
    st.state = a.arc.state.name();
    st.side = a.arc.state.values;
    st.fresh_delay = Table(g.slews_s, g.loads_f);
    st.fresh_slew = Table(g.slews_s, g.loads_f);
    for (size_t i = 0; i < g.slews_s.size(); ++i)
      for (size_t j = 0; j < g.loads_f.size(); ++j) {
        auto& p = find(a, stress[0], g.slews_s[i], g.loads_f[j]);
        st.fresh_delay.values(i, j) = p.delay_s;
        st.fresh_slew.values(i, j) = p.slew_out_s;
      }

    // D itself, never a ratio: some fresh fall delays cross zero at slow inputs
    for (size_t k = 1; k < stress.size(); ++k) {
      Table dd(g.slews_s, g.loads_f), ds(g.slews_s, g.loads_f);
      for (size_t i = 0; i < g.slews_s.size(); ++i)
        for (size_t j = 0; j < g.loads_f.size(); ++j) {
          auto& p = find(a, stress[k], g.slews_s[i], g.loads_f[j]);
          dd.values(i, j) = p.delay_s - st.fresh_delay.values(i, j);
          ds.values(i, j) = p.slew_out_s - st.fresh_slew.values(i, j);
        }
      st.xs.push_back(stress[k].x);
      st.aged_delay.push_back(dd);
      st.aged_slew.push_back(ds);
    }
    edge->states.push_back(st);
  }
  if (used != points.size())
    fail(plan.full_name, std::to_string(points.size() - used) + " points of the session lie off the grid or belong to no arc");
  for (auto& c : caps) {
    auto& pair = m.pin_cap_f[c.pin];
    (c.in_edge == "rise" ? pair.first : pair.second) = c.cap_f;
  }
  for (auto& pin : plan.kit_cell.inputs()) {
    auto it = m.pin_cap_f.find(pin);
    if (it == m.pin_cap_f.end() || !(it->second.first > 0) || !(it->second.second > 0))
      fail(plan.full_name, "no measured capacitance, rise and fall, for pin " + pin);
  }
  return m;
}

}  // namespace husk::model
