#include "spice/pin_cap_deck.hpp"

#include <algorithm>
#include <cstdio>
#include <set>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"

namespace husk::spice {

namespace {

std::string nodes(const std::vector<std::string>& roles, const std::string& tag, const std::string& in,
                  const std::string& out, const std::string& where) {
  std::string s;
  int seen_out = 0;
  for (auto& role : roles) {
    std::string n = role;
    if (role == "in") n = in;
    else if (role == "out") {
      n = out;
      ++seen_out;
    } else if (role == "pin") n = tag + "_pin";
    s += (s.empty() ? "" : " ") + n;
  }
  if (seen_out != 1) fail(where, "stage " + tag + ": a port list without exactly one output");
  return s;
}

std::string picoseconds(double s) {
  char b[32];
  std::snprintf(b, sizeof b, "%.4g", s * 1e12);
  return b;
}

std::string percent(double rise, double fall) {
  return rise == fall ? exact(rise) : exact(rise) + "/" + exact(fall) + " (rise/fall)";
}

}  // namespace

std::string build_pin_cap_deck(const PinCapDeck& d, const std::string& template_text, const std::string& template_name) {
  auto parts = sections(template_text, template_name, {"deck", "stage", "capacitor", "measure", "capacitor_measure"});
  if (d.stages.empty()) fail(template_name, d.kit + ": no stage to run");
  if (std::find(d.multiples.begin(), d.multiples.end(), 1.0) == d.multiples.end())
    fail(template_name, "the capacitor multiples must hold 1, the written value");

  std::string stages, measures;
  std::set<std::string> tags;
  for (auto& s : d.stages) {
    std::string where = template_name + " stage " + s.tag;
    if (!tags.insert(s.tag).second) fail(template_name, "stage " + s.tag + " twice");
    if (s.edge != "rise" && s.edge != "fall") fail(where, "edge " + s.edge + " is neither rise nor fall");
    if (std::count(s.dut_ports.begin(), s.dut_ports.end(), "pin") != 1)
      fail(where, s.cell + " " + s.pin + ": the pin under test is not on exactly one port");
    bool rise = s.edge == "rise";
    std::string driver_in = rise ? "in_fall" : "in_rise";
    std::string in_edge = rise ? "fall" : "rise";
    std::string vin_th = exact(d.vdd * (rise ? d.vin_pct_fall : d.vin_pct_rise) / 100);
    std::string vout_th = exact(d.vdd * (rise ? d.vout_pct_rise : d.vout_pct_fall) / 100);

    std::string capacitors, capacitor_measures, capacitor_values;
    for (size_t i = 0; i < d.multiples.size(); ++i) {
      std::string index = std::to_string(i);
      std::string node = s.tag + "_c" + index;
      capacitors += fill(parts.at("capacitor"),
                         {{"tag", s.tag},
                          {"index", index},
                          {"driver_nodes", nodes(d.driver_ports, s.tag, driver_in, node, where)},
                          {"driver", d.driver},
                          {"value", exact(s.written_f * d.multiples[i])}},
                         template_name + " *@capacitor");
      capacitor_measures += fill(parts.at("capacitor_measure"),
                                 {{"tag", s.tag},
                                  {"index", index},
                                  {"driver_in", driver_in},
                                  {"vin_th", vin_th},
                                  {"in_edge", in_edge},
                                  {"vout_th", vout_th},
                                  {"edge", s.edge}},
                                 template_name + " *@capacitor_measure");
      capacitor_values += (i ? " c" : "c") + index + "=$&d" + node;
    }

    stages += fill(parts.at("stage"),
                   {{"tag", s.tag},
                    {"cell", s.cell},
                    {"pin", s.pin},
                    {"edge", s.edge},
                    {"state", s.state},
                    {"written", exact(s.written_f)},
                    {"driver_nodes", nodes(d.driver_ports, s.tag, driver_in, s.tag + "_pin", where)},
                    {"driver", d.driver},
                    {"dut_nodes", nodes(s.dut_ports, s.tag, driver_in, s.tag + "_out", where)},
                    {"load", exact(s.load_f)},
                    {"capacitors", trim(capacitors)}},
                   template_name + " *@stage") +
              "\n";
    measures += fill(parts.at("measure"),
                     {{"tag", s.tag},
                      {"driver_in", driver_in},
                      {"vin_th", vin_th},
                      {"in_edge", in_edge},
                      {"vout_th", vout_th},
                      {"edge", s.edge},
                      {"capacitor_measures", trim(capacitor_measures)},
                      {"capacitor_values", capacitor_values}},
                     template_name + " *@measure");
  }

  std::string includes, multiples;
  std::set<std::string> included;
  for (auto& n : d.netlists)
    if (included.insert(n).second) includes += ".include \"" + n + "\"\n";
  for (double m : d.multiples) multiples += (multiples.empty() ? "" : ", ") + exact(m);
  double ramp = std::max(d.ramp_rise_s, d.ramp_fall_s);

  return fill(parts.at("deck"),
              {{"kit", d.kit},
               {"corner", d.corner},
               {"count", std::to_string(d.stages.size())},
               {"driver", d.driver},
               {"multiples", multiples},
               {"ramp_rise", picoseconds(d.ramp_rise_s)},
               {"ramp_fall", picoseconds(d.ramp_fall_s)},
               {"slew", picoseconds(d.slew_s)},
               {"vin_pct", percent(d.vin_pct_rise, d.vin_pct_fall)},
               {"vout_pct", percent(d.vout_pct_rise, d.vout_pct_fall)},
               {"models", d.models},
               {"process", d.process},
               {"includes", trim(includes)},
               {"temp", exact(d.temp)},
               {"vdd", exact(d.vdd)},
               {"t0", exact(d.t0_s)},
               {"t_fall", exact(d.t0_s + d.ramp_fall_s)},
               {"t_rise", exact(d.t0_s + d.ramp_rise_s)},
               {"stages", trim(stages)},
               {"tmax", exact(d.step_s)},
               {"tstop", exact(d.t0_s + ramp + d.window_s)},
               {"measures", trim(measures)}},
              template_name);
}

}  // namespace husk::spice
