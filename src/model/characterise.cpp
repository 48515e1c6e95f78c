#include "model/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <algorithm>
#include <cstdio>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/refine.hpp"

namespace husk::model {

namespace {

std::string need_string(const toml::table& t, const std::string& key, const std::string& where) {
  auto v = t[key].value<std::string>();
  if (!v) fail(where, "missing text key " + key);
  return *v;
}

}  // namespace

double round4(double v) { return std::stod(g4(v)); }

const KitConfig& CellsConfig::kit(const std::string& name) const {
  auto it = kits.find(name);
  if (it == kits.end()) fail(source, "no kit " + name + " (cells.toml names the kits husk reads)");
  return it->second;
}

std::string CellsConfig::liberty_path(const std::string& name) const {
  std::string path = kit(name).liberty;
  auto at = path.find("{corner}");
  if (at != std::string::npos) path.replace(at, 8, corner);
  return path;
}

std::vector<std::string> CellsConfig::chosen(const std::vector<std::string>& names) const {
  if (names.empty()) return cells;
  for (size_t k = 0; k < names.size(); ++k) {
    if (std::find(cells.begin(), cells.end(), names[k]) == cells.end()) fail(source, "no cell " + names[k] + " in the list");
    if (std::find(names.begin(), names.begin() + static_cast<long>(k), names[k]) != names.begin() + static_cast<long>(k))
      fail(source, "cell " + names[k] + " asked for twice");
  }
  std::vector<std::string> out;
  for (auto& cell : cells)
    if (std::find(names.begin(), names.end(), cell) != names.end()) out.push_back(cell);
  return out;
}

CellsConfig read_cells_config(const std::string& path) {
  toml::table t;
  try {
    t = toml::parse(read_file(path), path);
  } catch (const toml::parse_error& e) {
    fail(path + ":" + std::to_string(e.source().begin.line), std::string(e.description()));
  }
  CellsConfig c;
  c.source = path;
  c.corner = need_string(t, "corner", path);
  c.models = expand_env(need_string(t, "models", path));
  c.process = need_string(t, "process", path);
  auto* kits = t["kit"].as_table();
  if (!kits || kits->empty()) fail(path, "no [kit.NAME] table");
  for (auto&& [name, node] : *kits) {
    auto* k = node.as_table();
    std::string where = path + ": kit " + std::string(name.str());
    if (!k) fail(where, "is not a table");
    KitConfig kit;
    kit.name = std::string(name.str());
    kit.prefix = need_string(*k, "prefix", where);
    kit.liberty = expand_env(need_string(*k, "liberty", where));
    kit.gds = expand_env(need_string(*k, "gds", where));
    kit.lef = expand_env(need_string(*k, "lef", where));
    kit.ports = expand_env(need_string(*k, "ports", where));
    c.kits[kit.name] = kit;
  }
  auto* cells = t["cell"].as_array();
  if (!cells || cells->empty()) fail(path, "no [[cell]]");
  for (auto& node : *cells) {
    auto* cell = node.as_table();
    if (!cell) fail(path, "a [[cell]] that is not a table");
    c.cells.push_back(need_string(*cell, "name", path));
    need_string(*cell, "why", path + ": cell " + c.cells.back());  // every cell says why it is here
  }
  return c;
}

Grid fresh_grid(double max_capacitance_f, int slews, int loads) {
  const double slew_lo = 5e-12, slew_hi = 1.5e-9, load_lo = 0.5e-15;
  if (!(max_capacitance_f > 2 * load_lo)) fail("grid", "max_capacitance " + exact(max_capacitance_f) + " F is too small");
  if (slews < 3 || loads < 2) fail("grid", "a base grid needs at least 3 slews and 2 loads");
  Grid g;
  for (int k = 0; k < slews; ++k) g.slews_s.push_back(round4(slew_lo * std::pow(slew_hi / slew_lo, k / double(slews - 1))));
  g.slews_s.back() = slew_hi;

  // extra row in the top interval
  const size_t top = g.slews_s.size() - 1;
  g.slews_s.insert(g.slews_s.end() - 1, round4(std::sqrt(g.slews_s[top - 1] * g.slews_s[top])));

  for (int k = 0; k < loads; ++k)
    g.loads_f.push_back(round4(load_lo * std::pow(max_capacitance_f / load_lo, k / double(loads - 1))));
  g.loads_f.back() = max_capacitance_f;
  return g;
}

CellPlan plan_cell(const CellsConfig& config, const std::string& kit, const std::string& cell,
                   const liberty::Group& library, const liberty::Header& header) {
  CellPlan p;
  p.kit = kit;
  p.cell = cell;
  p.full_name = config.kit(kit).prefix + cell;
  p.kit_cell = liberty::read_cell(library, p.full_name, header.source);
  auto outputs = p.kit_cell.outputs();
  if (outputs.size() != 1) fail(header.source, p.full_name + ": this stage takes cells with one output");
  p.output = outputs[0];
  const auto& out = p.kit_cell.pin(p.output);
  if (!out.max_capacitance) fail(header.source, p.full_name + " pin " + p.output + " has no max_capacitance");
  p.max_capacitance_f = *out.max_capacitance * header.cap_unit_f;
  p.grid = fresh_grid(p.max_capacitance_f);
  auto f = Function::parse(out.function, header.source + ": " + p.full_name + " " + p.output);
  for (auto& arc : sensitising_arcs(f, p.kit_cell.inputs(), p.output)) {
    for (std::string out_edge : {"rise", "fall"}) {
      ArcEdge a;
      a.arc = arc;
      a.out_edge = out_edge;
      bool inverting = arc.sense == Sense::negative_unate;
      a.in_edge = (out_edge == "rise") != inverting ? "rise" : "fall";
      a.pmos_driven = out_edge == "rise";
      p.arcs.push_back(a);
    }
  }
  if (p.arcs.empty()) fail(header.source, p.full_name + ": the function gives no arc");
  return p;
}

std::vector<spice::DeckStress> stress_points(const stress::Spec& spec) {
  std::vector<spice::DeckStress> points;
  points.push_back({0, 0, 0, 0, {}});
  for (auto& g : stress::ageing_grid()) {
    double age_s = spec.age_s(g.age_h);
    points.push_back({g.alpha, age_s, spec.x(g.alpha, age_s), spec.dvth(g.alpha, age_s), {}});
  }
  std::stable_sort(points.begin() + 1, points.end(), [](const spice::DeckStress& a, const spice::DeckStress& b) { return a.x < b.x; });
  return points;
}

CapPlan cap_plan(const CellPlan& plan) {
  CapPlan c;
  std::set<std::string> done;
  for (auto& a : plan.arcs) {
    if (!done.insert(a.arc.related_pin).second) continue;
    for (std::string edge : {"rise", "fall"}) c.caps.push_back({a.arc.related_pin, edge, a.arc.state.name(), a.arc.state.values});
  }

  // The 9 x 8 grid's middle slew and least load, whatever the base grid, so that a denser grid
  // leaves the pin capacitance as it is.
  auto standard = fresh_grid(plan.max_capacitance_f);
  c.slew_s = standard.slews_s[4];
  c.load_f = standard.loads_f[0];
  return c;
}

spice::DeckPlan deck_plan(const CellPlan& plan, const liberty::Header& header, const stress::Spec& spec,
                          const std::string& models, const std::string& process, const std::string& netlist,
                          const std::vector<std::string>& ports, const std::vector<std::string>& nbti_sources) {
  spice::DeckPlan d;
  const auto& nominal = header.nominal();
  d.cell = plan.full_name;
  d.kit = plan.kit;
  d.corner = nominal.name;
  d.models = models;
  d.process = process;
  d.netlist = netlist;
  d.driver = header.driver_waveform ? "the header's normalized_driver_waveform " + header.driver_waveform->name
                                    : "a straight ramp (the header has no driver waveform)";
  d.temp = nominal.temperature;
  d.vdd = nominal.voltage;
  d.derate = header.slew_derate;
  const auto& th = header.thresholds;
  d.vin_pct_rise = th.input_rise;
  d.vin_pct_fall = th.input_fall;
  d.vout_pct_rise = th.output_rise;
  d.vout_pct_fall = th.output_fall;
  d.slew_lo_pct_rise = th.slew_lower_rise;
  d.slew_hi_pct_rise = th.slew_upper_rise;
  d.slew_lo_pct_fall = th.slew_lower_fall;
  d.slew_hi_pct_fall = th.slew_upper_fall;
  // The deck's ramp is straight: take its length per unit slew from the header, and refuse a
  // driver waveform that is not a straight ramp rather than drive it wrongly.
  for (bool rise : {true, false}) {
    // Length per unit slew from the largest slew, where the kit's rounding weighs least.
    auto last = header.ramp(plan.grid.slews_s.back(), rise);
    double per = last.back().first / plan.grid.slews_s.back();
    for (double s : plan.grid.slews_s) {
      auto r = header.ramp(s, rise);
      if (r.size() < 2 || r.front().first != 0 || r.front().second != 0 || std::fabs(r.back().second - 1) > 1e-9)
        fail(header.source, "the driver ramp at slew " + exact(s) + " s does not run from 0 to 1");
      for (auto& [t, v] : r)
        // 1e-4: hd's waveform times come from unrounded slews, its index from rounded ones (1e-6).
        if (std::fabs(t - v * r.back().first) > 1e-4 * r.back().first)
          fail(header.source, "the driver waveform is not a straight ramp; the deck drives straight ramps only");
      double here = r.back().first / s;
      if (std::fabs(here - per) > 1e-4 * per) fail(header.source, "the driver ramp is not proportional to the slew");
    }
    (rise ? d.ramp_per_slew_rise : d.ramp_per_slew_fall) = per;
  }
  d.nodes.clear();
  std::set<std::string> inputs;
  for (auto& i : plan.kit_cell.inputs()) inputs.insert(i);
  for (auto& port : ports) {
    if (inputs.count(port) || port == plan.output) d.nodes.push_back(port);
    else d.nodes.push_back(liberty::supply_node(plan.kit_cell, port, "vpwr"));
  }
  d.inputs = plan.kit_cell.inputs();
  d.output = plan.output;
  d.nbti_sources = nbti_sources;
  // Expected output time: the kit's max_capacitance is where the output slew reaches
  // default_max_transition, so the slew scales about as load / max_capacitance.
  d.window_base_s = 80e-12;
  d.window_per_farad = 3 * header.default_max_transition * header.time_unit_s / plan.max_capacitance_f;
  for (auto& a : plan.arcs) {
    spice::DeckArc da;
    da.arc = a.arc.name();
    da.related = a.arc.related_pin;
    da.output = a.arc.pin;
    da.out_edge = a.out_edge;
    da.in_edge = a.in_edge;
    da.sense = sense_name(a.arc.sense);
    da.state = a.arc.state.name();
    da.side = a.arc.state.values;
    d.arcs.push_back(da);
  }
  d.stress = stress_points(spec);
  for (auto& s : d.stress) s.blocks = {{plan.grid.slews_s, plan.grid.loads_f}};

  // first check of the refinement: the grid cells' centres, fresh and at the largest x
  d.stress.front().blocks.push_back(centres_block(plan.grid));
  d.stress.back().blocks.push_back(centres_block(plan.grid));

  auto caps = cap_plan(plan);
  d.caps = caps.caps;
  d.cap_slew_s = caps.slew_s;
  d.cap_load_f = caps.load_f;
  return d;
}

}  // namespace husk::model
