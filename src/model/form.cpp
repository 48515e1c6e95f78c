// Model form against direct runs
#include "model/form.hpp"

#include <algorithm>
#include <cmath>
#include <set>
#include <toml++/toml.hpp>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/groups.hpp"

namespace husk::model {

namespace {

std::string line_of(const std::string& source, const toml::node& node) {
  return source + ":" + std::to_string(node.source().begin.line);
}

// Refuse keys outside the allowed list
void check_keys(const toml::table& table, const std::vector<std::string>& allowed, const std::string& source) {
  for (auto&& [key, node] : table)
    if (std::find(allowed.begin(), allowed.end(), std::string(key.str())) == allowed.end())
      fail(line_of(source, node), "unknown key " + std::string(key.str()));
}

const toml::node& need(const toml::table& table, const std::string& key, const std::string& source) {
  auto* node = table.get(key);
  if (!node) fail(line_of(source, table), "missing key " + key);
  return *node;
}

std::string need_text(const toml::table& table, const std::string& key, const std::string& source) {
  const auto& node = need(table, key, source);
  auto value = node.value<std::string>();
  if (!value || value->empty()) fail(line_of(source, node), key + " is not a name");
  return *value;
}

// A number that TOML holds as an integer or a float, never a string or a boolean
double need_number(const toml::node& node, const std::string& what, const std::string& source) {
  if (!node.is_integer() && !node.is_floating_point()) fail(line_of(source, node), what + " is not a number");
  double value = node.is_integer() ? static_cast<double>(*node.value<int64_t>()) : *node.value<double>();
  if (!std::isfinite(value)) fail(line_of(source, node), what + " is not finite");
  return value;
}

std::vector<std::string> need_names(const toml::node& node, const std::string& what, const std::string& source) {
  auto* array = node.as_array();
  if (!array || array->empty()) fail(line_of(source, node), what + " is not a list of names");
  std::vector<std::string> names;
  for (auto& item : *array) {
    auto name = item.value<std::string>();
    if (!name || name->empty()) fail(line_of(source, item), what + " holds something that is not a name");
    if (std::find(names.begin(), names.end(), *name) != names.end()) fail(line_of(source, item), what + " names " + *name + " twice");
    names.push_back(*name);
  }
  return names;
}

const toml::array& need_tables(const toml::table& table, const std::string& key, const std::string& source) {
  const auto& node = need(table, key, source);
  auto* array = node.as_array();
  if (!array || array->empty()) fail(line_of(source, node), key + " is not a list of tables");
  for (auto& item : *array)
    if (!item.is_table()) fail(line_of(source, item), key + " holds something that is not a table");
  return *array;
}

FormPoint read_point(const toml::table& table, const std::vector<std::string>& kits, const std::string& source) {
  check_keys(table, {"slew_ps", "load_ff", "kits"}, source);
  FormPoint point;
  double slew_ps = need_number(need(table, "slew_ps", source), "slew_ps", source);
  double load_ff = need_number(need(table, "load_ff", source), "load_ff", source);
  if (!(slew_ps > 0)) fail(line_of(source, table), "slew_ps " + exact(slew_ps) + " is not positive");
  if (!(load_ff > 0)) fail(line_of(source, table), "load_ff " + exact(load_ff) + " is not positive");
  point.slew_s = slew_ps / 1e12;
  point.load_f = load_ff / 1e15;
  if (auto* listed = table.get("kits")) {
    point.kits = need_names(*listed, "kits", source);
    for (auto& kit : point.kits)
      if (std::find(kits.begin(), kits.end(), kit) == kits.end())
        fail(line_of(source, *listed), "kit " + kit + " is not in the file's kits");
  }
  return point;
}

FormVector read_vector(const toml::table& table, const std::string& source) {
  FormVector vector;

  // Take a held-out corner
  if (table.contains("corner")) {
    check_keys(table, {"corner"}, source);
    vector.corner = need_text(table, "corner", source);
    bool known = false;
    for (auto& corner : held_out_corners()) known |= corner.name == vector.corner;
    if (!known) fail(line_of(source, table), "no held-out corner " + vector.corner + " (h1, h2, h3)");
    return vector;
  }

  // Take an alpha per stress group at an age
  check_keys(table, {"alpha", "age_h"}, source);
  const auto& alphas = need(table, "alpha", source);
  auto* groups = alphas.as_table();
  if (!groups || groups->empty()) fail(line_of(source, alphas), "alpha is not a table of stress groups");
  for (auto&& [group, node] : *groups) {
    std::string what = "alpha of " + std::string(group.str());
    double alpha = need_number(node, what, source);
    if (!(alpha >= 0 && alpha <= 1)) fail(line_of(source, node), what + " = " + exact(alpha) + " lies outside [0, 1]");
    vector.alpha[std::string(group.str())] = alpha;
  }
  vector.age_h = need_number(need(table, "age_h", source), "age_h", source);
  if (!(vector.age_h > 0 && vector.age_h <= 1))
    fail(line_of(source, table), "age_h " + exact(vector.age_h) + " lies outside (0, 1]");
  return vector;
}

std::string point_text(double slew_s, double load_f) {
  return g4(slew_s * 1e12) + " ps, " + g4(load_f * 1e15) + " fF";
}

}  // namespace

std::string FormVector::label() const {
  if (!corner.empty()) return corner;
  std::string text = "alpha";
  for (auto& [group, value] : alpha) text += " " + group + "=" + g4(value);
  return text + " at t/H " + g4(age_h);
}

FormCases parse_form_cases(const std::string& text, const std::string& source,
                           const std::function<bool(const std::string&)>& known_cell) {
  toml::table document;
  try {
    document = toml::parse(text, source);
  } catch (const toml::parse_error& error) {
    fail(source + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
  }

  // Read the kits
  FormCases cases;
  cases.source = source;
  check_keys(document, {"kits", "edge"}, source);
  if (!document.contains("kits")) fail(source, "missing key kits");
  cases.kits = need_names(*document.get("kits"), "kits", source);
  if (!document.contains("edge")) fail(source, "no [[edge]]");
  auto* edges = document.get("edge")->as_array();
  if (!edges || edges->empty()) fail(line_of(source, *document.get("edge")), "edge is not a list of [[edge]] tables");

  // Read each edge
  std::set<std::string> seen;
  for (auto& node : *edges) {
    auto* table = node.as_table();
    if (!table) fail(line_of(source, node), "an edge that is not a table");
    check_keys(*table, {"cell", "related", "out_edge", "state", "points", "vectors"}, source);
    FormEdge edge;
    edge.where = line_of(source, node);
    edge.cell = need_text(*table, "cell", source);
    if (!known_cell(edge.cell)) fail(line_of(source, need(*table, "cell", source)), "unknown cell " + edge.cell);
    edge.related = need_text(*table, "related", source);
    edge.out_edge = need_text(*table, "out_edge", source);
    if (edge.out_edge != "rise" && edge.out_edge != "fall")
      fail(line_of(source, need(*table, "out_edge", source)), "out_edge " + edge.out_edge + " is neither rise nor fall");
    edge.state = need_text(*table, "state", source);
    std::string name = edge.cell + " " + edge.related + " " + edge.out_edge + " " + edge.state;
    if (!seen.insert(name).second) fail(edge.where, "a second edge " + name);

    // Read its points, each once per kit
    std::set<std::string> points;
    for (auto& item : need_tables(*table, "points", source)) {
      auto point = read_point(*item.as_table(), cases.kits, source);
      for (auto& kit : point.kits.empty() ? cases.kits : point.kits)
        if (!points.insert(kit + " " + exact(point.slew_s) + " " + exact(point.load_f)).second)
          fail(line_of(source, item), "the point " + point_text(point.slew_s, point.load_f) + " on " + kit + " is listed twice");
      edge.points.push_back(point);
    }

    // Read its vectors, each once
    std::set<std::string> labels;
    for (auto& item : need_tables(*table, "vectors", source)) {
      auto vector = read_vector(*item.as_table(), source);
      if (!labels.insert(vector.label()).second) fail(line_of(source, item), "the vector " + vector.label() + " is listed twice");
      edge.vectors.push_back(vector);
    }
    cases.edges.push_back(edge);
  }
  return cases;
}

FormCases read_form_cases(const std::string& path, const std::function<bool(const std::string&)>& known_cell) {
  return parse_form_cases(read_file(path), path, known_cell);
}

std::vector<std::string> FormCases::cells() const {
  std::vector<std::string> out;
  for (auto& edge : edges)
    if (std::find(out.begin(), out.end(), edge.cell) == out.end()) out.push_back(edge.cell);
  return out;
}

std::vector<FormEdge> FormCases::edges_of(const std::string& kit, const std::string& cell) const {
  if (std::find(kits.begin(), kits.end(), kit) == kits.end()) fail(source, "kit " + kit + " is not in the file's kits");
  std::vector<FormEdge> out;
  for (auto& edge : edges) {
    if (edge.cell != cell) continue;
    FormEdge kept = edge;
    kept.points.clear();
    for (auto& point : edge.points)
      if (point.kits.empty() || std::count(point.kits.begin(), point.kits.end(), kit)) kept.points.push_back(point);
    if (kept.points.empty()) fail(edge.where, "the edge has no point on " + kit);
    out.push_back(kept);
  }
  if (out.empty()) fail(source, "no edge of cell " + cell);
  return out;
}

DirectVector resolve_vector(const FormVector& vector, size_t index, const std::vector<std::string>& groups,
                            const HeldOutList& held_out, const std::string& cell, const stress::Spec& spec,
                            const std::string& where) {
  DirectVector direct;
  direct.label = vector.label();
  direct.point_group = "direct-" + (vector.corner.empty() ? std::to_string(index + 1) : vector.corner);

  // Take the alphas of a corner or of the list
  double age_h = vector.age_h;
  if (!vector.corner.empty()) {
    direct.alpha = held_out_alpha(held_out, vector.corner, cell);
    age_h = held_out_age_h(vector.corner);
  } else {
    direct.alpha = vector.alpha;
  }

  // Check the groups are the cell's own
  std::set<std::string> given, own(groups.begin(), groups.end());
  for (auto& [group, alpha] : direct.alpha) given.insert(group);
  if (given != own) {
    std::string names;
    for (auto& group : groups) names += (names.empty() ? "" : " ") + group;
    fail(where, "vector " + direct.label + " gives " + std::to_string(given.size()) + " groups (" +
                    (vector.corner.empty() ? "the case file" : held_out.source) + "), but " + cell +
                    " has the stress groups " + names);
  }

  // Turn each alpha into x and dvth
  direct.age_s = spec.age_s(age_h);
  for (auto& [group, alpha] : direct.alpha) {
    direct.x[group] = spec.x(alpha, direct.age_s);
    direct.dvth[group] = spec.dvth(alpha, direct.age_s);
  }
  return direct;
}

std::vector<FormArc> form_arcs(const CellPlan& plan, const std::vector<FormEdge>& edges, const HeldOutList& held_out,
                               const stress::Spec& spec) {
  if (plan.groups.empty()) fail(plan.full_name, "no stress groups; assign_groups must run first");
  std::vector<FormArc> arcs;
  for (auto& listed : edges) {
    FormArc arc;
    arc.listed = listed;

    // Find the arc edge
    for (auto& edge : plan.arcs)
      if (edge.arc.related_pin == listed.related && edge.out_edge == listed.out_edge && edge.arc.state.name() == listed.state)
        arc.edge = &edge;
    if (!arc.edge) {
      std::string names;
      for (auto& edge : plan.arcs)
        if (edge.arc.related_pin == listed.related && edge.out_edge == listed.out_edge)
          names += (names.empty() ? "" : ", ") + edge.arc.state.name();
      fail(listed.where, plan.full_name + " has no arc edge " + listed.related + "->" + plan.output + " " + listed.out_edge +
                             " in state " + listed.state + (names.empty() ? std::string() : " (its states: " + names + ")"));
    }

    // Check the points lie on the grid
    const auto& grid = plan.grid;
    for (auto& point : listed.points) {
      bool slew_in = point.slew_s >= grid.slews_s.front() && point.slew_s <= grid.slews_s.back();
      bool load_in = point.load_f >= grid.loads_f.front() && point.load_f <= plan.max_capacitance_f;
      if (!slew_in || !load_in)
        fail(listed.where, plan.kit + " " + plan.full_name + ": the point " + point_text(point.slew_s, point.load_f) +
                               " lies outside the grid (slew " + g4(grid.slews_s.front() * 1e12) + " to " +
                               g4(grid.slews_s.back() * 1e12) + " ps, load " + g4(grid.loads_f.front() * 1e15) + " to " +
                               g4(plan.max_capacitance_f * 1e15) + " fF)");
    }

    // Resolve the vectors
    for (size_t k = 0; k < listed.vectors.size(); ++k)
      arc.vectors.push_back(resolve_vector(listed.vectors[k], k, plan.groups, held_out, listed.cell, spec, listed.where));
    arcs.push_back(arc);
  }
  return arcs;
}

namespace {

// The stress point of a direct run. Its alpha and x are the means over the cell's groups, which
// only label the POINT lines; the shifts come from dvth_of.
spice::DeckStress direct_stress(const DirectVector& vector) {
  spice::DeckStress point;
  double alpha = 0, x = 0;
  for (auto& [group, value] : vector.alpha) alpha += value;
  for (auto& [group, value] : vector.x) x += value;
  point.alpha = alpha / static_cast<double>(vector.alpha.size());
  point.x = x / static_cast<double>(vector.x.size());
  point.age_s = vector.age_s;
  point.group = vector.point_group;
  point.dvth_of = vector.dvth;
  return point;
}

}  // namespace

spice::DeckPlan form_deck(const spice::DeckPlan& base, const CellPlan& plan, const std::vector<FormArc>& arcs,
                          const stress::Spec& spec) {
  spice::DeckPlan deck = base;
  deck.arcs.clear();
  deck.stress.clear();
  deck.caps.clear();
  auto knots = stress_points(spec);

  for (auto& arc : arcs) {
    // Take the base deck's arc
    const ArcEdge& edge = *arc.edge;
    const spice::DeckArc* found = nullptr;
    for (auto& candidate : base.arcs)
      if (candidate.arc == edge.arc.name() && candidate.out_edge == edge.out_edge && candidate.state == edge.arc.state.name())
        found = &candidate;
    if (!found) fail(plan.full_name, "the base deck has no arc " + edge.arc.name() + " " + edge.out_edge + " " + edge.arc.state.name());
    spice::DeckArc deck_arc = *found;
    deck_arc.group_stress.clear();

    // Run exactly the listed points, one block per slew
    std::vector<std::pair<double, double>> pairs;
    for (auto& point : arc.listed.points) pairs.push_back({point.slew_s, point.load_f});
    auto blocks = spice::blocks_of(pairs);

    // Add fresh, D_all at every knot, then each active group alone
    for (auto point : knots) {
      point.blocks = blocks;
      deck_arc.group_stress.push_back(point);
    }
    const auto& active = edge.active_groups;
    if (active.size() >= 2)
      for (auto& group : active)
        for (size_t k = 1; k < knots.size(); ++k) {
          auto point = knots[k];
          point.group = group;
          point.blocks = blocks;
          deck_arc.group_stress.push_back(point);
        }

    // Add the rays in both orders where exactly two groups are active, as the base deck runs them
    if (active.size() == 2)
      for (size_t high = 0; high < 2; ++high)
        for (size_t ratio = 0; ratio < ray_ratios().size(); ++ratio)
          for (size_t k = 1; k < knots.size(); ++k) {
            auto point = knots[k];
            point.group = ray_label(active[high], active[1 - high], ratio);
            for (auto& group : plan.groups) point.dvth_of[group] = 0;
            point.dvth_of[active[high]] = point.dvth;
            point.dvth_of[active[1 - high]] = ray_ratios()[ratio] * point.dvth;
            point.blocks = blocks;
            deck_arc.group_stress.push_back(point);
          }

    // Add one direct point per vector
    for (auto& vector : arc.vectors) {
      auto point = direct_stress(vector);
      point.blocks = blocks;
      deck_arc.group_stress.push_back(point);
    }
    deck.arcs.push_back(deck_arc);
  }
  return deck;
}

StateModel point_model(const CellPlan& plan, const FormArc& arc, double slew_s, double load_f,
                       const std::vector<spice::Point>& points, const stress::Spec& spec) {
  const ArcEdge& edge = *arc.edge;
  std::map<std::string, const spice::Point*> by_key;
  for (auto& point : points) by_key[point.key()] = &point;
  auto find = [&](double alpha, double age_s, const std::string& group) -> const spice::Point& {
    auto key = point_of(edge, alpha, age_s, slew_s, load_f, group).key();
    auto it = by_key.find(key);
    if (it == by_key.end()) fail(plan.full_name, "the session has no point '" + key + "'");
    return *it->second;
  };

  // Take the fresh point on a 1 x 1 grid
  StateModel model;
  model.state = edge.arc.state.name();
  model.side = edge.arc.state.values;
  model.active = edge.active_groups;
  model.skipped = edge.skipped_groups;
  auto knots = stress_points(spec);
  auto table = [&](double value) {
    Table one({slew_s}, {load_f});
    one.values(0, 0) = value;
    return one;
  };
  const auto& fresh = find(knots[0].alpha, knots[0].age_s, "all");
  model.fresh_delay = table(fresh.delay_s);
  model.fresh_slew = table(fresh.slew_out_s);

  // Take D_all at every knot
  for (size_t k = 1; k < knots.size(); ++k) {
    const auto& aged = find(knots[k].alpha, knots[k].age_s, "all");
    model.xs.push_back(knots[k].x);
    model.aged_delay.push_back(table(aged.delay_s - fresh.delay_s));
    model.aged_slew.push_back(table(aged.slew_out_s - fresh.slew_out_s));
  }

  // Take each line's delta at every knot: each active group alone where two or more are active,
  // and the rays where exactly two are
  auto line = [&](GroupDelta delta, const std::string& label) {
    for (size_t k = 1; k < knots.size(); ++k) {
      const auto& measured = find(knots[k].alpha, knots[k].age_s, label);
      delta.delay.push_back(table(measured.delay_s - fresh.delay_s));
      delta.slew.push_back(table(measured.slew_out_s - fresh.slew_out_s));
    }
    return delta;
  };
  const auto& active = model.active;
  if (active.size() >= 2)
    for (auto& group : active) model.groups.push_back(line({group, {}, {}, "", 0.0}, group));
  if (active.size() == 2)
    for (size_t high = 0; high < 2; ++high)
      for (size_t ratio = 0; ratio < ray_ratios().size(); ++ratio)
        model.rays.push_back(line({active[high], {}, {}, active[1 - high], ray_ratios()[ratio]},
                                  ray_label(active[high], active[1 - high], ratio)));
  return model;
}

FormError form_error(double model_s, double direct_s) {
  if (!std::isfinite(model_s) || !std::isfinite(direct_s) || direct_s == 0)
    fail("form error", "model " + exact(model_s) + " s against direct " + exact(direct_s) + " s cannot be compared");
  FormError error;
  error.error_s = model_s - direct_s;
  error.error_pct = 100 * error.error_s / std::fabs(direct_s);
  error.bound_s = std::max(0.05 * std::fabs(direct_s), 2e-12);
  error.fraction = error.error_s / error.bound_s;
  return error;
}

bool within_limit(const FormError& error) { return std::fabs(error.fraction) <= form_limit; }

const std::vector<Form>& forms() {
  static const std::vector<Form> all{Form::anchored, Form::equivalent, Form::pairwise};
  return all;
}

const char* quantity_name(Quantity quantity) { return quantity == Quantity::delay ? "delay" : "slew"; }

double FormValues::model_s(Form form) const {
  switch (form) {
    case Form::anchored: return anchored_s;
    case Form::equivalent: return equivalent_s;
    case Form::pairwise: return pairwise_s;
  }
  fail("model form", "no such form");
}

size_t FormRow::active_groups() const { return split_ws(x).size(); }

std::string FormRow::key() const {
  return kit + " " + cell + " " + arc + " " + out_edge + " " + state + " " + exact(slew_s) + " " + exact(load_f) + " " + vector;
}

std::vector<FormRow> form_rows(const CellPlan& plan, const std::vector<FormArc>& arcs,
                               const std::vector<spice::Point>& points, const stress::Spec& spec) {
  std::vector<FormRow> rows;
  for (auto& arc : arcs) {
    const ArcEdge& edge = *arc.edge;
    for (auto& point : arc.listed.points) {
      auto model = point_model(plan, arc, point.slew_s, point.load_f, points, spec);
      for (auto& vector : arc.vectors) {
        // Find the direct run
        auto stress = direct_stress(vector);
        auto key = point_of(edge, stress.alpha, stress.age_s, point.slew_s, point.load_f, stress.group).key();
        auto it = std::find_if(points.begin(), points.end(), [&](const spice::Point& p) { return p.key() == key; });
        if (it == points.end()) fail(plan.full_name, "the session has no point '" + key + "'");

        // Evaluate the three forms
        FormRow row;
        row.kit = plan.kit;
        row.cell = plan.cell;
        row.arc = edge.arc.name();
        row.out_edge = edge.out_edge;
        row.state = edge.arc.state.name();
        row.vector = vector.label;
        row.slew_s = point.slew_s;
        row.load_f = point.load_f;
        for (auto& [group, x] : vector.x)
          if (std::count(edge.active_groups.begin(), edge.active_groups.end(), group))
            row.x += (row.x.empty() ? "" : " ") + group + "=" + g4(x);
        StressVector x(vector.x.begin(), vector.x.end());
        row.delay.direct_s = it->delay_s;
        row.slew.direct_s = it->slew_out_s;
        auto delay = [&](Form form) { return model.delay(point.slew_s, point.load_f, x, form); };
        auto slew = [&](Form form) { return model.slew(point.slew_s, point.load_f, x, form); };
        row.delay.anchored_s = delay(Form::anchored);
        row.delay.equivalent_s = delay(Form::equivalent);
        row.delay.pairwise_s = delay(Form::pairwise);
        row.slew.anchored_s = slew(Form::anchored);
        row.slew.equivalent_s = slew(Form::equivalent);
        row.slew.pairwise_s = slew(Form::pairwise);
        rows.push_back(row);
      }
    }
  }
  return rows;
}

namespace {
const char* form_head =
    "kit,cell,arc,out_edge,state,slew_s,load_f,vector,x,"
    "direct_delay_s,anchored_delay_s,equivalent_delay_s,pairwise_delay_s,"
    "direct_slew_s,anchored_slew_s,equivalent_slew_s,pairwise_slew_s";

std::string values_csv(const FormValues& values) {
  return exact(values.direct_s) + "," + exact(values.anchored_s) + "," + exact(values.equivalent_s) + "," +
         exact(values.pairwise_s);
}

FormValues read_values(const std::vector<std::string>& field, size_t first, const std::string& quantity,
                       const std::string& where) {
  FormValues values;
  values.direct_s = parse_number(field[first], where + ", direct_" + quantity + "_s");
  values.anchored_s = parse_number(field[first + 1], where + ", anchored_" + quantity + "_s");
  values.equivalent_s = parse_number(field[first + 2], where + ", equivalent_" + quantity + "_s");
  values.pairwise_s = parse_number(field[first + 3], where + ", pairwise_" + quantity + "_s");
  return values;
}

}  // namespace

std::string form_csv(const std::vector<FormRow>& rows) {
  std::string text = std::string(form_head) + "\n";
  for (auto& row : rows)
    text += row.kit + "," + row.cell + "," + row.arc + "," + row.out_edge + "," + row.state + "," + exact(row.slew_s) + "," +
            exact(row.load_f) + "," + row.vector + "," + row.x + "," + values_csv(row.delay) + "," + values_csv(row.slew) + "\n";
  return text;
}

std::vector<FormRow> read_form_csv(const std::string& path) {
  std::vector<FormRow> rows;
  for_each_csv_row(read_file(path), path, form_head, 17, [&](const std::vector<std::string>& field, const std::string& where) {
    FormRow row;
    row.kit = field[0];
    row.cell = field[1];
    row.arc = field[2];
    row.out_edge = field[3];
    row.state = field[4];
    row.slew_s = parse_number(field[5], where + ", slew_s");
    row.load_f = parse_number(field[6], where + ", load_f");
    row.vector = field[7];
    row.x = field[8];
    row.delay = read_values(field, 9, "delay", where);
    row.slew = read_values(field, 13, "slew", where);
    for (size_t k : {0, 1, 2, 3, 4, 7, 8})
      if (field[k].empty()) fail(where, "an empty field " + std::to_string(k + 1));
    rows.push_back(row);
  });
  if (rows.empty()) fail(path, "no rows");
  return rows;
}

std::vector<FormRow> rows_in_case_order(const FormCases& cases, const std::vector<FormRow>& rows) {
  // Index the rows by case, related pin taken from the arc
  auto case_key = [](const std::string& kit, const std::string& cell, const std::string& related, const std::string& out_edge,
                     const std::string& state, double slew_s, double load_f, const std::string& vector) {
    return kit + " " + cell + " " + related + " " + out_edge + " " + state + " " + exact(slew_s) + " " + exact(load_f) + " " + vector;
  };
  std::map<std::string, const FormRow*> by_case;
  for (auto& row : rows) {
    auto key = case_key(row.kit, row.cell, row.arc.substr(0, row.arc.find("->")), row.out_edge, row.state, row.slew_s,
                        row.load_f, row.vector);
    if (!by_case.emplace(key, &row).second) fail(cases.source, "the run gives case '" + key + "' twice");
  }

  // Take them in the file's order
  std::vector<FormRow> ordered;
  for (auto& kit : cases.kits)
    for (auto& cell : cases.cells())
      for (auto& edge : cases.edges_of(kit, cell))
        for (auto& point : edge.points)
          for (auto& vector : edge.vectors) {
            auto key = case_key(kit, cell, edge.related, edge.out_edge, edge.state, point.slew_s, point.load_f, vector.label());
            auto it = by_case.find(key);
            if (it == by_case.end()) fail(edge.where, "no run gives case '" + key + "'");
            ordered.push_back(*it->second);
            by_case.erase(it);
          }
  if (!by_case.empty()) fail(cases.source, "no case asks for the run's row '" + by_case.begin()->first + "'");
  return ordered;
}

const FormRow& worst_row(const std::vector<FormRow>& rows, Form form, Quantity quantity) {
  if (rows.empty()) fail("model form", "no rows to pick the worst of");
  const FormRow* worst = &rows.front();
  for (auto& row : rows)
    if (std::fabs(row.error(form, quantity).fraction) > std::fabs(worst->error(form, quantity).fraction)) worst = &row;
  return *worst;
}

std::optional<Form> chosen_form(const std::vector<FormRow>& rows) {
  if (rows.empty()) fail("model form", "no rows to choose a form from");
  for (Form form : forms()) {
    bool within = true;
    for (Quantity quantity : {Quantity::delay, Quantity::slew})
      within &= within_limit(worst_row(rows, form, quantity).error(form, quantity));
    if (within) return form;
  }
  return std::nullopt;
}

}  // namespace husk::model
