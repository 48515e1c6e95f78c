#include "spice/deck.hpp"

#include <cstdio>
#include <set>
#include <sstream>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::spice {

std::string fill(const std::string& text, const std::map<std::string, std::string>& values, const std::string& where) {
  std::string out;
  std::set<std::string> used;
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
  for (auto& [name, body] : out) body = trim(body) + "\n";
  for (auto& need : required)
    if (!out.count(need)) fail(where, "no section *@" + need);
  return out;
}

size_t DeckPlan::expected_points() const {
  size_t n = 0;
  for (auto& s : stress)
    for (auto& b : s.blocks) n += b.slews_s.size() * b.loads_f.size();
  return n * arcs.size();
}

std::vector<DeckBlock> blocks_of(const std::vector<std::pair<double, double>>& points) {
  // rows of loads by slew, each sorted and without repeats
  std::map<double, std::set<double>> rows;
  for (auto& [slew, load] : points) rows[slew].insert(load);

  // merge slews with equal rows
  std::map<std::set<double>, std::vector<double>> by_row;
  std::vector<std::set<double>> order;
  for (auto& [slew, loads] : rows) {
    auto& slews = by_row[loads];
    if (slews.empty()) order.push_back(loads);
    slews.push_back(slew);
  }
  std::vector<DeckBlock> blocks;
  for (auto& loads : order) blocks.push_back({by_row.at(loads), std::vector<double>(loads.begin(), loads.end())});
  return blocks;
}

namespace {

std::string pct(double v) { return exact(v); }

std::string short_text(double v) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.6g", v);
  return buffer;
}

std::string pwl_hold(const std::string& pin, double v, double t0) {
  // Every input keeps the same three-point form, so alter never changes its length.
  return "alter v" + lower(pin) + " pwl = [ 0 " + exact(v) + " " + exact(t0) + " " + exact(v) + " " + exact(2 * t0) + " " +
         exact(v) + " ]";
}

std::string side_state(const std::map<std::string, bool>& side, double vdd, double t0) {
  std::string s;
  for (auto& [pin, value] : side) s += pwl_hold(pin, value ? vdd : 0.0, t0) + "\n";
  return s.empty() ? "* no side input\n" : s;
}

std::string list(const std::vector<double>& v) {
  std::string s;
  for (double d : v) s += (s.empty() ? "" : " ") + exact(d);
  return s;
}

}  // namespace

