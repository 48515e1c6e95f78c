// Arc deck
#include "spice/deck.hpp"

#include <algorithm>
#include <cstdio>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& where) {
  std::string out;
  std::set<std::string> used;

  // Replace each placeholder
  for (size_t i = 0; i < text.size();) {
    if (text[i] != '{') {
      out += text[i++];
      continue;
    }
    size_t end = text.find('}', i);
    if (end == std::string::npos) fail(where, "an unclosed '{'");
    std::string name = text.substr(i + 1, end - i - 1);
    auto it = values.find(name);
    if (it == values.end()) fail(where, "no value for {" + name + "}");
    out += it->second;
    used.insert(name);
    i = end + 1;
  }

  // Check every value was used
  for (auto& [name, value] : values)
    if (!used.count(name)) fail(where, "the value " + name + " has no placeholder");
  return out;
}

std::map<std::string, std::string> sections(const std::string& text, const std::string& where,
                                            const std::vector<std::string>& required) {
  std::map<std::string, std::string> out;
  std::string current = "deck";
  std::istringstream in(text);
  std::string line;

  // Split at the *@ lines
  while (std::getline(in, line)) {
    if (starts_with(line, "*@")) {
      auto colon = line.find(':');
      current = trim(line.substr(2, colon == std::string::npos ? std::string::npos : colon - 2));
      if (out.count(current)) fail(where, "a second section *@" + current);
      out[current];
      continue;
    }
    out[current] += line + "\n";
  }

  // Trim each body and check the required ones
  for (auto& [name, body] : out) body = trim(body) + "\n";
  for (auto& need : required)
    if (!out.count(need)) fail(where, "no section *@" + need);
  return out;
}

double DeckStress::dvth_for(const std::string& stress_group) const {
  if (dvth_of.empty()) return group == "all" || group == stress_group ? dvth : 0.0;
  auto it = dvth_of.find(stress_group);
  if (it == dvth_of.end()) fail("stress point " + group, "no shift for stress group " + stress_group);
  return it->second;
}

std::vector<DeckStress> stress_of(const DeckPlan& plan, const DeckArc& arc) {
  auto all = plan.stress;
  all.insert(all.end(), arc.group_stress.begin(), arc.group_stress.end());
  return all;
}

size_t DeckPlan::expected_points() const {
  size_t count = 0;
  for (auto& arc : arcs)
    for (auto& point : stress_of(*this, arc))
      for (auto& block : point.blocks) count += block.slews_s.size() * block.loads_f.size();
  return count;
}

std::vector<DeckBlock> blocks_of(const std::vector<std::pair<double, double>>& points) {
  // Collect the loads of each slew
  std::map<double, std::set<double>> rows;
  for (auto& [slew, load] : points) rows[slew].insert(load);

  // Merge slews with equal rows
  std::map<std::set<double>, std::vector<double>> by_row;
  std::vector<std::set<double>> order;
  for (auto& [slew, loads] : rows) {
    auto& slews = by_row[loads];
    if (slews.empty()) order.push_back(loads);
    slews.push_back(slew);
  }

  // List the blocks in order
  std::vector<DeckBlock> blocks;
  for (auto& loads : order) blocks.push_back({by_row.at(loads), std::vector<double>(loads.begin(), loads.end())});
  return blocks;
}

namespace {

std::string pct(double value) { return exact(value); }

std::string short_text(double value) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", value);
  return buffer;
}

std::string pwl_hold(const std::string& pin, double value, double t0) {
  // Keep every input in the same three-point form, so alter never changes its length.
  return "alter v" + lower(pin) + " pwl = [ 0 " + exact(value) + " " + exact(t0) + " " + exact(value) + " " + exact(2 * t0) + " " +
         exact(value) + " ]";
}

std::string side_state(const std::map<std::string, bool>& side, double vdd, double t0) {
  std::string text;
  for (auto& [pin, value] : side) text += pwl_hold(pin, value ? vdd : 0.0, t0) + "\n";
  return text.empty() ? "* no side input\n" : text;
}

std::string shifts_text(const DeckStress& point) {
  if (!point.dvth_of.empty()) {
    std::string text;
    for (auto& [group, dvth] : point.dvth_of) text += (text.empty() ? "" : ", ") + group + " " + short_text(dvth);
    return "dvth " + text + " V by stress group";
  }
  if (point.group == "all") return "dvth " + short_text(point.dvth) + " V on every pMOS gate";
  return "dvth " + short_text(point.dvth) + " V on stress group " + point.group + " alone, every other pMOS fresh";
}

std::string list(const std::vector<double>& values) {
  std::string text;
  for (double value : values) text += (text.empty() ? "" : " ") + exact(value);
  return text;
}

