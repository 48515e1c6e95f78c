// Pin capacitance check
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>

#include "app.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "model/characterise.hpp"
#include "report/pin_cap.hpp"
#include "spice/deck.hpp"
#include "spice/pin_cap_deck.hpp"
#include "spice/session.hpp"
#include "spice/subckt.hpp"

namespace fs = std::filesystem;

namespace husk::app {

namespace {

std::string format(const char* form, double v) {
  char b[32];
  std::snprintf(b, sizeof b, form, v);
  return b;
}

// The written rise_ or fall_capacitance of an input pin, in farads.
double written_cap(const liberty::Group& library, const liberty::Header& header, const std::string& cell,
                   const std::string& pin, const std::string& edge, const std::string& where) {
  auto* c = library.child("cell", cell);
  auto* p = c ? c->child("pin", pin) : nullptr;
  if (!p) fail(where, cell + " has no pin " + pin);
  std::string name = edge + "_capacitance";
  auto* a = p->attribute(name);
  if (!a || a->values.empty()) fail(where + ":" + std::to_string(p->line), cell + " pin " + pin + " has no " + name);
  double value = liberty::number(a->values[0], where + ":" + std::to_string(a->line)) * header.cap_unit_f;
  if (!std::isfinite(value) || !(value > 0)) fail(where + ":" + std::to_string(a->line), name + " is not positive");
  return value;
}

struct Row {
  std::string cell, pin, edge, state;
  double written_f = 0, pin_s = 0, written_s = 0;
  report::PinCapVerdict verdict;
};

}  // namespace

int pin_cap_check(const Options& o) {
  auto config = model::read_cells_config(o.cells);
  const auto& kit = config.kit(o.kit);
  std::string kit_path = config.liberty_path(o.kit);
  auto kit_library = liberty::read(kit_path);
  auto kit_header = liberty::read_header(kit_library, kit_path);
  auto library = liberty::read(o.input);
  auto header = liberty::read_header(library, o.input);
  const auto& nominal = header.nominal();
  const auto& multiples = report::pin_cap_multiples();

  // Set up the driver
  spice::PinCapDeck d;
  d.kit = o.kit;
  d.corner = nominal.name;
  d.models = config.models;
  d.process = config.process;
  d.temp = nominal.temperature;
  d.vdd = nominal.voltage;
  d.vin_pct_rise = header.thresholds.input_rise;
  d.vin_pct_fall = header.thresholds.input_fall;
  d.vout_pct_rise = header.thresholds.output_rise;
  d.vout_pct_fall = header.thresholds.output_fall;
  d.multiples = multiples;
  d.driver = kit.prefix + "inv_1";
  auto driver_cell = liberty::read_cell(kit_library, d.driver, kit_path);
  std::string driver_path = fs::absolute(o.netlists + "/inv_1.extracted.spice").string();
  auto driver_net = spice::find_subckt(spice::read_subckts(read_file(driver_path), driver_path), d.driver, driver_path);
  if (driver_cell.inputs().size() != 1 || driver_cell.outputs().size() != 1)
    fail(kit_path, d.driver + " is not a cell with one input and one output");
  for (auto& port : driver_net.ports)
    d.driver_ports.push_back(port == driver_cell.inputs()[0]    ? "in"
                             : port == driver_cell.outputs()[0] ? "out"
                                                                : liberty::supply_node(driver_cell, port, "vpwr"));
  d.netlists.push_back(driver_path);

  // Plan a stage per input pin and edge
  std::vector<Row> rows;
  for (auto* group : library.children("cell")) {
    if (group->names.empty()) fail(o.input + ":" + std::to_string(group->line), "a cell without a name");
    std::string name = group->names[0];
    if (!starts_with(name, kit.prefix)) fail(o.input + ":" + std::to_string(group->line), name + " is not a " + o.kit + " cell");
    std::string cell = name.substr(kit.prefix.size());
    auto plan = model::plan_cell(config, o.kit, cell, kit_library, kit_header);
    auto caps = model::cap_plan(plan);
    if (d.slew_s == 0) d.slew_s = caps.slew_s;
    if (caps.slew_s != d.slew_s) fail(name, "a cap-measurement slew unlike the other cells'");
    auto written = liberty::read_cell(library, name, o.input);
    std::string net_path = fs::absolute(o.netlists + "/" + cell + ".extracted.spice").string();
    auto net = spice::find_subckt(spice::read_subckts(read_file(net_path), net_path), name, net_path);
    d.netlists.push_back(net_path);
    auto inputs = written.inputs();
    auto outputs = written.outputs();
    if (inputs.empty() || outputs.size() != 1) fail(o.input, name + " is not a cell with inputs and one output");

    for (auto& pin : inputs) {
      bool on_port = false;
      for (auto& port : net.ports) on_port |= port == pin;
      if (!on_port) fail(net_path, name + " has no port " + pin);
      for (std::string edge : {"rise", "fall"}) {
        const spice::DeckCap* measured = nullptr;
        for (auto& c : caps.caps)
          if (c.pin == pin && c.in_edge == edge) measured = &c;
        if (!measured) fail(name, "pin " + pin + " " + edge + " has no cap measurement in the characterisation plan");
        spice::PinCapStage s;
        s.tag = "s" + std::to_string(d.stages.size());
        s.cell = name;
        s.pin = pin;
        s.edge = edge;
        s.state = measured->state;
        s.written_f = written_cap(library, header, name, pin, edge, o.input);
        s.load_f = caps.load_f;
        for (auto& port : net.ports) {
          if (port == pin) s.dut_ports.push_back("pin");
          else if (port == outputs[0]) s.dut_ports.push_back("out");
          else if (measured->side.count(port)) s.dut_ports.push_back(measured->side.at(port) ? "vpwr" : "0");
          else if (std::find(inputs.begin(), inputs.end(), port) != inputs.end())
            fail(name, "input " + port + " has no value in side state " + s.state);
          else s.dut_ports.push_back(liberty::supply_node(written, port, "vpwr"));
        }
        d.stages.push_back(s);
        rows.push_back({name, pin, edge, s.state, s.written_f, 0, 0, {}});
      }
    }
  }
  if (d.stages.empty()) fail(o.input, "no input pin to check");
  d.ramp_rise_s = header.ramp(d.slew_s, true).back().first;
  d.ramp_fall_s = header.ramp(d.slew_s, false).back().first;

  // Run the session
  fs::create_directories(o.out);
  std::string deck_path = fs::absolute(o.out + "/pin_cap.sp").string();
  write_file_atomic(deck_path, spice::build_pin_cap_deck(d, read_file(o.pin_cap_template), o.pin_cap_template));
  auto run = spice::run_ngspice(deck_path, o.out, o.out + "/pin_cap.log");
  std::vector<report::StageDelays> delays;
  for (auto& s : d.stages) delays.push_back(report::read_stage_delays(run.log, s.tag, multiples.size(), deck_path));
  spice::check_log(run.log, deck_path);

  // Judge every pin and edge
  size_t unit = 0;
  while (multiples.at(unit) != 1.0) ++unit;
  std::vector<report::PinCapVerdict> verdicts;
  int missed = 0;
  std::string table =
      "| cell | pin | edge | side state | written (fF) | delay into pin (ps) | delay into written (ps) | equivalent (fF) | "
      "error (%) | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (size_t i = 0; i < rows.size(); ++i) {
    auto& r = rows[i];
    std::vector<report::CapDelay> points;
    for (size_t k = 0; k < multiples.size(); ++k) points.push_back({r.written_f * multiples[k], delays[i].caps_s[k]});
    r.pin_s = delays[i].pin_s;
    r.written_s = delays[i].caps_s[unit];
    r.verdict = report::pin_cap_verdict(r.written_f, points, r.pin_s, report::pin_cap_bound,
                                        deck_path + " " + r.cell + " " + r.pin + " " + r.edge);
    verdicts.push_back(r.verdict);
    missed += !r.verdict.pass;
    bool known = std::isfinite(r.verdict.equivalent_f);
    std::string equivalent = known ? format("%.4g", r.verdict.equivalent_f * 1e15) : "outside";
    std::string error = known ? format("%+.1f", r.verdict.error * 100) : "-";
    std::cout << r.cell << " " << r.pin << " " << r.edge << ": written " << format("%.4g", r.written_f * 1e15)
              << " fF; delay into the pin " << format("%.2f", r.pin_s * 1e12) << " ps, into the written value "
              << format("%.2f", r.written_s * 1e12) << " ps; equivalent " << equivalent << " fF, error " << error
              << "%: " << (r.verdict.pass ? "ok" : "MISSED, " + r.verdict.why) << "\n";
    table += "| " + r.cell + " | " + r.pin + " | " + r.edge + " | " + r.state + " | " + format("%.4g", r.written_f * 1e15) +
             " | " + format("%.2f", r.pin_s * 1e12) + " | " + format("%.2f", r.written_s * 1e12) + " | " + equivalent +
             " | " + error + " | " + (r.verdict.pass ? "ok" : "MISSED") + " |\n";
  }
  const auto& worst = rows[report::worst_pin_cap(verdicts, deck_path)];
  std::string worst_text = worst.cell + " " + worst.pin + " " + worst.edge + " (" +
                           (std::isfinite(worst.verdict.error) ? format("%+.1f%%", worst.verdict.error * 100)
                                                               : std::string("outside the capacitor range")) +
                           ")";

