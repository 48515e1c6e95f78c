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
  for (auto& point : points) out[point.key()] = &point;
  return out;
}

const spice::Point& look_up(const Index& index, const spice::Point& want, const std::string& cell, const char* what) {
  auto it = index.find(want.key());
  if (it == index.end()) fail(cell, std::string("no ") + what + " result for " + want.key());
  const auto& point = *it->second;
  if (!std::isfinite(point.delay_s) || !std::isfinite(point.slew_out_s) || !(point.slew_out_s > 0))
    fail(cell, std::string("a garbled ") + what + " result for " + want.key() + ": delay " + exact(point.delay_s) +
                   " s, slew " + exact(point.slew_out_s) + " s");
  return point;
}

// The timing groups of a plan, named by related pin, output edge and sense, with the indices of
// their side states in plan.arcs.
std::vector<std::pair<std::string, std::vector<size_t>>> groups_of(const CellPlan& plan) {
  std::vector<std::pair<std::string, std::vector<size_t>>> out;
  for (size_t n = 0; n < plan.arcs.size(); ++n) {
    const auto& edge = plan.arcs[n];
    std::string name = edge.arc.name() + " " + edge.out_edge + " " + sense_name(edge.arc.sense) + " group";
    auto it = std::find_if(out.begin(), out.end(), [&](auto& group) { return group.first == name; });
    if (it == out.end()) out.push_back({name, {n}});
    else it->second.push_back(n);
  }
  return out;
}

Judged judged(const ArcEdge& edge, const std::string& state, const std::string& quantity, double x, double slew,
              double load, double value, double simulated) {
  Judged result;
  result.related_pin = edge.arc.related_pin;
  result.pin = edge.arc.pin;
  result.out_edge = edge.out_edge;
  result.sense = sense_name(edge.arc.sense);
  result.state = state;
  result.quantity = quantity;
  result.table = edge.arc.name() + " " + edge.out_edge + " " + (state == "group" ? result.sense + " group" : state) + " " + quantity;
  result.x = x;
  result.slew_s = slew;
  result.load_f = load;
  result.table_s = value;
  result.simulated_s = simulated;
  result.fraction = std::fabs(value - simulated) / between_bound_s(simulated);
  return result;
}

bool worse(const Judged& left, const Judged& right) { return left.fraction > right.fraction; }

// The cells of a grid, all of them or those next to the given new lines.
std::vector<std::pair<size_t, size_t>> cells_next_to(const Grid& grid, const std::set<double>& slews,
                                                     const std::set<double>& loads, bool all) {
  std::vector<std::pair<size_t, size_t>> out;
  for (size_t i = 0; i + 1 < grid.slews_s.size(); ++i)
    for (size_t j = 0; j + 1 < grid.loads_f.size(); ++j) {
      bool near = slews.count(grid.slews_s[i]) || slews.count(grid.slews_s[i + 1]) || loads.count(grid.loads_f[j]) ||
                  loads.count(grid.loads_f[j + 1]);
      if (all || near) out.push_back({i, j});
    }
  return out;
}

size_t position(const std::vector<double>& axis, double value) {
  return static_cast<size_t>(std::lower_bound(axis.begin(), axis.end(), value) - axis.begin());
}

}  // namespace

double between_bound_s(double simulated_s) { return std::max(0.05 * std::fabs(simulated_s), 2e-12); }

double Judged::error_pct() const { return simulated_s == 0 ? 0 : 100 * (table_s - simulated_s) / std::fabs(simulated_s); }