// The arc section of one arc over the given stress points.
std::string arc_section(const DeckPlan& plan, const DeckArc& arc, const std::vector<DeckStress>& stress_points,
                        const std::map<std::string, std::string>& parts, const std::string& template_name) {
  bool out_rise = arc.out_edge == "rise", in_rise = arc.in_edge == "rise";
  double v_lo = plan.vdd * (out_rise ? plan.slew_lo_pct_rise : plan.slew_lo_pct_fall) / 100;
  double v_hi = plan.vdd * (out_rise ? plan.slew_hi_pct_rise : plan.slew_hi_pct_fall) / 100;
  std::string stress;
  for (auto& point : stress_points) {
    if (point.blocks.empty()) fail(template_name, plan.cell + ": a stress point with no slew and load to run");

    // Alter the gate sources of every group, because an alter holds until the next one
    std::string alters;
    double largest = 0;
    for (auto& source : plan.nbti_sources) {
      auto group = plan.source_group.find(source);
      if (group == plan.source_group.end()) fail(template_name, plan.cell + ": source " + source + " has no stress group");
      double dvth = point.dvth_for(group->second);
      largest = std::max(largest, dvth);
      alters += "alter @v.xdut." + lower(source) + "[dc] = " + short_text(dvth) + "\n";
    }

    // Stretch the windows from the expected delay for ageing, because a weaker pMOS is slower.
    double aged = 1 + 4 * largest / plan.vdd;
    std::string blocks;
    for (auto& block : point.blocks) {
      if (block.slews_s.empty() || block.loads_f.empty()) fail(template_name, plan.cell + ": an empty block of slews and loads");
      std::map<std::string, std::string> values = {
          {"alpha", exact(point.alpha)},
          {"age_s", exact(point.age_s)},
          {"slews", list(block.slews_s)},
          {"loads", list(block.loads_f)},
          {"ramp_per_slew", exact(in_rise ? plan.ramp_per_slew_rise : plan.ramp_per_slew_fall)},
          {"t0", exact(plan.t0_s)},
          {"related", lower(arc.related)},
          {"v_from", exact(in_rise ? 0.0 : plan.vdd)},
          {"v_to", exact(in_rise ? plan.vdd : 0.0)},
          {"w0", exact(plan.window_base_s * aged)},
          {"w_per_farad", exact(plan.window_per_farad * aged)},
          {"output", lower(plan.output)},
          {"past", out_rise ? ">" : "<"},
          {"v_far", exact(out_rise ? v_hi : v_lo)},
          {"vin_th", exact(plan.vdd * (in_rise ? plan.vin_pct_rise : plan.vin_pct_fall) / 100)},
          {"in_edge", arc.in_edge},
          {"vout_th", exact(plan.vdd * (out_rise ? plan.vout_pct_rise : plan.vout_pct_fall) / 100)},
          {"out_edge", arc.out_edge},
          {"v_slew_from", exact(out_rise ? v_lo : v_hi)},
          {"v_slew_to", exact(out_rise ? v_hi : v_lo)},
          {"derate", exact(plan.derate)},
          {"arc", arc.arc},
          {"sense", arc.sense},
          {"state", arc.state},
          {"group", point.group},
      };
      blocks += fill(parts.at("block"), values, template_name + " *@block") + "\n";
    }

    // Fill the stress section
    stress += fill(parts.at("stress"),
                   {{"alpha", exact(point.alpha)},
                    {"age_s", exact(point.age_s)},
                    {"x", short_text(point.x)},
                    {"shifts", shifts_text(point)},
                    {"dvth_alters", trim(alters)},
                    {"blocks", trim(blocks)}},
                   template_name + " *@stress") +
              "\n";
  }

  // Fill the arc section
  return fill(parts.at("arc"),
              {{"arc", arc.arc},
               {"out_edge", arc.out_edge},
               {"related", arc.related},
               {"in_edge", arc.in_edge},
               {"sense", arc.sense},
               {"state", arc.state},
               {"side_state", trim(side_state(arc.side, plan.vdd, plan.t0_s))},
               {"stress", trim(stress)}},
              template_name + " *@arc") +
         "\n";
}

std::string cap_section(const DeckPlan& plan, const DeckCap& cap, const std::map<std::string, std::string>& parts,
                        const std::string& template_name) {
  bool in_rise = cap.in_edge == "rise";
  double ramp = plan.cap_slew_s * (in_rise ? plan.ramp_per_slew_rise : plan.ramp_per_slew_fall);
  double t1 = plan.t0_s + ramp;
  double tstop = t1 + 4 * (plan.window_base_s + plan.window_per_farad * plan.cap_load_f);
  return fill(parts.at("cap"),
              {{"pin", lower(cap.pin)},
               {"pin_name", cap.pin},
               {"in_edge", cap.in_edge},
               {"state", cap.state},
               {"slew", exact(plan.cap_slew_s)},
               {"load", exact(plan.cap_load_f)},
               {"side_state", trim(side_state(cap.side, plan.vdd, plan.t0_s))},
               {"v_from", exact(in_rise ? 0.0 : plan.vdd)},
               {"v_to", exact(in_rise ? plan.vdd : 0.0)},
               {"t0", exact(plan.t0_s)},
               {"t1", exact(t1)},
               {"tmax", exact(std::min(ramp, tstop - t1) / 50)},
               {"tstop", exact(tstop)},
               {"vdd", exact(plan.vdd)}},
              template_name + " *@cap") +
         "\n";
}