  // Write the report
  std::string multiples_text;
  for (double m : multiples) multiples_text += (multiples_text.empty() ? "" : ", ") + exact(m);
  std::string command = "husk pin-cap-check --kit " + o.kit + " --lib " + o.input + " --netlists " + o.netlists +
                        " --work " + o.out + " --report " + o.listed;
  write_file_atomic(
      o.listed,
      "# Input pin capacitance against the delay of inv_1, " + o.kit + "\n\nWritten by `" + command +
          "` from one ngspice session (" + o.out + "/pin_cap.sp). The kit's own inv_1 drives each input pin of " +
          "each cell, the other inputs at the side state of the characterisation's cap measurement, and drives " +
          "capacitors at " + multiples_text + " times the written capacitance. The equivalent capacitance is the " +
          "capacitor value whose delay equals the delay into the pin, interpolated linearly between the two " +
          "bracketing capacitors. Error is written over equivalent, minus 1, and the bound is " +
          format("%.0f", report::pin_cap_bound * 100) + "%. Delay runs from " + exact(d.vin_pct_rise) +
          "% of the driver input to " + exact(d.vout_pct_rise) + "% of its output, with a straight input ramp of " +
          format("%.1f", d.ramp_rise_s * 1e12) + " ps (rise) and " + format("%.1f", d.ramp_fall_s * 1e12) +
          " ps (fall).\n\n" + table + "\nLargest error: " + worst_text + ".\n");

  std::cout << o.kit << ": " << rows.size() << " pin edges, " << rows.size() - missed << " within "
            << report::pin_cap_bound * 100 << "%, " << missed << " missed; largest error " << worst_text << "; ngspice "
            << format("%.1f", run.cpu_s) << " s CPU\n";
  return missed ? 1 : 0;
}

}  // namespace husk::app