std::vector<Judged> judge(const CellPlan& plan, const Grid& grid, const std::vector<spice::Point>& grid_points,
                          const std::vector<spice::Point>& probes, double alpha, double age_s, double x) {
  const auto on_grid = index_of(grid_points);
  const auto off_grid = index_of(probes);
  const size_t n_arcs = plan.arcs.size();

  // Build the tables of every arc edge
  std::vector<Table> delay(n_arcs, Table(grid.slews_s, grid.loads_f)), slew(n_arcs, Table(grid.slews_s, grid.loads_f));
  for (size_t n = 0; n < n_arcs; ++n)
    for (size_t i = 0; i < grid.slews_s.size(); ++i)
      for (size_t j = 0; j < grid.loads_f.size(); ++j) {
        const auto& point = look_up(on_grid, point_of(plan.arcs[n], alpha, age_s, grid.slews_s[i], grid.loads_f[j]),
                                    plan.full_name, "grid");
        delay[n].values(i, j) = point.delay_s;
        slew[n].values(i, j) = point.slew_out_s;
      }

  // Build the timing group tables, which take the largest delay and the largest slew over the states
  auto groups = groups_of(plan);
  std::vector<Table> group_delay, group_slew;
  for (auto& [name, members] : groups) {
    Table delay_table(grid.slews_s, grid.loads_f), slew_table(grid.slews_s, grid.loads_f);
    for (size_t i = 0; i < grid.slews_s.size(); ++i)
      for (size_t j = 0; j < grid.loads_f.size(); ++j) {
        delay_table.values(i, j) = delay[members[0]].values(i, j);
        slew_table.values(i, j) = slew[members[0]].values(i, j);
        for (size_t n : members) {
          delay_table.values(i, j) = std::max(delay_table.values(i, j), delay[n].values(i, j));
          slew_table.values(i, j) = std::max(slew_table.values(i, j), slew[n].values(i, j));
        }
      }
    group_delay.push_back(delay_table);
    group_slew.push_back(slew_table);
  }

  // Collect this stress point's probes
  std::set<std::pair<double, double>> where;
  for (auto& point : probes)
    if (point.alpha == alpha && point.age_s == age_s) where.insert({point.slew_s, point.load_f});


  // Judge every table at each probe
  std::vector<Judged> out;
  for (auto& [probe_slew, probe_load] : where) {
    std::vector<const spice::Point*> at(n_arcs);
    for (size_t n = 0; n < n_arcs; ++n) {
      at[n] = &look_up(off_grid, point_of(plan.arcs[n], alpha, age_s, probe_slew, probe_load), plan.full_name, "midpoint");
      const auto& edge = plan.arcs[n];
      out.push_back(judged(edge, edge.arc.state.name(), "delay", x, probe_slew, probe_load,
                           delay[n](probe_slew, probe_load), at[n]->delay_s));
      out.push_back(judged(edge, edge.arc.state.name(), "slew", x, probe_slew, probe_load,
                           slew[n](probe_slew, probe_load), at[n]->slew_out_s));
    }
    for (size_t g = 0; g < groups.size(); ++g) {
      const auto& members = groups[g].second;
      if (members.size() < 2) continue;
      double slowest = at[members[0]]->delay_s, longest = at[members[0]]->slew_out_s;
      for (size_t n : members) {
        slowest = std::max(slowest, at[n]->delay_s);
        longest = std::max(longest, at[n]->slew_out_s);
      }
      const auto& edge = plan.arcs[members[0]];
      out.push_back(judged(edge, "group", "delay", x, probe_slew, probe_load, group_delay[g](probe_slew, probe_load), slowest));
      out.push_back(judged(edge, "group", "slew", x, probe_slew, probe_load, group_slew[g](probe_slew, probe_load), longest));
    }
  }
  return out;
}

double midpoint(double low, double high) {
  double middle = round4((low + high) / 2);
  if (!(middle > low && middle < high)) fail("grid refinement", "no rounded midpoint between " + exact(low) + " and " + exact(high));
  return middle;
}

Axis worse_axis(double slew_edges, double load_edges) { return load_edges > slew_edges ? Axis::load : Axis::slew; }

std::vector<Split> choose_splits(const std::vector<Flagged>& flagged, int lines) {
  // Merge the requests for each interval
  std::vector<Split> asked;
  for (auto& flag : flagged) {
    Split split{worse_axis(flag.slew_edges, flag.load_edges), 0, flag.centre};
    split.interval = split.axis == Axis::slew ? flag.i : flag.j;
    auto it = std::find_if(asked.begin(), asked.end(),
                           [&](const Split& other) { return other.axis == split.axis && other.interval == split.interval; });
    if (it == asked.end()) asked.push_back(split);
    else it->fraction = std::max(it->fraction, split.fraction);
  }

  // Keep the worst centres, at most lines
  std::stable_sort(asked.begin(), asked.end(),
                   [](const Split& left, const Split& right) { return left.fraction > right.fraction; });
  if (lines < 0) lines = 0;
  if (asked.size() > static_cast<size_t>(lines)) asked.resize(static_cast<size_t>(lines));
  return asked;
}

spice::DeckBlock centres_block(const Grid& grid) {
  spice::DeckBlock block;
  for (size_t i = 0; i + 1 < grid.slews_s.size(); ++i) block.slews_s.push_back(midpoint(grid.slews_s[i], grid.slews_s[i + 1]));
  for (size_t j = 0; j + 1 < grid.loads_f.size(); ++j) block.loads_f.push_back(midpoint(grid.loads_f[j], grid.loads_f[j + 1]));
  return block;
}

