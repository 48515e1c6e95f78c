// Held-out corners
#include "model/heldout.hpp"

#include <algorithm>

#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/stress.hpp"

namespace husk::model {

const std::vector<HeldOutCorner>& held_out_corners() {
  static const std::vector<HeldOutCorner> corners{{"h1", 0.3}, {"h2", 0.8}, {"h3", 1.0}};
  return corners;
}

double held_out_age_h(const std::string& corner) {
  for (auto& known : held_out_corners())
    if (known.name == corner) return known.age_h;
  fail("held-out corners", "no corner " + corner + " (h1, h2, h3)");
}

HeldOutList parse_held_out(const std::string& text, const std::string& source) {
  toml::table document;
  try {
    document = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    fail(source + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
  }

  HeldOutList list;
  list.source = source;
  for (auto&& [key, node] : document)
    if (key.str() != "cell") fail(source, "unknown key " + std::string(key.str()));
  auto* cells = document["cell"].as_table();
  if (!cells || cells->empty()) fail(source, "no [cell.NAME] table");

  // Read each cell's alphas and low group
  for (auto&& [name, node] : *cells) {
    std::string cell(name.str()), where = source + ": cell " + cell;
    auto* table = node.as_table();
    if (!table) fail(where, "is not a table");
    for (auto&& [key, value] : *table)
      if (key.str() != "alpha" && key.str() != "low") fail(where, "unknown key " + std::string(key.str()));
    auto* alphas = (*table)["alpha"].as_table();
    if (!alphas || alphas->empty()) fail(where, "no alpha table");
    for (auto&& [group, value] : *alphas) {
      auto alpha = value.value<double>();
      if (!alpha) fail(where, "alpha of " + std::string(group.str()) + " is not a number");
      if (!(*alpha >= 0.5 && *alpha <= 1.0)) fail(where, "alpha of " + std::string(group.str()) + " = " + exact(*alpha) + " lies outside [0.5, 1.0]");
      list.alpha[cell][std::string(group.str())] = *alpha;
    }
    if (auto low = (*table)["low"]) {
      auto group = low.value<std::string>();
      if (!group) fail(where, "low is not a group name");
      if (!list.alpha[cell].count(*group)) fail(where, "low group " + *group + " has no alpha");
      list.low[cell] = *group;
    }
  }
  return list;
}

HeldOutList read_held_out(const std::string& path) { return parse_held_out(read_file(path), path); }

std::map<std::string, double> held_out_alpha(const HeldOutList& list, const std::string& corner, const std::string& cell) {
  held_out_age_h(corner);
  auto it = list.alpha.find(cell);
  if (it == list.alpha.end()) fail(list.source, "no cell " + cell);

  // Mirror for h2, spread for h3
  std::map<std::string, double> alpha;
  for (auto& [group, value] : it->second) {
    if (corner == "h1") alpha[group] = value;
    else if (corner == "h2") alpha[group] = 1.5 - value;
    else alpha[group] = list.low.count(cell) && list.low.at(cell) == group ? 0.1 : 1.0;
  }
  return alpha;
}

StressVector held_out_x(const HeldOutList& list, const std::string& corner, const std::string& cell, const stress::Spec& spec) {
  double age_s = spec.age_s(held_out_age_h(corner));
  StressVector x;
  for (auto& [group, alpha] : held_out_alpha(list, corner, cell)) x[group] = spec.x(alpha, age_s);
  return x;
}

std::string held_out_corner_name(const std::string& nominal, const std::string& corner) {
  held_out_age_h(corner);
  return nominal + "_" + corner;
}

std::string held_out_key(const std::string& kit, const std::string& cell, const std::string& corner) {
  held_out_age_h(corner);
  return "husk:held_out:" + kit + "/" + cell + "/" + corner;
}

void check_held_out_groups(const HeldOutList& list, const std::string& cell, const std::vector<std::string>& groups,
                           const std::string& where) {
  auto it = list.alpha.find(cell);
  if (it == list.alpha.end()) fail(list.source, "no cell " + cell + ", which is built (" + where + ")");
  for (auto& [group, alpha] : it->second)
    if (std::find(groups.begin(), groups.end(), group) == groups.end())
      fail(list.source, "cell " + cell + ": stress group " + group + " is not in " + where);
  for (auto& group : groups)
    if (!it->second.count(group)) fail(list.source, "cell " + cell + ": stress group " + group + " of " + where + " has no alpha");
}

std::map<std::string, double> held_out_dvth(const HeldOutList& list, const std::string& corner, const std::string& cell,
                                            const stress::Spec& spec) {
  double age_s = spec.age_s(held_out_age_h(corner));
  std::map<std::string, double> dvth;
  for (auto& [group, alpha] : held_out_alpha(list, corner, cell)) dvth[group] = spec.dvth(alpha, age_s);
  return dvth;
}

spice::Subckt held_out_netlist(const spice::Subckt& fresh, const HeldOutList& list, const std::string& corner,
                               const std::string& cell, const stress::Spec& spec) {
  auto dvth = held_out_dvth(list, corner, cell, spec);
  auto alpha = held_out_alpha(list, corner, cell);
  auto netlist = spice::with_nbti_sources(fresh, dvth);

  // Say what each group carries
  std::string shifts;
  for (auto& [group, value] : dvth)
    shifts += (shifts.empty() ? "" : ", ") + group + " " + exact(value) + " V (alpha " + exact(alpha.at(group)) + ")";
  netlist.comments.push_back("held out " + corner + ": each pMOS gate behind V<dev>_nbti at its group's dvth: " + shifts +
                             "; " + exact(held_out_age_h(corner)) + " H, spec " + spec.name + ", list " + list.source);
  return netlist;
}

}  // namespace husk::model
