// Characterisation plan
#include "model/characterise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/groups.hpp"
#include "model/refine.hpp"

namespace husk::model {

namespace {

std::string need_string(const toml::table& table, const std::string& key, const std::string& where) {
  auto value = table[key].value<std::string>();
  if (!value) fail(where, "missing text key " + key);
  return *value;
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

  // Check the names
  for (size_t k = 0; k < names.size(); ++k) {
    if (std::find(cells.begin(), cells.end(), names[k]) == cells.end()) fail(source, "no cell " + names[k] + " in the list");
    if (std::find(names.begin(), names.begin() + static_cast<long>(k), names[k]) != names.begin() + static_cast<long>(k))
      fail(source, "cell " + names[k] + " asked for twice");
  }

  // Keep the order of cells.toml
  std::vector<std::string> out;
  for (auto& cell : cells)
    if (std::find(names.begin(), names.end(), cell) != names.end()) out.push_back(cell);
  return out;
}

CellsConfig read_cells_config(const std::string& path) {
  // Say where a relative cell list was looked for, because husk's defaults are relative to the
  // project root
  if (!std::filesystem::exists(path))
    fail(path, cannot_open(path) + "; run husk from the project root or give --cells");

  // Parse the TOML
  toml::table document;
  try {
    document = toml::parse(read_file(path), path);
  } catch (const toml::parse_error& error) {
    fail(path + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
  }

  // Read the corner and models
  CellsConfig config;
  config.source = path;
  config.corner = need_string(document, "corner", path);
  config.models = expand_env(need_string(document, "models", path));
  config.process = need_string(document, "process", path);

  // Read the kits
  auto* kits = document["kit"].as_table();
  if (!kits || kits->empty()) fail(path, "no [kit.NAME] table");
  for (auto&& [name, node] : *kits) {
    auto* kit_table = node.as_table();
    std::string where = path + ": kit " + std::string(name.str());
    if (!kit_table) fail(where, "is not a table");
    KitConfig kit;
    kit.name = std::string(name.str());
    kit.prefix = need_string(*kit_table, "prefix", where);
    kit.liberty = expand_env(need_string(*kit_table, "liberty", where));
    kit.gds = expand_env(need_string(*kit_table, "gds", where));
    kit.lef = expand_env(need_string(*kit_table, "lef", where));
    kit.ports = expand_env(need_string(*kit_table, "ports", where));
    config.kits[kit.name] = kit;
  }

  // Read the cells
  auto* cells = document["cell"].as_array();
  if (!cells || cells->empty()) fail(path, "no [[cell]]");
  for (auto& node : *cells) {
    auto* cell = node.as_table();
    if (!cell) fail(path, "a [[cell]] that is not a table");
    config.cells.push_back(need_string(*cell, "name", path));
    need_string(*cell, "why", path + ": cell " + config.cells.back());  // every cell says why it is here
  }
  return config;
}

Grid fresh_grid(double max_capacitance_f, int slews, int loads) {
  const double slew_lo = 5e-12, slew_hi = 1.5e-9, load_lo = 0.5e-15;
  if (!(max_capacitance_f > 2 * load_lo)) fail("grid", "max_capacitance " + exact(max_capacitance_f) + " F is too small");
  if (slews < 3 || loads < 2) fail("grid", "a base grid needs at least 3 slews and 2 loads");

  // Spread the slews geometrically
  Grid grid;
  for (int k = 0; k < slews; ++k) grid.slews_s.push_back(round4(slew_lo * std::pow(slew_hi / slew_lo, k / double(slews - 1))));
  grid.slews_s.back() = slew_hi;

  // Add a row in the top interval
  const size_t top = grid.slews_s.size() - 1;
  grid.slews_s.insert(grid.slews_s.end() - 1, round4(std::sqrt(grid.slews_s[top - 1] * grid.slews_s[top])));

  // Spread the loads geometrically
  for (int k = 0; k < loads; ++k)
    grid.loads_f.push_back(round4(load_lo * std::pow(max_capacitance_f / load_lo, k / double(loads - 1))));
  grid.loads_f.back() = max_capacitance_f;
  return grid;
}

CellPlan plan_cell(const CellsConfig& config, const std::string& kit, const std::string& cell,
                   const liberty::Group& library, const liberty::Header& header) {
  // Read the kit cell and its output
  CellPlan plan;
  plan.kit = kit;
  plan.cell = cell;
  plan.full_name = config.kit(kit).prefix + cell;
  plan.kit_cell = liberty::read_cell(library, plan.full_name, header.source);
  auto outputs = plan.kit_cell.outputs();
  if (outputs.size() != 1) fail(header.source, plan.full_name + ": this stage takes cells with one output");
  plan.output = outputs[0];
  const auto& output_pin = plan.kit_cell.pin(plan.output);
  if (!output_pin.max_capacitance) fail(header.source, plan.full_name + " pin " + plan.output + " has no max_capacitance");
  plan.max_capacitance_f = *output_pin.max_capacitance * header.cap_unit_f;
  plan.grid = fresh_grid(plan.max_capacitance_f);

  // Take both output edges of each arc
  auto function = Function::parse(output_pin.function, header.source + ": " + plan.full_name + " " + plan.output);
  for (auto& arc : sensitising_arcs(function, plan.kit_cell.inputs(), plan.output)) {
    for (std::string out_edge : {"rise", "fall"}) {
      ArcEdge edge;
      edge.arc = arc;
      edge.out_edge = out_edge;
      bool inverting = arc.sense == Sense::negative_unate;
      edge.in_edge = (out_edge == "rise") != inverting ? "rise" : "fall";
      edge.pmos_driven = out_edge == "rise";
      plan.arcs.push_back(edge);
    }
  }
  if (plan.arcs.empty()) fail(header.source, plan.full_name + ": the function gives no arc");
  return plan;
}

std::vector<spice::DeckStress> stress_points(const stress::Spec& spec) {
  // Put the fresh point first, then the ageing grid by x
  std::vector<spice::DeckStress> points;
  points.push_back({0, 0, 0, 0, {}, "all", {}});
  for (auto& point : stress::ageing_grid()) {
    double age_s = spec.age_s(point.age_h);
    points.push_back({point.alpha, age_s, spec.x(point.alpha, age_s), spec.dvth(point.alpha, age_s), {}, "all", {}});
  }
  std::stable_sort(points.begin() + 1, points.end(),
                   [](const spice::DeckStress& left, const spice::DeckStress& right) { return left.x < right.x; });
  return points;
}

CapPlan cap_plan(const CellPlan& plan) {
  // Take each input once
  CapPlan result;
  std::set<std::string> done;
  for (auto& arc_edge : plan.arcs) {
    if (!done.insert(arc_edge.arc.related_pin).second) continue;
    for (std::string edge : {"rise", "fall"})
      result.caps.push_back({arc_edge.arc.related_pin, edge, arc_edge.arc.state.name(), arc_edge.arc.state.values});
  }

  // Take the 9 x 8 grid's middle slew and least load, whatever the base grid, so that a denser
  // grid leaves the pin capacitance as it is.
  auto standard = fresh_grid(plan.max_capacitance_f);
  result.slew_s = standard.slews_s[4];
  result.load_f = standard.loads_f[0];
  return result;
}

spice::DeckPlan deck_plan(const CellPlan& plan, const liberty::Header& header, const stress::Spec& spec,
                          const std::string& models, const std::string& process, const std::string& netlist,
                          const std::vector<std::string>& ports, const std::vector<spice::NbtiSource>& sources,
                          const Grid& group_grid) {
  // Copy the corner and thresholds
  spice::DeckPlan deck;
  const auto& nominal = header.nominal();
  deck.cell = plan.full_name;
  deck.kit = plan.kit;
  deck.corner = nominal.name;
  deck.models = models;
  deck.process = process;
  deck.netlist = netlist;
  deck.driver = header.driver_waveform ? "the header's normalized_driver_waveform " + header.driver_waveform->name
                                       : "a straight ramp (the header has no driver waveform)";
  deck.temp = nominal.temperature;
  deck.vdd = nominal.voltage;
  deck.derate = header.slew_derate;
  const auto& thresholds = header.thresholds;
  deck.vin_pct_rise = thresholds.input_rise;
  deck.vin_pct_fall = thresholds.input_fall;
  deck.vout_pct_rise = thresholds.output_rise;
  deck.vout_pct_fall = thresholds.output_fall;
  deck.slew_lo_pct_rise = thresholds.slew_lower_rise;
  deck.slew_hi_pct_rise = thresholds.slew_upper_rise;
  deck.slew_lo_pct_fall = thresholds.slew_lower_fall;
  deck.slew_hi_pct_fall = thresholds.slew_upper_fall;

  // Take the length per unit slew of the deck's straight ramp from the header, and refuse a
  // driver waveform that is not a straight ramp rather than drive it wrongly.
  for (bool rise : {true, false}) {
    // Measure at the largest slew, where the kit's rounding weighs least.
    auto last = header.ramp(plan.grid.slews_s.back(), rise);
    double per = last.back().first / plan.grid.slews_s.back();
    for (double slew : plan.grid.slews_s) {
      auto ramp = header.ramp(slew, rise);
      if (ramp.size() < 2 || ramp.front().first != 0 || ramp.front().second != 0 || std::fabs(ramp.back().second - 1) > 1e-9)
        fail(header.source, "the driver ramp at slew " + exact(slew) + " s does not run from 0 to 1");
      for (auto& [time, fraction] : ramp)
        // Allow 1e-4, because hd's waveform times come from unrounded slews and its index from
        // rounded ones (1e-6).
        if (std::fabs(time - fraction * ramp.back().first) > 1e-4 * ramp.back().first)
          fail(header.source, "the driver waveform is not a straight ramp; the deck drives straight ramps only");
      double here = ramp.back().first / slew;
      if (std::fabs(here - per) > 1e-4 * per) fail(header.source, "the driver ramp is not proportional to the slew");
    }
    (rise ? deck.ramp_per_slew_rise : deck.ramp_per_slew_fall) = per;
  }

  // Map the ports to nodes
  deck.nodes.clear();
  std::set<std::string> inputs;
  for (auto& input : plan.kit_cell.inputs()) inputs.insert(input);
  for (auto& port : ports) {
    if (inputs.count(port) || port == plan.output) deck.nodes.push_back(port);
    else deck.nodes.push_back(liberty::supply_node(plan.kit_cell, port, "vpwr"));
  }
  deck.inputs = plan.kit_cell.inputs();
  deck.output = plan.output;
  for (auto& source : sources) {
    deck.nbti_sources.push_back(source.source);
    deck.source_group[source.source] = source.gate;
  }

  // Size the window from the expected output time. The kit's max_capacitance is where the output
  // slew reaches default_max_transition, so the slew scales about as load / max_capacitance.
  deck.window_base_s = 80e-12;
  deck.window_per_farad = 3 * header.default_max_transition * header.time_unit_s / plan.max_capacitance_f;

  // List the arcs and stress points
  for (auto& edge : plan.arcs) {
    spice::DeckArc deck_arc;
    deck_arc.arc = edge.arc.name();
    deck_arc.related = edge.arc.related_pin;
    deck_arc.output = edge.arc.pin;
    deck_arc.out_edge = edge.out_edge;
    deck_arc.in_edge = edge.in_edge;
    deck_arc.sense = sense_name(edge.arc.sense);
    deck_arc.state = edge.arc.state.name();
    deck_arc.side = edge.arc.state.values;
    deck.arcs.push_back(deck_arc);
  }
  deck.stress = stress_points(spec);
  for (auto& point : deck.stress) point.blocks = {{plan.grid.slews_s, plan.grid.loads_f}};

  // Add each active group alone where the arc has two or more, and with exactly two the rays
  // between them; with one, D_all is its delta
  for (size_t k = 0; k < plan.arcs.size(); ++k) {
    const auto& active = plan.arcs[k].active_groups;
    if (active.size() < 2) continue;
    for (auto& group : active)
      for (size_t s = 1; s < deck.stress.size(); ++s) {
        spice::DeckStress point = deck.stress[s];
        point.group = group;
        point.blocks = {{group_grid.slews_s, group_grid.loads_f}};
        deck.arcs[k].group_stress.push_back(point);
      }
    if (active.size() != 2) continue;
    for (size_t high = 0; high < 2; ++high)
      for (size_t ratio = 0; ratio < ray_ratios().size(); ++ratio)
        for (size_t s = 1; s < deck.stress.size(); ++s) {
          spice::DeckStress point = deck.stress[s];
          const auto &top = active[high], &low = active[1 - high];
          point.group = ray_label(top, low, ratio);
          for (auto& group : plan.groups) point.dvth_of[group] = 0;
          point.dvth_of[top] = point.dvth;
          point.dvth_of[low] = ray_ratios()[ratio] * point.dvth;
          point.blocks = {{group_grid.slews_s, group_grid.loads_f}};
          deck.arcs[k].group_stress.push_back(point);
        }
  }

  // Add the grid cells' centres, fresh and at the largest x, as the refinement's first check.
  deck.stress.front().blocks.push_back(centres_block(plan.grid));
  deck.stress.back().blocks.push_back(centres_block(plan.grid));

  // Add the pin capacitance runs
  auto caps = cap_plan(plan);
  deck.caps = caps.caps;
  deck.cap_slew_s = caps.slew_s;
  deck.cap_load_f = caps.load_f;
  return deck;
}

}  // namespace husk::model