RefineResult refine(const CellPlan& plan, const std::vector<spice::DeckStress>& stress,
                    const std::vector<spice::Point>& base, const RefinePolicy& policy, const Simulate& simulate) {
  // Take the fresh and largest stress points
  if (stress.size() < 2 || stress[0].x != 0) fail(plan.full_name, "refinement needs the fresh point and at least one aged one");
  const auto& top = *std::max_element(stress.begin(), stress.end(),
                                      [](const spice::DeckStress& a, const spice::DeckStress& b) { return a.x < b.x; });
  const std::vector<const spice::DeckStress*> checked_at{&stress[0], &top}, every = [&] {
    std::vector<const spice::DeckStress*> all;
    for (auto& stress_point : stress) all.push_back(&stress_point);
    return all;
  }();

  // Sort the base points into grid and centres
  RefineResult result;
  result.grid = plan.grid;
  std::set<double> grid_slews(result.grid.slews_s.begin(), result.grid.slews_s.end()),
      grid_loads(result.grid.loads_f.begin(), result.grid.loads_f.end());
  for (auto& point : base)
    (grid_slews.count(point.slew_s) && grid_loads.count(point.load_f) ? result.points : result.probes).push_back(point);
  result.base_points = result.points.size();
  std::set<std::string> known;
  for (auto& point : base)
    if (!known.insert(point.key()).second) fail(plan.full_name, "the base session repeats " + point.key());

  // Run the requested points not yet known in one session, and return what was run.
  struct Request {
    const std::vector<const spice::DeckStress*>* at;
    std::vector<std::pair<double, double>> where;
  };
  auto run = [&](const std::string& step, const std::vector<Request>& requests) {
    std::vector<spice::DeckStress> asked;
    std::set<std::string> expect;
    for (auto& stress_point : stress) {
      std::vector<std::pair<double, double>> wanted_here;
      for (auto& request : requests) {
        if (std::find(request.at->begin(), request.at->end(), &stress_point) == request.at->end()) continue;
        for (auto& [slew, load] : request.where) {
          bool all_known = true;
          for (auto& edge : plan.arcs)
            all_known &= known.count(point_of(edge, stress_point.alpha, stress_point.age_s, slew, load).key()) > 0;
          if (!all_known) wanted_here.push_back({slew, load});
        }
      }
      if (wanted_here.empty()) continue;
      spice::DeckStress asked_point = stress_point;
      asked_point.blocks = spice::blocks_of(wanted_here);
      asked.push_back(asked_point);
      for (auto& [slew, load] : wanted_here)
        for (auto& edge : plan.arcs) expect.insert(point_of(edge, stress_point.alpha, stress_point.age_s, slew, load).key());
    }
    if (asked.empty()) return std::vector<spice::Point>{};

    // Check the results against the request
    auto got = simulate(step, asked);
    std::set<std::string> seen;
    for (auto& point : got) {
      if (!expect.count(point.key())) fail(plan.full_name, step + ": a result that was not asked for, " + point.key());
      if (!seen.insert(point.key()).second) fail(plan.full_name, step + ": a repeated result, " + point.key());
    }
    for (auto& key : expect)
      if (!seen.count(key)) fail(plan.full_name, step + ": no result for " + key);
    for (auto& point : got) known.insert(point.key());
    return got;
  };

  // Judge probe points at both checked stress points, against the grid as it stands.
  auto judge_all = [&](const std::vector<spice::Point>& probes) {
    std::vector<Judged> out;
    for (auto* stress_point : checked_at) {
      auto judgements =
          judge(plan, result.grid, result.points, probes, stress_point->alpha, stress_point->age_s, stress_point->x);
      out.insert(out.end(), judgements.begin(), judgements.end());
    }
    return out;
  };
  auto centres_of = [&](const std::vector<std::pair<size_t, size_t>>& cells) {
    std::vector<std::pair<double, double>> out;
    for (auto& [i, j] : cells)
      out.push_back({midpoint(result.grid.slews_s[i], result.grid.slews_s[i + 1]),
                     midpoint(result.grid.loads_f[j], result.grid.loads_f[j + 1])});
    return out;
  };

  // Run the first centres
  auto cells = cells_next_to(result.grid, {}, {}, true);
  auto ran = run("centres-1", {{&checked_at, centres_of(cells)}});
  result.probes.insert(result.probes.end(), ran.begin(), ran.end());
  int lines_left = policy.lines;
  for (int pass = 1; pass <= policy.passes; ++pass) {
    // Flag the cells past the split fraction
    std::set<std::pair<double, double>> centres;
    for (auto& centre : centres_of(cells)) centres.insert(centre);
    std::vector<spice::Point> at_centres;
    for (auto& point : result.probes)
      if (centres.count({point.slew_s, point.load_f})) at_centres.push_back(point);
    PassRecord record;
    record.pass = pass;
    record.slews = result.grid.slews_s.size();
    record.loads = result.grid.loads_f.size();
    record.checked = cells.size();
    std::map<std::pair<size_t, size_t>, Flagged> flagged;
    std::map<std::pair<size_t, size_t>, std::set<std::string>> flagging;
    for (auto& judgement : judge_all(at_centres)) {
      if (worse(judgement, record.worst) || record.worst.table.empty()) record.worst = judgement;
      if (judgement.fraction <= policy.split_fraction) continue;
      std::pair<size_t, size_t> cell{position(result.grid.slews_s, judgement.slew_s) - 1,
                                     position(result.grid.loads_f, judgement.load_f) - 1};
      auto& flag = flagged[cell];
      flag.i = cell.first;
      flag.j = cell.second;
      flag.centre = std::max(flag.centre, judgement.fraction);
      flagging[cell].insert(std::to_string(judgement.x) + " " + judgement.table);
    }
    record.flagged = flagged.size();
    if (pass == 1) result.worst_before = record.worst;
    if (flagged.empty() || pass == policy.passes || lines_left <= 0) {
      result.passes.push_back(record);
      break;
    }

    // Choose each axis from the edge midpoints
    std::vector<std::pair<double, double>> edges;
    for (auto& [cell, flag] : flagged) {
      double slew_middle = midpoint(result.grid.slews_s[flag.i], result.grid.slews_s[flag.i + 1]);
      double load_middle = midpoint(result.grid.loads_f[flag.j], result.grid.loads_f[flag.j + 1]);
      edges.push_back({slew_middle, result.grid.loads_f[flag.j]});
      edges.push_back({slew_middle, result.grid.loads_f[flag.j + 1]});
      edges.push_back({result.grid.slews_s[flag.i], load_middle});
      edges.push_back({result.grid.slews_s[flag.i + 1], load_middle});
    }
    ran = run("edges-" + std::to_string(pass), {{&checked_at, edges}});
    result.probes.insert(result.probes.end(), ran.begin(), ran.end());
    std::set<std::pair<double, double>> edge_set(edges.begin(), edges.end());
    std::vector<spice::Point> at_edges;
    for (auto& point : result.probes)
      if (edge_set.count({point.slew_s, point.load_f})) at_edges.push_back(point);
    for (auto& judgement : judge_all(at_edges)) {
      for (auto& [cell, flag] : flagged) {
        if (!flagging[cell].count(std::to_string(judgement.x) + " " + judgement.table)) continue;
        double slew_middle = midpoint(result.grid.slews_s[flag.i], result.grid.slews_s[flag.i + 1]);
        double load_middle = midpoint(result.grid.loads_f[flag.j], result.grid.loads_f[flag.j + 1]);
        bool slew_edge = judgement.slew_s == slew_middle && (judgement.load_f == result.grid.loads_f[flag.j] ||
                                                             judgement.load_f == result.grid.loads_f[flag.j + 1]);
        bool load_edge = judgement.load_f == load_middle && (judgement.slew_s == result.grid.slews_s[flag.i] ||
                                                             judgement.slew_s == result.grid.slews_s[flag.i + 1]);
        if (slew_edge) flag.slew_edges = std::max(flag.slew_edges, judgement.fraction);
        if (load_edge) flag.load_edges = std::max(flag.load_edges, judgement.fraction);
      }
    }
    std::vector<Flagged> flags;
    for (auto& [cell, flag] : flagged) flags.push_back(flag);
    record.splits = choose_splits(flags, lines_left);
    result.passes.push_back(record);

    // Split the grid
    std::set<double> new_slews, new_loads;
    for (auto& split : record.splits) {
      if (split.axis == Axis::slew)
        new_slews.insert(midpoint(result.grid.slews_s[split.interval], result.grid.slews_s[split.interval + 1]));
      else new_loads.insert(midpoint(result.grid.loads_f[split.interval], result.grid.loads_f[split.interval + 1]));
    }
    lines_left -= static_cast<int>(new_slews.size() + new_loads.size());
    for (double slew : new_slews)
      result.grid.slews_s.insert(std::upper_bound(result.grid.slews_s.begin(), result.grid.slews_s.end(), slew), slew);
    for (double load : new_loads)
      result.grid.loads_f.insert(std::upper_bound(result.grid.loads_f.begin(), result.grid.loads_f.end(), load), load);
    std::set<std::pair<double, double>> on_line;
    for (double slew : result.grid.slews_s)
      for (double load : result.grid.loads_f)
        if (new_slews.count(slew) || new_loads.count(load)) on_line.insert({slew, load});

    // Move probes on new lines to the grid
    std::vector<spice::Point> still;
    for (auto& point : result.probes) {
      if (on_line.count({point.slew_s, point.load_f})) {
        result.points.push_back(point);
        ++result.line_points;
      } else {
        still.push_back(point);
      }
    }
    result.probes = still;

    // Run the new lines at every stress point and the new cells' centres in one session.
    cells = cells_next_to(result.grid, new_slews, new_loads, false);
    ran = run("lines-" + std::to_string(pass),
              {{&every, {on_line.begin(), on_line.end()}}, {&checked_at, centres_of(cells)}});
    for (auto& point : ran) {
      if (on_line.count({point.slew_s, point.load_f})) {
        result.points.push_back(point);
        ++result.line_points;
      } else {
        result.probes.push_back(point);
      }
    }
  }

  // Judge every probe against the final tables
  std::map<std::string, Judged> per_table;
  for (auto& judgement : judge_all(result.probes)) {
    if (worse(judgement, result.worst_after) || result.worst_after.table.empty()) result.worst_after = judgement;
    if (judgement.fraction <= 1) continue;
    std::string key = std::to_string(judgement.x) + " " + judgement.table;
    if (!per_table.count(key) || worse(judgement, per_table[key])) per_table[key] = judgement;
  }
  for (auto& [key, judgement] : per_table) result.misses.push_back(judgement);
  return result;
}

