// Pin capacitance deck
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
  std::string text;
  int seen_out = 0;
  for (auto& role : roles) {
    std::string node = role;
    if (role == "in") node = in;
    else if (role == "out") {
      node = out;
      ++seen_out;
    } else if (role == "pin") node = tag + "_pin";
    text += (text.empty() ? "" : " ") + node;
  }
  if (seen_out != 1) fail(where, "stage " + tag + ": a port list without exactly one output");
  return text;
}

std::string picoseconds(double seconds) {
  char buffer[32];
  std::snprintf(buffer, sizeof buffer, "%.4g", seconds * 1e12);
  return buffer;
}

std::string percent(double rise, double fall) {
  return rise == fall ? exact(rise) : exact(rise) + "/" + exact(fall) + " (rise/fall)";
}

}  // namespace

std::string build_pin_cap_deck(const PinCapDeck& deck, const std::string& template_text, const std::string& template_name) {
  auto parts = sections(template_text, template_name, {"deck", "stage", "capacitor", "measure", "capacitor_measure"});
  if (deck.stages.empty()) fail(template_name, deck.kit + ": no stage to run");
  if (std::find(deck.multiples.begin(), deck.multiples.end(), 1.0) == deck.multiples.end())
    fail(template_name, "the capacitor multiples must hold 1, the written value");

  // Check each stage
  std::string stages, measures;
  std::set<std::string> tags;
  for (auto& stage : deck.stages) {
    std::string where = template_name + " stage " + stage.tag;
    if (!tags.insert(stage.tag).second) fail(template_name, "stage " + stage.tag + " twice");
    if (stage.edge != "rise" && stage.edge != "fall") fail(where, "edge " + stage.edge + " is neither rise nor fall");
    if (std::count(stage.dut_ports.begin(), stage.dut_ports.end(), "pin") != 1)
      fail(where, stage.cell + " " + stage.pin + ": the pin under test is not on exactly one port");
    bool rise = stage.edge == "rise";
    std::string driver_in = rise ? "in_fall" : "in_rise";
    std::string in_edge = rise ? "fall" : "rise";
    std::string vin_th = exact(deck.vdd * (rise ? deck.vin_pct_fall : deck.vin_pct_rise) / 100);
    std::string vout_th = exact(deck.vdd * (rise ? deck.vout_pct_rise : deck.vout_pct_fall) / 100);

    // Fill a driver and measure per capacitor multiple
    std::string capacitors, capacitor_measures, capacitor_values;
    for (size_t i = 0; i < deck.multiples.size(); ++i) {
      std::string index = std::to_string(i);
      std::string node = stage.tag + "_c" + index;
      capacitors += fill(parts.at("capacitor"),
                         {{"tag", stage.tag},
                          {"index", index},
                          {"driver_nodes", nodes(deck.driver_ports, stage.tag, driver_in, node, where)},
                          {"driver", deck.driver},
                          {"value", exact(stage.written_f * deck.multiples[i])}},
                         template_name + " *@capacitor");
      capacitor_measures += fill(parts.at("capacitor_measure"),
                                 {{"tag", stage.tag},
                                  {"index", index},
                                  {"driver_in", driver_in},
                                  {"vin_th", vin_th},
                                  {"in_edge", in_edge},
                                  {"vout_th", vout_th},
                                  {"edge", stage.edge}},
                                 template_name + " *@capacitor_measure");
      capacitor_values += (i ? " c" : "c") + index + "=$&d" + node;
    }

    // Fill the stage and its measures
    stages += fill(parts.at("stage"),
                   {{"tag", stage.tag},
                    {"cell", stage.cell},
                    {"pin", stage.pin},
                    {"edge", stage.edge},
                    {"state", stage.state},
                    {"written", exact(stage.written_f)},
                    {"driver_nodes", nodes(deck.driver_ports, stage.tag, driver_in, stage.tag + "_pin", where)},
                    {"driver", deck.driver},
                    {"dut_nodes", nodes(stage.dut_ports, stage.tag, driver_in, stage.tag + "_out", where)},
                    {"load", exact(stage.load_f)},
                    {"capacitors", trim(capacitors)}},
                   template_name + " *@stage") +
              "\n";
    measures += fill(parts.at("measure"),
                     {{"tag", stage.tag},
                      {"driver_in", driver_in},
                      {"vin_th", vin_th},
                      {"in_edge", in_edge},
                      {"vout_th", vout_th},
                      {"edge", stage.edge},
                      {"capacitor_measures", trim(capacitor_measures)},
                      {"capacitor_values", capacitor_values}},
                     template_name + " *@measure");
  }

  // List the netlists and multiples
  std::string includes, multiples;
  std::set<std::string> included;
  for (auto& netlist : deck.netlists)
    if (included.insert(netlist).second) includes += ".include \"" + netlist + "\"\n";
  for (double multiple : deck.multiples) multiples += (multiples.empty() ? "" : ", ") + exact(multiple);
  double ramp = std::max(deck.ramp_rise_s, deck.ramp_fall_s);

  // Fill the deck
  return fill(parts.at("deck"),
              {{"kit", deck.kit},
               {"corner", deck.corner},
               {"count", std::to_string(deck.stages.size())},
               {"driver", deck.driver},
               {"multiples", multiples},
               {"ramp_rise", picoseconds(deck.ramp_rise_s)},
               {"ramp_fall", picoseconds(deck.ramp_fall_s)},
               {"slew", picoseconds(deck.slew_s)},
               {"vin_pct", percent(deck.vin_pct_rise, deck.vin_pct_fall)},
               {"vout_pct", percent(deck.vout_pct_rise, deck.vout_pct_fall)},
               {"models", deck.models},
               {"process", deck.process},
               {"includes", trim(includes)},
               {"temp", exact(deck.temp)},
               {"vdd", exact(deck.vdd)},
               {"t0", exact(deck.t0_s)},
               {"t_fall", exact(deck.t0_s + deck.ramp_fall_s)},
               {"t_rise", exact(deck.t0_s + deck.ramp_rise_s)},
               {"stages", trim(stages)},
               {"tmax", exact(deck.step_s)},
               {"tstop", exact(deck.t0_s + ramp + deck.window_s)},
               {"measures", trim(measures)}},
              template_name);
}

}  // namespace husk::spice