std::string build_arc_deck(const DeckPlan& p, const std::string& template_text, const std::string& template_name) {
  auto parts = sections(template_text, template_name);
  if (p.arcs.empty()) fail(template_name, p.cell + ": no arc to run");
  if (p.nbti_sources.empty()) fail(template_name, p.cell + ": no V<dev>_nbti source to alter");

  std::string arcs;
  for (auto& a : p.arcs) {
    bool out_rise = a.out_edge == "rise", in_rise = a.in_edge == "rise";
    double v_lo = p.vdd * (out_rise ? p.slew_lo_pct_rise : p.slew_lo_pct_fall) / 100;
    double v_hi = p.vdd * (out_rise ? p.slew_hi_pct_rise : p.slew_hi_pct_fall) / 100;
    std::string stress;
    for (auto& s : p.stress) {
      if (s.blocks.empty()) fail(template_name, p.cell + ": a stress point with no slew and load to run");
      std::string alters;
      for (auto& src : p.nbti_sources) alters += "alter @v.xdut." + lower(src) + "[dc] = " + short_text(s.dvth) + "\n";

      // Windows from the expected delay, aged delay included: a weaker pMOS is slower.
      double aged = 1 + 4 * s.dvth / p.vdd;
      std::string blocks;
      for (auto& b : s.blocks) {
        if (b.slews_s.empty() || b.loads_f.empty()) fail(template_name, p.cell + ": an empty block of slews and loads");
        std::map<std::string, std::string> v = {
            {"alpha", exact(s.alpha)},
            {"age_s", exact(s.age_s)},
            {"slews", list(b.slews_s)},
            {"loads", list(b.loads_f)},
            {"ramp_per_slew", exact(in_rise ? p.ramp_per_slew_rise : p.ramp_per_slew_fall)},
            {"t0", exact(p.t0_s)},
            {"related", lower(a.related)},
            {"v_from", exact(in_rise ? 0.0 : p.vdd)},
            {"v_to", exact(in_rise ? p.vdd : 0.0)},
            {"w0", exact(p.window_base_s * aged)},
            {"w_per_farad", exact(p.window_per_farad * aged)},
            {"output", lower(p.output)},
            {"past", out_rise ? ">" : "<"},
            {"v_far", exact(out_rise ? v_hi : v_lo)},
            {"vin_th", exact(p.vdd * (in_rise ? p.vin_pct_rise : p.vin_pct_fall) / 100)},
            {"in_edge", a.in_edge},
            {"vout_th", exact(p.vdd * (out_rise ? p.vout_pct_rise : p.vout_pct_fall) / 100)},
            {"out_edge", a.out_edge},
            {"v_slew_from", exact(out_rise ? v_lo : v_hi)},
            {"v_slew_to", exact(out_rise ? v_hi : v_lo)},
            {"derate", exact(p.derate)},
            {"arc", a.arc},
            {"sense", a.sense},
            {"state", a.state},
            {"group", p.group},
        };
        blocks += fill(parts.at("block"), v, template_name + " *@block") + "\n";
      }
      stress += fill(parts.at("stress"),
                     {{"alpha", exact(s.alpha)},
                      {"age_s", exact(s.age_s)},
                      {"x", short_text(s.x)},
                      {"dvth", short_text(s.dvth)},
                      {"dvth_alters", trim(alters)},
                      {"blocks", trim(blocks)}},
                     template_name + " *@stress") +
                "\n";
    }
    arcs += fill(parts.at("arc"),
                 {{"arc", a.arc},
                  {"out_edge", a.out_edge},
                  {"related", a.related},
                  {"in_edge", a.in_edge},
                  {"sense", a.sense},
                  {"state", a.state},
                  {"side_state", trim(side_state(a.side, p.vdd, p.t0_s))},
                  {"stress", trim(stress)}},
                 template_name + " *@arc") +
            "\n";
  }

  std::string caps;
  for (auto& c : p.caps) {
    bool in_rise = c.in_edge == "rise";
    double ramp = p.cap_slew_s * (in_rise ? p.ramp_per_slew_rise : p.ramp_per_slew_fall);
    double t1 = p.t0_s + ramp;
    double tstop = t1 + 4 * (p.window_base_s + p.window_per_farad * p.cap_load_f);
    caps += fill(parts.at("cap"),
                 {{"pin", lower(c.pin)},
                  {"pin_name", c.pin},
                  {"in_edge", c.in_edge},
                  {"state", c.state},
                  {"slew", exact(p.cap_slew_s)},
                  {"load", exact(p.cap_load_f)},
                  {"side_state", trim(side_state(c.side, p.vdd, p.t0_s))},
                  {"v_from", exact(in_rise ? 0.0 : p.vdd)},
                  {"v_to", exact(in_rise ? p.vdd : 0.0)},
                  {"t0", exact(p.t0_s)},
                  {"t1", exact(t1)},
                  {"tmax", exact(std::min(ramp, tstop - t1) / 50)},
                  {"tstop", exact(tstop)},
                  {"vdd", exact(p.vdd)}},
                 template_name + " *@cap") +
            "\n";
  }

  std::string inputs;
  for (auto& pin : p.inputs) inputs += "v" + lower(pin) + " " + lower(pin) + " 0 pwl(0 0 1 0 2 0)\n";
  std::string nodes;
  for (auto& n : p.nodes) nodes += (nodes.empty() ? "" : " ") + lower(n);

  return fill(parts.at("deck"),
              {{"cell", p.cell},
               {"kit", p.kit},
               {"corner", p.corner},
               {"points", std::to_string(p.expected_points())},
               {"caps", std::to_string(p.caps.size())},
               {"driver", p.driver},
               {"vin_pct", pct(p.vin_pct_rise)},
               {"vout_pct", pct(p.vout_pct_rise)},
               {"slew_lo_pct", pct(p.slew_lo_pct_rise)},
               {"slew_hi_pct", pct(p.slew_hi_pct_rise)},
               {"derate", exact(p.derate)},
               {"models", p.models},
               {"process", p.process},
               {"netlist", p.netlist},
               {"temp", exact(p.temp)},
               {"nodes", nodes},
               {"vdd", exact(p.vdd)},
               {"inputs", trim(inputs)},
               {"output", lower(p.output)},
               {"arcs", trim(arcs)},
               {"pin_caps", trim(caps)}},
              template_name);
}

}  // namespace husk::spice