std::string judged_json(const Judged& judgement) {
  nlohmann::json record = {{"table", judgement.table},
                           {"related_pin", judgement.related_pin},
                           {"pin", judgement.pin},
                           {"out_edge", judgement.out_edge},
                           {"sense", judgement.sense},
                           {"state", judgement.state},
                           {"quantity", judgement.quantity},
                           {"x", judgement.x},
                           {"slew_s", judgement.slew_s},
                           {"load_f", judgement.load_f},
                           {"table_s", judgement.table_s},
                           {"simulated_s", judgement.simulated_s},
                           {"error_pct", judgement.error_pct()},
                           {"of_bound", judgement.fraction}};
  return record.dump();
}

std::vector<Judged> read_misses(const std::string& text, const std::string& where) {
  // Parse the session record
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(text);
  } catch (const nlohmann::json::exception& error) {
    fail(where, std::string("not a session record: ") + error.what());
  }
  if (!document.is_object() || !document.contains("misses") || !document["misses"].is_array())
    fail(where, "no list of misses between points");

  // Read each miss
  std::vector<Judged> out;
  for (auto& entry : document["misses"]) {
    Judged miss;
    try {
      miss.table = entry.at("table").get<std::string>();
      miss.related_pin = entry.at("related_pin").get<std::string>();
      miss.pin = entry.at("pin").get<std::string>();
      miss.out_edge = entry.at("out_edge").get<std::string>();
      miss.sense = entry.at("sense").get<std::string>();
      miss.state = entry.at("state").get<std::string>();
      miss.quantity = entry.at("quantity").get<std::string>();
      miss.x = entry.at("x").get<double>();
      miss.slew_s = entry.at("slew_s").get<double>();
      miss.load_f = entry.at("load_f").get<double>();
      miss.table_s = entry.at("table_s").get<double>();
      miss.simulated_s = entry.at("simulated_s").get<double>();
      miss.fraction = entry.at("of_bound").get<double>();
    } catch (const nlohmann::json::exception& error) {
      fail(where, std::string("a garbled miss: ") + error.what());
    }
    if (miss.related_pin.empty() || miss.pin.empty() || miss.sense.empty())
      fail(where, "a miss that names no timing group");
    out.push_back(miss);
  }
  return out;
}

std::string between_points_key(const std::string& kit, const std::string& cell, const Judged& miss) {
  return "husk:between_points:" + kit + "/" + cell + "/" + miss.related_pin + "-" + miss.pin + "/" + miss.sense;
}

}  // namespace husk::model
