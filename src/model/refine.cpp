// Grid refinement between table points
#include "model/refine.hpp"

#include <algorithm>
#include <cmath>
#include <map>
#include <nlohmann/json.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/aged.hpp"
#include "model/table.hpp"

namespace husk::model {

namespace {

using Index = std::map<std::string, const spice::Point*>;

Index index_of(const std::vector<spice::Point>& points) {
  Index out;
  for (auto& p : points) out[p.key()] = &p;
  return out;
}

const spice::Point& look_up(const Index& index, const spice::Point& want, const std::string& cell, const char* what) {
  auto it = index.find(want.key());
  if (it == index.end()) fail(cell, std::string("no ") + what + " result for " + want.key());
  const auto& p = *it->second;
  if (!std::isfinite(p.delay_s) || !std::isfinite(p.slew_out_s) || !(p.slew_out_s > 0))
    fail(cell, std::string("a garbled ") + what + " result for " + want.key() + ": delay " + exact(p.delay_s) +
                   " s, slew " + exact(p.slew_out_s) + " s");
  return p;
}

// The timing groups of a plan: related pin, output edge and sense, with the indices of their
// side states in plan.arcs.
std::vector<std::pair<std::string, std::vector<size_t>>> groups_of(const CellPlan& plan) {
  std::vector<std::pair<std::string, std::vector<size_t>>> out;
  for (size_t n = 0; n < plan.arcs.size(); ++n) {
    const auto& a = plan.arcs[n];
    std::string name = a.arc.name() + " " + a.out_edge + " " + sense_name(a.arc.sense) + " group";
    auto it = std::find_if(out.begin(), out.end(), [&](auto& g) { return g.first == name; });
    if (it == out.end()) out.push_back({name, {n}});
    else it->second.push_back(n);
  }
  return out;
}

Judged judged(const ArcEdge& a, const std::string& state, const std::string& quantity, double x, double slew,
              double load, double value, double simulated) {
  Judged j;
  j.related_pin = a.arc.related_pin;
  j.pin = a.arc.pin;
  j.out_edge = a.out_edge;
  j.sense = sense_name(a.arc.sense);
  j.state = state;
  j.quantity = quantity;
  j.table = a.arc.name() + " " + a.out_edge + " " + (state == "group" ? j.sense + " group" : state) + " " + quantity;
  j.x = x;
  j.slew_s = slew;
  j.load_f = load;
  j.table_s = value;
  j.simulated_s = simulated;
  j.fraction = std::fabs(value - simulated) / between_bound_s(simulated);
  return j;
}

bool worse(const Judged& a, const Judged& b) { return a.fraction > b.fraction; }

// The cells of a grid, all of them or those next to the given new lines.
std::vector<std::pair<size_t, size_t>> cells_next_to(const Grid& g, const std::set<double>& slews,
                                                     const std::set<double>& loads, bool all) {
  std::vector<std::pair<size_t, size_t>> out;
  for (size_t i = 0; i + 1 < g.slews_s.size(); ++i)
    for (size_t j = 0; j + 1 < g.loads_f.size(); ++j) {
      bool near = slews.count(g.slews_s[i]) || slews.count(g.slews_s[i + 1]) || loads.count(g.loads_f[j]) ||
                  loads.count(g.loads_f[j + 1]);
      if (all || near) out.push_back({i, j});
    }
  return out;
}

size_t position(const std::vector<double>& axis, double v) {
  return static_cast<size_t>(std::lower_bound(axis.begin(), axis.end(), v) - axis.begin());
}

}  // namespace

double between_bound_s(double simulated_s) { return std::max(0.05 * std::fabs(simulated_s), 2e-12); }

double Judged::error_pct() const { return simulated_s == 0 ? 0 : 100 * (table_s - simulated_s) / std::fabs(simulated_s); }

std::vector<Judged> judge(const CellPlan& plan, const Grid& grid, const std::vector<spice::Point>& grid_points,
                          const std::vector<spice::Point>& probes, double alpha, double age_s, double x) {
  const auto on_grid = index_of(grid_points);
  const auto off_grid = index_of(probes);
  const size_t n_arcs = plan.arcs.size();

  // tables of every arc edge at this stress point
  std::vector<Table> delay(n_arcs, Table(grid.slews_s, grid.loads_f)), slew(n_arcs, Table(grid.slews_s, grid.loads_f));
  for (size_t n = 0; n < n_arcs; ++n)
    for (size_t i = 0; i < grid.slews_s.size(); ++i)
      for (size_t j = 0; j < grid.loads_f.size(); ++j) {
        const auto& p = look_up(on_grid, point_of(plan.arcs[n], alpha, age_s, grid.slews_s[i], grid.loads_f[j]),
                                plan.full_name, "grid");
        delay[n].values(i, j) = p.delay_s;
        slew[n].values(i, j) = p.slew_out_s;
      }

  // timing groups: the slowest state's delay and that state's slew
  auto groups = groups_of(plan);
  std::vector<Table> group_delay, group_slew;
  for (auto& [name, members] : groups) {
    Table d(grid.slews_s, grid.loads_f), s(grid.slews_s, grid.loads_f);
    for (size_t i = 0; i < grid.slews_s.size(); ++i)
      for (size_t j = 0; j < grid.loads_f.size(); ++j) {
        size_t slowest = members[0];
        for (size_t n : members)
          if (delay[n].values(i, j) > delay[slowest].values(i, j)) slowest = n;
        d.values(i, j) = delay[slowest].values(i, j);
        s.values(i, j) = slew[slowest].values(i, j);
      }
    group_delay.push_back(d);
    group_slew.push_back(s);
  }

  // probe points of this stress point
  std::set<std::pair<double, double>> where;
  for (auto& p : probes)
    if (p.alpha == alpha && p.age_s == age_s) where.insert({p.slew_s, p.load_f});

  std::vector<Judged> out;
  for (auto& [s, c] : where) {
    std::vector<const spice::Point*> at(n_arcs);
    for (size_t n = 0; n < n_arcs; ++n) {
      at[n] = &look_up(off_grid, point_of(plan.arcs[n], alpha, age_s, s, c), plan.full_name, "midpoint");
      const auto& a = plan.arcs[n];
      out.push_back(judged(a, a.arc.state.name(), "delay", x, s, c, delay[n](s, c), at[n]->delay_s));
      out.push_back(judged(a, a.arc.state.name(), "slew", x, s, c, slew[n](s, c), at[n]->slew_out_s));
    }
    for (size_t g = 0; g < groups.size(); ++g) {
      const auto& members = groups[g].second;
      if (members.size() < 2) continue;
      size_t slowest = members[0];
      for (size_t n : members)
        if (at[n]->delay_s > at[slowest]->delay_s) slowest = n;
      const auto& a = plan.arcs[members[0]];
      out.push_back(judged(a, "group", "delay", x, s, c, group_delay[g](s, c), at[slowest]->delay_s));
      out.push_back(judged(a, "group", "slew", x, s, c, group_slew[g](s, c), at[slowest]->slew_out_s));
    }
  }
  return out;
}

double midpoint(double low, double high) {
  double m = round4((low + high) / 2);
  if (!(m > low && m < high)) fail("grid refinement", "no rounded midpoint between " + exact(low) + " and " + exact(high));
  return m;
}

Axis worse_axis(double slew_edges, double load_edges) { return load_edges > slew_edges ? Axis::load : Axis::slew; }

std::vector<Split> choose_splits(const std::vector<Flagged>& flagged, int lines) {
  std::vector<Split> asked;
  for (auto& f : flagged) {
    Split s{worse_axis(f.slew_edges, f.load_edges), 0, f.centre};
    s.interval = s.axis == Axis::slew ? f.i : f.j;
    auto it = std::find_if(asked.begin(), asked.end(),
                           [&](const Split& o) { return o.axis == s.axis && o.interval == s.interval; });
    if (it == asked.end()) asked.push_back(s);
    else it->fraction = std::max(it->fraction, s.fraction);
  }
  std::stable_sort(asked.begin(), asked.end(), [](const Split& a, const Split& b) { return a.fraction > b.fraction; });
  if (lines < 0) lines = 0;
  if (asked.size() > static_cast<size_t>(lines)) asked.resize(static_cast<size_t>(lines));
  return asked;
}

spice::DeckBlock centres_block(const Grid& g) {
  spice::DeckBlock b;
  for (size_t i = 0; i + 1 < g.slews_s.size(); ++i) b.slews_s.push_back(midpoint(g.slews_s[i], g.slews_s[i + 1]));
  for (size_t j = 0; j + 1 < g.loads_f.size(); ++j) b.loads_f.push_back(midpoint(g.loads_f[j], g.loads_f[j + 1]));
  return b;
}

RefineResult refine(const CellPlan& plan, const std::vector<spice::DeckStress>& stress,
                    const std::vector<spice::Point>& base, const RefinePolicy& policy, const Simulate& simulate) {
  if (stress.size() < 2 || stress[0].x != 0) fail(plan.full_name, "refinement needs the fresh point and at least one aged one");
  const auto& top = *std::max_element(stress.begin(), stress.end(),
                                      [](const spice::DeckStress& a, const spice::DeckStress& b) { return a.x < b.x; });
  const std::vector<const spice::DeckStress*> checked_at{&stress[0], &top}, every = [&] {
    std::vector<const spice::DeckStress*> all;
    for (auto& s : stress) all.push_back(&s);
    return all;
  }();

  // the base session's points: the grid's, and centres it ran beside them
  RefineResult r;
  r.grid = plan.grid;
  std::set<double> grid_slews(r.grid.slews_s.begin(), r.grid.slews_s.end()), grid_loads(r.grid.loads_f.begin(), r.grid.loads_f.end());
  for (auto& p : base) (grid_slews.count(p.slew_s) && grid_loads.count(p.load_f) ? r.points : r.probes).push_back(p);
  r.base_points = r.points.size();
  std::set<std::string> known;
  for (auto& p : base)
    if (!known.insert(p.key()).second) fail(plan.full_name, "the base session repeats " + p.key());

  // runs, in one session, the requested points not yet known; returns what it ran
  struct Request {
    const std::vector<const spice::DeckStress*>* at;
    std::vector<std::pair<double, double>> where;
  };
  auto run = [&](const std::string& step, const std::vector<Request>& requests) {
    std::vector<spice::DeckStress> asked;
    std::set<std::string> expect;
    for (auto& s : stress) {
      std::vector<std::pair<double, double>> wanted_here;
      for (auto& q : requests) {
        if (std::find(q.at->begin(), q.at->end(), &s) == q.at->end()) continue;
        for (auto& [slew, load] : q.where) {
          bool all_known = true;
          for (auto& a : plan.arcs) all_known &= known.count(point_of(a, s.alpha, s.age_s, slew, load).key()) > 0;
          if (!all_known) wanted_here.push_back({slew, load});
        }
      }
      if (wanted_here.empty()) continue;
      spice::DeckStress d = s;
      d.blocks = spice::blocks_of(wanted_here);
      asked.push_back(d);
      for (auto& [slew, load] : wanted_here)
        for (auto& a : plan.arcs) expect.insert(point_of(a, s.alpha, s.age_s, slew, load).key());
    }
    if (asked.empty()) return std::vector<spice::Point>{};
    auto got = simulate(step, asked);
    std::set<std::string> seen;
    for (auto& p : got) {
      if (!expect.count(p.key())) fail(plan.full_name, step + ": a result that was not asked for, " + p.key());
      if (!seen.insert(p.key()).second) fail(plan.full_name, step + ": a repeated result, " + p.key());
    }
    for (auto& key : expect)
      if (!seen.count(key)) fail(plan.full_name, step + ": no result for " + key);
    for (auto& p : got) known.insert(p.key());
    return got;
  };

  // judges probe points at both checked stress points, against the grid as it stands
  auto judge_all = [&](const std::vector<spice::Point>& probes) {
    std::vector<Judged> out;
    for (auto* s : checked_at) {
      auto j = judge(plan, r.grid, r.points, probes, s->alpha, s->age_s, s->x);
      out.insert(out.end(), j.begin(), j.end());
    }
    return out;
  };
  auto centres_of = [&](const std::vector<std::pair<size_t, size_t>>& cells) {
    std::vector<std::pair<double, double>> out;
    for (auto& [i, j] : cells)
      out.push_back({midpoint(r.grid.slews_s[i], r.grid.slews_s[i + 1]), midpoint(r.grid.loads_f[j], r.grid.loads_f[j + 1])});
    return out;
  };

  auto cells = cells_next_to(r.grid, {}, {}, true);
  auto ran = run("centres-1", {{&checked_at, centres_of(cells)}});
  r.probes.insert(r.probes.end(), ran.begin(), ran.end());
  int lines_left = policy.lines;
  for (int pass = 1; pass <= policy.passes; ++pass) {
    // worst table at each centre, and the tables past the split fraction
    std::set<std::pair<double, double>> centres;
    for (auto& c : centres_of(cells)) centres.insert(c);
    std::vector<spice::Point> at_centres;
    for (auto& p : r.probes)
      if (centres.count({p.slew_s, p.load_f})) at_centres.push_back(p);
    PassRecord record;
    record.pass = pass;
    record.slews = r.grid.slews_s.size();
    record.loads = r.grid.loads_f.size();
    record.checked = cells.size();
    std::map<std::pair<size_t, size_t>, Flagged> flagged;
    std::map<std::pair<size_t, size_t>, std::set<std::string>> flagging;
    for (auto& j : judge_all(at_centres)) {
      if (worse(j, record.worst) || record.worst.table.empty()) record.worst = j;
      if (j.fraction <= policy.split_fraction) continue;
      std::pair<size_t, size_t> cell{position(r.grid.slews_s, j.slew_s) - 1, position(r.grid.loads_f, j.load_f) - 1};
      auto& f = flagged[cell];
      f.i = cell.first;
      f.j = cell.second;
      f.centre = std::max(f.centre, j.fraction);
      flagging[cell].insert(std::to_string(j.x) + " " + j.table);
    }
    record.flagged = flagged.size();
    if (pass == 1) r.worst_before = record.worst;
    if (flagged.empty() || pass == policy.passes || lines_left <= 0) {
      r.passes.push_back(record);
      break;
    }

    // edge midpoints of the flagged cells decide the axis
    std::vector<std::pair<double, double>> edges;
    for (auto& [cell, f] : flagged) {
      double ms = midpoint(r.grid.slews_s[f.i], r.grid.slews_s[f.i + 1]);
      double mc = midpoint(r.grid.loads_f[f.j], r.grid.loads_f[f.j + 1]);
      edges.push_back({ms, r.grid.loads_f[f.j]});
      edges.push_back({ms, r.grid.loads_f[f.j + 1]});
      edges.push_back({r.grid.slews_s[f.i], mc});
      edges.push_back({r.grid.slews_s[f.i + 1], mc});
    }
    ran = run("edges-" + std::to_string(pass), {{&checked_at, edges}});
    r.probes.insert(r.probes.end(), ran.begin(), ran.end());
    std::set<std::pair<double, double>> edge_set(edges.begin(), edges.end());
    std::vector<spice::Point> at_edges;
    for (auto& p : r.probes)
      if (edge_set.count({p.slew_s, p.load_f})) at_edges.push_back(p);
    for (auto& j : judge_all(at_edges)) {
      for (auto& [cell, f] : flagged) {
        if (!flagging[cell].count(std::to_string(j.x) + " " + j.table)) continue;
        double ms = midpoint(r.grid.slews_s[f.i], r.grid.slews_s[f.i + 1]);
        double mc = midpoint(r.grid.loads_f[f.j], r.grid.loads_f[f.j + 1]);
        bool slew_edge = j.slew_s == ms && (j.load_f == r.grid.loads_f[f.j] || j.load_f == r.grid.loads_f[f.j + 1]);
        bool load_edge = j.load_f == mc && (j.slew_s == r.grid.slews_s[f.i] || j.slew_s == r.grid.slews_s[f.i + 1]);
        if (slew_edge) f.slew_edges = std::max(f.slew_edges, j.fraction);
        if (load_edge) f.load_edges = std::max(f.load_edges, j.fraction);
      }
    }
    std::vector<Flagged> list;
    for (auto& [cell, f] : flagged) list.push_back(f);
    record.splits = choose_splits(list, lines_left);
    r.passes.push_back(record);

    // split the grid
    std::set<double> new_slews, new_loads;
    for (auto& s : record.splits) {
      if (s.axis == Axis::slew) new_slews.insert(midpoint(r.grid.slews_s[s.interval], r.grid.slews_s[s.interval + 1]));
      else new_loads.insert(midpoint(r.grid.loads_f[s.interval], r.grid.loads_f[s.interval + 1]));
    }
    lines_left -= static_cast<int>(new_slews.size() + new_loads.size());
    for (double s : new_slews) r.grid.slews_s.insert(std::upper_bound(r.grid.slews_s.begin(), r.grid.slews_s.end(), s), s);
    for (double c : new_loads) r.grid.loads_f.insert(std::upper_bound(r.grid.loads_f.begin(), r.grid.loads_f.end(), c), c);
    std::set<std::pair<double, double>> on_line;
    for (double s : r.grid.slews_s)
      for (double c : r.grid.loads_f)
        if (new_slews.count(s) || new_loads.count(c)) on_line.insert({s, c});

    // probes that now lie on a line become grid points
    std::vector<spice::Point> still;
    for (auto& p : r.probes) {
      if (on_line.count({p.slew_s, p.load_f})) {
        r.points.push_back(p);
        ++r.line_points;
      } else {
        still.push_back(p);
      }
    }
    r.probes = still;

    // the new lines at every stress point, and the new cells' centres, in one session
    cells = cells_next_to(r.grid, new_slews, new_loads, false);
    ran = run("lines-" + std::to_string(pass), {{&every, {on_line.begin(), on_line.end()}}, {&checked_at, centres_of(cells)}});
    for (auto& p : ran) {
      if (on_line.count({p.slew_s, p.load_f})) {
        r.points.push_back(p);
        ++r.line_points;
      } else {
        r.probes.push_back(p);
      }
    }
  }

  // every probe off the final grid, against the final tables
  std::map<std::string, Judged> per_table;
  for (auto& j : judge_all(r.probes)) {
    if (worse(j, r.worst_after) || r.worst_after.table.empty()) r.worst_after = j;
    if (j.fraction <= 1) continue;
    std::string key = std::to_string(j.x) + " " + j.table;
    if (!per_table.count(key) || worse(j, per_table[key])) per_table[key] = j;
  }
  for (auto& [key, j] : per_table) r.misses.push_back(j);
  return r;
}

std::string judged_json(const Judged& j) {
  nlohmann::json o = {{"table", j.table},       {"related_pin", j.related_pin}, {"pin", j.pin},
                      {"out_edge", j.out_edge}, {"sense", j.sense},             {"state", j.state},
                      {"quantity", j.quantity}, {"x", j.x},                     {"slew_s", j.slew_s},
                      {"load_f", j.load_f},     {"table_s", j.table_s},         {"simulated_s", j.simulated_s},
                      {"error_pct", j.error_pct()}, {"of_bound", j.fraction}};
  return o.dump();
}

std::vector<Judged> read_misses(const std::string& text, const std::string& where) {
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(text);
  } catch (const nlohmann::json::exception& e) {
    fail(where, std::string("not a session record: ") + e.what());
  }
  if (!j.is_object() || !j.contains("misses") || !j["misses"].is_array()) fail(where, "no list of misses between points");
  std::vector<Judged> out;
  for (auto& m : j["misses"]) {
    Judged d;
    try {
      d.table = m.at("table").get<std::string>();
      d.related_pin = m.at("related_pin").get<std::string>();
      d.pin = m.at("pin").get<std::string>();
      d.out_edge = m.at("out_edge").get<std::string>();
      d.sense = m.at("sense").get<std::string>();
      d.state = m.at("state").get<std::string>();
      d.quantity = m.at("quantity").get<std::string>();
      d.x = m.at("x").get<double>();
      d.slew_s = m.at("slew_s").get<double>();
      d.load_f = m.at("load_f").get<double>();
      d.table_s = m.at("table_s").get<double>();
      d.simulated_s = m.at("simulated_s").get<double>();
      d.fraction = m.at("of_bound").get<double>();
    } catch (const nlohmann::json::exception& e) {
      fail(where, std::string("a garbled miss: ") + e.what());
    }
    if (d.related_pin.empty() || d.pin.empty() || d.sense.empty()) fail(where, "a miss that names no timing group");
    out.push_back(d);
  }
  return out;
}

std::string between_points_key(const std::string& kit, const std::string& cell, const Judged& miss) {
  return "husk:between_points:" + kit + "/" + cell + "/" + miss.related_pin + "-" + miss.pin + "/" + miss.sense;
}

}  // namespace husk::model