// The whole deck around its arc and pin capacitance sections.
std::string deck_section(const DeckPlan& plan, const std::string& arcs, const std::string& caps, size_t points,
                         size_t cap_count, const std::map<std::string, std::string>& parts, const std::string& template_name) {
  // List the inputs and nodes
  std::string inputs;
  for (auto& pin : plan.inputs) inputs += "v" + lower(pin) + " " + lower(pin) + " 0 pwl(0 0 1 0 2 0)\n";
  std::string nodes;
  for (auto& node : plan.nodes) nodes += (nodes.empty() ? "" : " ") + lower(node);

  // Fill the deck
  return fill(parts.at("deck"),
              {{"cell", plan.cell},
               {"kit", plan.kit},
               {"corner", plan.corner},
               {"points", std::to_string(points)},
               {"caps", std::to_string(cap_count)},
               {"driver", plan.driver},
               {"vin_pct", pct(plan.vin_pct_rise)},
               {"vout_pct", pct(plan.vout_pct_rise)},
               {"slew_lo_pct", pct(plan.slew_lo_pct_rise)},
               {"slew_hi_pct", pct(plan.slew_hi_pct_rise)},
               {"derate", exact(plan.derate)},
               {"models", plan.models},
               {"process", plan.process},
               {"netlist", plan.netlist},
               {"temp", exact(plan.temp)},
               {"nodes", nodes},
               {"vdd", exact(plan.vdd)},
               {"inputs", trim(inputs)},
               {"output", lower(plan.output)},
               {"arcs", trim(arcs)},
               {"pin_caps", trim(caps)}},
              template_name);
}

Point planned_point(const DeckArc& arc, const DeckStress& stress, double slew, double load) {
  Point point;
  point.arc = arc.arc;
  point.out_edge = arc.out_edge;
  point.sense = arc.sense;
  point.state = arc.state;
  point.group = stress.group;
  point.alpha = stress.alpha;
  point.age_s = stress.age_s;
  point.slew_s = slew;
  point.load_f = load;
  return point;
}

}  // namespace

std::string build_arc_deck(const DeckPlan& plan, const std::string& template_text, const std::string& template_name) {
  auto parts = sections(template_text, template_name);
  if (plan.arcs.empty()) fail(template_name, plan.cell + ": no arc to run");
  if (plan.nbti_sources.empty()) fail(template_name, plan.cell + ": no V<dev>_nbti source to alter");

  // Fill the arc and pin capacitance sections
  std::string arcs, caps;
  for (auto& arc : plan.arcs) arcs += arc_section(plan, arc, stress_of(plan, arc), parts, template_name);
  for (auto& cap : plan.caps) caps += cap_section(plan, cap, parts, template_name);
  return deck_section(plan, arcs, caps, plan.expected_points(), plan.caps.size(), parts, template_name);
}

std::vector<Point> planned_points(const DeckPlan& plan) {
  std::vector<Point> points;
  for (auto& arc : plan.arcs)
    for (auto& stress : stress_of(plan, arc))
      for (auto& block : stress.blocks)
        for (double slew : block.slews_s)
          for (double load : block.loads_f) points.push_back(planned_point(arc, stress, slew, load));
  return points;
}

std::vector<PinCap> planned_caps(const DeckPlan& plan) {
  std::vector<PinCap> caps;
  for (auto& cap : plan.caps) caps.push_back({cap.pin, cap.in_edge, cap.state, 0});
  return caps;
}

std::string cap_key(const PinCap& cap) { return cap.pin + " " + cap.in_edge + " " + cap.state; }

std::string build_rest_deck(const DeckPlan& plan, const std::set<std::string>& done_points,
                            const std::set<std::string>& done_caps, const std::string& template_text,
                            const std::string& template_name) {
  auto parts = sections(template_text, template_name);
  if (plan.nbti_sources.empty()) fail(template_name, plan.cell + ": no V<dev>_nbti source to alter");

  // Regroup the missing points of each arc and stress point
  std::string arcs;
  size_t points = 0;
  for (auto& arc : plan.arcs) {
    std::vector<DeckStress> rest;
    for (auto& stress : stress_of(plan, arc)) {
      std::vector<std::pair<double, double>> missing;
      for (auto& block : stress.blocks)
        for (double slew : block.slews_s)
          for (double load : block.loads_f)
            if (!done_points.count(planned_point(arc, stress, slew, load).key())) missing.push_back({slew, load});
      if (missing.empty()) continue;
      points += missing.size();
      DeckStress part = stress;
      part.blocks = blocks_of(missing);
      rest.push_back(part);
    }
    if (!rest.empty()) arcs += arc_section(plan, arc, rest, parts, template_name);
  }

  // Keep the missing pin capacitances
  std::string caps;
  size_t cap_count = 0;
  for (auto& cap : plan.caps) {
    if (done_caps.count(cap_key({cap.pin, cap.in_edge, cap.state, 0}))) continue;
    caps += cap_section(plan, cap, parts, template_name);
    ++cap_count;
  }
  if (points == 0 && cap_count == 0) fail(template_name, plan.cell + ": every point and pin capacitance is done, nothing to run");
  return deck_section(plan, arcs, caps, points, cap_count, parts, template_name);
}

}  // namespace husk::spice
