// Pin capacitance check
#include "report/pin_cap_command.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/tables.hpp"
#include "model/characterise.hpp"
#include "report/pin_cap.hpp"
#include "spice/deck.hpp"
#include "spice/pin_cap_deck.hpp"
#include "spice/session.hpp"
#include "spice/subckt.hpp"

namespace fs = std::filesystem;

namespace husk::report {

namespace {

std::string format(const char* form, double value) {
  char text[32];
  std::snprintf(text, sizeof text, form, value);
  return text;
}

struct Row {
  std::string cell, pin, edge, state;
  double written_f = 0, pin_s = 0, written_s = 0;
  PinCapVerdict verdict;
};

}  // namespace

int pin_cap_check(const PinCapOptions& options) {
  auto config = model::read_cells_config(options.cells);
  const auto& kit = config.kit(options.kit);
  std::string kit_path = config.liberty_path(options.kit);
  auto kit_library = liberty::read(kit_path);
  auto kit_header = liberty::read_header(kit_library, kit_path);
  auto library = liberty::read(options.lib);
  auto header = liberty::read_header(library, options.lib);
  const auto& nominal = header.nominal();
  const auto& multiples = pin_cap_multiples();

  // Set up the driver
  spice::PinCapDeck deck;
  deck.kit = options.kit;
  deck.corner = nominal.name;
  deck.models = config.models;
  deck.process = config.process;
  deck.temp = nominal.temperature;
  deck.vdd = nominal.voltage;
  deck.vin_pct_rise = header.thresholds.input_rise;
  deck.vin_pct_fall = header.thresholds.input_fall;
  deck.vout_pct_rise = header.thresholds.output_rise;
  deck.vout_pct_fall = header.thresholds.output_fall;
  deck.multiples = multiples;
  deck.driver = kit.prefix + "inv_1";
  auto driver_cell = liberty::read_cell(kit_library, deck.driver, kit_path);
  std::string driver_path = fs::absolute(options.netlists + "/inv_1.extracted.spice").string();
  auto driver_netlist = spice::find_subckt(spice::read_subckts(read_file(driver_path), driver_path), deck.driver, driver_path);
  if (driver_cell.inputs().size() != 1 || driver_cell.outputs().size() != 1)
    fail(kit_path, deck.driver + " is not a cell with one input and one output");
  for (auto& port : driver_netlist.ports)
    deck.driver_ports.push_back(port == driver_cell.inputs()[0]    ? "in"
                             : port == driver_cell.outputs()[0] ? "out"
                                                                : liberty::supply_node(driver_cell, port, "vpwr"));
  deck.netlists.push_back(driver_path);

  // Plan a stage per input pin and edge
  std::vector<Row> rows;
  for (auto* group : library.children("cell")) {
    if (group->names.empty()) fail(options.lib + ":" + std::to_string(group->line), "a cell without a name");
    std::string name = group->names[0];
    if (!starts_with(name, kit.prefix)) fail(options.lib + ":" + std::to_string(group->line), name + " is not a " + options.kit + " cell");
    std::string cell = name.substr(kit.prefix.size());
    auto plan = model::plan_cell(config, options.kit, cell, kit_library, kit_header);
    auto caps = model::cap_plan(plan);
    if (deck.slew_s == 0) deck.slew_s = caps.slew_s;
    if (caps.slew_s != deck.slew_s) fail(name, "a cap-measurement slew unlike the other cells'");
    auto written = liberty::read_cell(library, name, options.lib);
    std::string netlist_path = fs::absolute(options.netlists + "/" + cell + ".extracted.spice").string();
    auto netlist = spice::find_subckt(spice::read_subckts(read_file(netlist_path), netlist_path), name, netlist_path);
    deck.netlists.push_back(netlist_path);
    auto inputs = written.inputs();
    auto outputs = written.outputs();
    if (inputs.empty() || outputs.size() != 1) fail(options.lib, name + " is not a cell with inputs and one output");

    for (auto& pin : inputs) {
      bool on_port = false;
      for (auto& port : netlist.ports) on_port |= port == pin;
      if (!on_port) fail(netlist_path, name + " has no port " + pin);
      for (std::string edge : {"rise", "fall"}) {
        const spice::DeckCap* measured = nullptr;
        for (auto& cap : caps.caps)
          if (cap.pin == pin && cap.in_edge == edge) measured = &cap;
        if (!measured) fail(name, "pin " + pin + " " + edge + " has no cap measurement in the characterisation plan");
        spice::PinCapStage stage;
        stage.tag = "s" + std::to_string(deck.stages.size());
        stage.cell = name;
        stage.pin = pin;
        stage.edge = edge;
        stage.state = measured->state;
        stage.written_f = liberty::pin_capacitance(library, header, name, pin, edge, options.lib);
        stage.load_f = caps.load_f;
        for (auto& port : netlist.ports) {
          if (port == pin) stage.dut_ports.push_back("pin");
          else if (port == outputs[0]) stage.dut_ports.push_back("out");
          else if (measured->side.count(port)) stage.dut_ports.push_back(measured->side.at(port) ? "vpwr" : "0");
          else if (std::find(inputs.begin(), inputs.end(), port) != inputs.end())
            fail(name, "input " + port + " has no value in side state " + stage.state);
          else stage.dut_ports.push_back(liberty::supply_node(written, port, "vpwr"));
        }
        deck.stages.push_back(stage);
        rows.push_back({name, pin, edge, stage.state, stage.written_f, 0, 0, {}});
      }
    }
  }
  if (deck.stages.empty()) fail(options.lib, "no input pin to check");
  deck.ramp_rise_s = header.ramp(deck.slew_s, true).back().first;
  deck.ramp_fall_s = header.ramp(deck.slew_s, false).back().first;

  // Run the session
  fs::create_directories(options.work);
  std::string deck_path = fs::absolute(options.work + "/pin_cap.sp").string();
  write_file_atomic(deck_path, spice::build_pin_cap_deck(deck, read_file(options.deck_template), options.deck_template));
  auto run = spice::run_ngspice(deck_path, options.work, options.work + "/pin_cap.log");
  std::vector<StageDelays> delays;
  for (auto& stage : deck.stages) delays.push_back(read_stage_delays(run.log, stage.tag, multiples.size(), deck_path));
  spice::check_log(run.log, deck_path);

  // Judge every pin and edge
  size_t unit = 0;
  while (multiples.at(unit) != 1.0) ++unit;
  std::vector<PinCapVerdict> verdicts;
  int missed = 0;
  std::string table =
      "| cell | pin | edge | side state | written (fF) | delay into pin (ps) | delay into written (ps) | equivalent (fF) | "
      "error (%) | verdict |\n|---|---|---|---|---|---|---|---|---|---|\n";
  for (size_t i = 0; i < rows.size(); ++i) {
    auto& row = rows[i];
    std::vector<CapDelay> points;
    for (size_t k = 0; k < multiples.size(); ++k) points.push_back({row.written_f * multiples[k], delays[i].caps_s[k]});
    row.pin_s = delays[i].pin_s;
    row.written_s = delays[i].caps_s[unit];
    row.verdict = pin_cap_verdict(row.written_f, points, row.pin_s, pin_cap_bound,
                                        deck_path + " " + row.cell + " " + row.pin + " " + row.edge);
    verdicts.push_back(row.verdict);
    missed += !row.verdict.pass;
    bool known = std::isfinite(row.verdict.equivalent_f);
    std::string equivalent = known ? format("%.4g", row.verdict.equivalent_f * 1e15) : "outside";
    std::string error = known ? format("%+.1f", row.verdict.error * 100) : "-";
    std::cout << row.cell << " " << row.pin << " " << row.edge << ": written " << format("%.4g", row.written_f * 1e15)
              << " fF; delay into the pin " << format("%.2f", row.pin_s * 1e12) << " ps, into the written value "
              << format("%.2f", row.written_s * 1e12) << " ps; equivalent " << equivalent << " fF, error " << error
              << "%: " << (row.verdict.pass ? "ok" : "MISSED, " + row.verdict.why) << "\n";
    table += "| " + row.cell + " | " + row.pin + " | " + row.edge + " | " + row.state + " | " + format("%.4g", row.written_f * 1e15) +
             " | " + format("%.2f", row.pin_s * 1e12) + " | " + format("%.2f", row.written_s * 1e12) + " | " + equivalent +
             " | " + error + " | " + (row.verdict.pass ? "ok" : "MISSED") + " |\n";
  }
  const auto& worst = rows[worst_pin_cap(verdicts, deck_path)];
  std::string worst_text = worst.cell + " " + worst.pin + " " + worst.edge + " (" +
                           (std::isfinite(worst.verdict.error) ? format("%+.1f%%", worst.verdict.error * 100)
                                                               : std::string("outside the capacitor range")) +
                           ")";

  // Write the report
  std::string multiples_text;
  for (double multiple : multiples) multiples_text += (multiples_text.empty() ? "" : ", ") + exact(multiple);
  std::string command = "husk pin-cap-check --kit " + options.kit + " --lib " + options.lib + " --netlists " + options.netlists +
                        " --work " + options.work + " --report " + options.report;
  write_file_atomic(
      options.report,
      "# Input pin capacitance against the delay of inv_1, " + options.kit + "\n\nWritten by `" + command +
          "` from one ngspice session (" + options.work + "/pin_cap.sp). The kit's own inv_1 drives each input pin of " +
          "each cell, the other inputs at the side state of the characterisation's cap measurement, and drives " +
          "capacitors at " + multiples_text + " times the written capacitance. The equivalent capacitance is the " +
          "capacitor value whose delay equals the delay into the pin, interpolated linearly between the two " +
          "bracketing capacitors. Error is written over equivalent, minus 1, and the bound is " +
          format("%.0f", pin_cap_bound * 100) + "%. Delay runs from " + exact(deck.vin_pct_rise) +
          "% of the driver input to " + exact(deck.vout_pct_rise) + "% of its output, with a straight input ramp of " +
          format("%.1f", deck.ramp_rise_s * 1e12) + " ps (rise) and " + format("%.1f", deck.ramp_fall_s * 1e12) +
          " ps (fall).\n\n" + table + "\nLargest error: " + worst_text + ".\n");

  std::cout << options.kit << ": " << rows.size() << " pin edges, " << rows.size() - missed << " within "
            << pin_cap_bound * 100 << "%, " << missed << " missed; largest error " << worst_text << "; ngspice "
            << format("%.1f", run.cpu_s) << " s CPU\n";
  return missed ? 1 : 0;
}

Command add_pin_cap_check(CLI::App& husk) {
  auto options = std::make_shared<PinCapOptions>();
  auto* app = husk.add_subcommand("pin-cap-check", "second simulation: each written input capacitance against inv_1's delay into the pin");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--lib", options->lib, "the written fresh Liberty")->required();
  app->add_option("--netlists", options->netlists, "folder of the extracted netlists, the driver's inv_1 among them")->required();
  app->add_option("--template", options->deck_template)->capture_default_str();
  app->add_option("--work", options->work, "run folder")->required();
  app->add_option("--report", options->report, "where to write the Markdown table")->required();
  return bind(app, options, pin_cap_check);
}

}  // namespace husk::report
