// Switch-level subcommands
#include "switch/commands.hpp"

#include <chrono>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <iostream>
#include <memory>
#include <set>

#include <nlohmann/json.hpp>
#include <sys/resource.h>
#include <toml++/toml.hpp>

#include "activity/vcd.hpp"
#include "activity/verilog.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "model/characterise.hpp"
#include "model/kit.hpp"
#include "spice/subckt.hpp"
#include "switch/cell.hpp"
#include "switch/drive.hpp"

namespace fs = std::filesystem;

namespace husk::switch_level {

namespace {

// Switch models of the cells a netlist uses, from the project's extracted netlists
struct Models {
  std::vector<std::unique_ptr<Cell>> cells;
  std::map<std::string, CellKind> kinds;
};

Models load_models(const std::vector<std::string>& cell_names, const liberty::Group& library, const std::string& library_source,
                   const std::string& prefix, const std::string& netlists) {
  Models models;
  for (auto& name : cell_names) {
    if (models.kinds.count(name)) continue;
    if (!starts_with(name, prefix)) fail(name, "is not a cell of this kit (prefix " + prefix + ")");
    std::string path = netlists + "/" + name.substr(prefix.size()) + ".extracted.spice";
    if (!fs::exists(path)) fail(path, "the cell netlist of " + name + " is missing (make netlists CELLS=" + name.substr(prefix.size()) + ")");

    // Take the pins from the kit Liberty
    const auto* cell = library.child("cell", name);
    if (!cell) fail(library_source, "the kit Liberty has no cell " + name);
    std::vector<std::string> inputs, outputs;
    for (const auto* pin : cell->children("pin")) {
      const auto* direction = pin->attribute("direction");
      if (!direction || direction->values.empty() || pin->names.empty())
        fail(library_source + ":" + std::to_string(pin->line), name + " has a pin without a direction");
      (direction->values[0] == "input" ? inputs : outputs).push_back(pin->names[0]);
    }

    // Build the model and hold its ports to the Liberty's
    auto subckts = spice::read_subckts(read_file(path), path);
    auto subckt = spice::find_subckt(subckts, name, path);
    auto model = std::make_unique<Cell>(subckt, inputs);
    for (auto& output : outputs) {
      int node = model->node(output);
      if (node < 0 || std::find(model->outputs().begin(), model->outputs().end(), node) == model->outputs().end())
        fail(path, name + ": Liberty output " + output + " is no output of the netlist");
    }
    CellKind kind;
    kind.model = model.get();
    kind.sequential = !cell->children("ff").empty() || !cell->children("latch").empty();
    models.kinds.emplace(name, kind);
    models.cells.push_back(std::move(model));
  }
  return models;
}

std::string prefix_of(const std::string& cells, const std::string& kit) { return model::read_cells_config(cells).kit(kit).prefix; }

double peak_mib() {
  rusage usage{};
  getrusage(RUSAGE_SELF, &usage);
  return usage.ru_maxrss / 1024.0;
}

std::string number_text(double value, int digits) {
  char text[40];
  std::snprintf(text, sizeof text, "%.*f", digits, value);
  return text;
}

}  // namespace

int pmos_alpha(const PmosAlphaOptions& options) {
  auto start = std::chrono::steady_clock::now();
  if (!options.window.empty() && options.window.size() != 2) fail("--window", "needs a start and an end, found " + std::to_string(options.window.size()) + " times");
  std::vector<activity::Time> window;
  for (auto& text : options.window) window.push_back(activity::parse_time(text, "--window"));
  for (auto* path : {&options.alpha, &options.summary}) fs::remove(*path);

  // Read the netlist and build a switch model of each cell it uses
  if (!fs::exists(options.netlist)) fail(options.netlist, cannot_open(options.netlist));
  auto netlist = activity::read_netlist(read_file(options.netlist), options.netlist);
  auto library = liberty::read(options.lib);
  std::vector<std::string> used;
  for (auto& instance : netlist.instances) used.push_back(instance.cell);
  auto models = load_models(used, library, options.lib, prefix_of(options.cells, options.kit), options.netlists);
  std::cout << options.netlist << ": " << netlist.instances.size() << " instances of " << models.kinds.size() << " cells, each from "
            << options.netlists << "\n" << std::flush;

  // Drive every instance through the VCD
  std::cout << options.vcd << ": driving the switch-level models from scope " << options.scope << "\n" << std::flush;
  auto drive_start = std::chrono::steady_clock::now();
  DriveOptions drive_options{options.scope, options.reset, options.unit_delay, options.passes};
  auto result = drive(netlist, options.netlist, models.kinds, options.vcd, drive_options);
  double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - drive_start).count();
  if (!window.empty()) activity::check_window(result.vcd, options.vcd, window[0], window[1]);
  check_input_groups(result, options.vcd);
  std::cout << options.vcd << ": " << result.stamps << " time stamps, " << result.instance_events << " instance events settled, "
            << result.outputs_checked << " output values equal to the VCD (self-check), in " << number_text(seconds, 2) << " s\n";
  std::cout << options.vcd << ": every group on an input pin holds its net's time from the VCD reader exactly\n";

  // Write the alphas and the run's figures
  fs::path parent = fs::path(options.alpha).parent_path();
  if (!parent.empty()) fs::create_directories(parent);
  write_file_atomic(options.alpha, alpha_csv(result));
  nlohmann::json summary = {{"kit", options.kit},
                            {"vcd", options.vcd},
                            {"timescale", result.vcd.timescale},
                            {"window", {result.vcd.start, result.vcd.end}},
                            {"stamps", result.stamps},
                            {"instance_events", result.instance_events},
                            {"outputs_checked", result.outputs_checked},
                            {"seconds", seconds},
                            {"peak_rss_mib", peak_mib()},
                            {"instances", netlist.instances.size()}};
  if (!options.summary.empty()) write_file_atomic(options.summary, summary.dump(2) + "\n");
  std::cout << options.alpha << ": " << result.groups.size() << " stress groups written in "
            << number_text(std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count(), 2) << " s, peak "
            << number_text(peak_mib(), 1) << " MiB\n";
  return 0;
}

Command add_pmos_alpha(CLI::App& husk) {
  auto options = std::make_shared<PmosAlphaOptions>();
  auto* app = husk.add_subcommand("pmos-alpha", "each pMOS gate net's alpha, from a switch-level model of each instance driven by the VCD");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--netlist", options->netlist, "mapped gate-level Verilog")->required();
  app->add_option("--lib", options->lib, "the kit Liberty, for pin directions and registers")->required();
  app->add_option("--netlists", options->netlists, "folder of CELL.extracted.spice")->required();
  app->add_option("--vcd", options->vcd)->required();
  app->add_option("--scope", options->scope, "dotted path of the netlist's scope")->required();
  app->add_option("--reset", options->reset, "active-low net; the window opens where it rises")->required();
  app->add_option("--window", options->window, "expected window start and end (\"20ns 200043ns\")")->expected(2);
  app->add_option("--unit-delay", options->unit_delay, "delay of a register's output in the kit models (\"1ns\")")->required();
  app->add_option("--passes", options->passes, "most passes one event may take")->capture_default_str();
  app->add_option("--alpha", options->alpha, "CSV, one row per instance and stress group")->required();
  app->add_option("--summary", options->summary, "JSON of the run's figures")->required();
  return bind(app, options, pmos_alpha);
}

namespace {

// Run one case; the number of stress groups that differ from the hand values, or a throw
int run_case(const SwitchCaseOptions& options, const std::string& case_path, const liberty::Group& library) {
  // Read the case
  if (!fs::exists(case_path)) fail(case_path, cannot_open(case_path));
  toml::table document;
  try {
    document = toml::parse(read_file(case_path), case_path);
  } catch (const toml::parse_error& error) {
    fail(case_path + ":" + std::to_string(error.source().begin.line), std::string(error.description()));
  }
  auto text = [&](const std::string& key) {
    auto value = document[key].value<std::string>();
    if (!value) fail(case_path, "needs " + key + " as a string");
    return *value;
  };
  std::string cell = text("cell"), vcd = (fs::path(case_path).parent_path() / text("vcd")).string();
  std::string unit_delay = document["unit_delay"].value_or(std::string());
  const auto* hand = document["alpha"][options.kit].as_table();
  if (!hand) fail(case_path, "has no [alpha." + options.kit + "] table of hand values");

  // Build a netlist of one instance whose pins are nets of the same names
  std::string name = prefix_of(options.cells, options.kit) + cell;
  const auto* liberty_cell = library.child("cell", name);
  if (!liberty_cell) fail(options.lib, "the kit Liberty has no cell " + name);
  activity::Netlist netlist;
  netlist.module = "case";
  activity::Instance instance;
  instance.cell = name;
  instance.name = "dut";
  instance.line = 1;
  for (const auto* pin : liberty_cell->children("pin")) {
    instance.pins.push_back({pin->names.at(0), pin->names.at(0)});
    netlist.wires.push_back(pin->names.at(0));
  }
  netlist.instances.push_back(instance);
  auto models = load_models({name}, library, options.lib, prefix_of(options.cells, options.kit), options.netlists);

  // Drive it over the whole file and compare with the hand values
  DriveOptions drive_options{"case", "", unit_delay, options.passes};
  auto result = drive(netlist, case_path, models.kinds, vcd, drive_options);
  check_input_groups(result, vcd);
  std::cout << case_path << ": " << options.kit << " " << cell << ", " << result.stamps << " time stamps, window " << result.vcd.start << " to "
            << result.vcd.end << " ticks of " << result.vcd.timescale << ", " << result.outputs_checked << " output values equal to the VCD\n";
  std::set<std::string> seen;
  int misses = 0;
  for (auto& group : result.groups) {
    seen.insert(group.group);
    auto value = (*hand)[group.group].value<double>();
    if (!value) {
      std::cout << "FAIL " << group.group << ": no hand value\n";
      ++misses;
      continue;
    }
    bool equal = std::fabs(group.alpha() - *value) <= 1e-9;
    std::cout << (equal ? "ok   " : "FAIL ") << group.group << ": switch level " << number_text(group.alpha(), 6) << ", hand " << number_text(*value, 6)
              << " (" << group.t0 << " of " << group.t0 + group.t1 << " ticks at 0)\n";
    if (!equal) ++misses;
  }
  for (auto& [key, value] : *hand)
    if (!seen.count(std::string(key.str()))) {
      std::cout << "FAIL " << key.str() << ": a hand value for a net that is no stress group of " << name << "\n";
      ++misses;
    }
  if (misses == 0) std::cout << case_path << ": all " << result.groups.size() << " stress groups of " << name << " equal the hand values\n";
  else std::cout << case_path << ": " << misses << " of the stress groups of " << name << " differ from the hand values\n";
  return misses;
}

}  // namespace

int switch_case(const SwitchCaseOptions& options) {
  auto library = liberty::read(options.lib);
  int failed = 0;
  for (auto& path : options.cases) {
    int misses = 0;
    try {
      misses = run_case(options, path, library);
    } catch (const Error& error) {
      std::cout << "FAIL " << error.what() << "\n";
      misses = 1;
    }
    if (misses > 0) {
      std::cout << path << ": FAILED on " << options.kit << "\n";
      ++failed;
    }
  }
  if (failed > 0) fail(options.lib, std::to_string(failed) + " of " + std::to_string(options.cases.size()) + " switch-level cases failed on " + options.kit);
  std::cout << "all " << options.cases.size() << " switch-level cases pass on " << options.kit << "\n";
  return 0;
}

Command add_switch_case(CLI::App& husk) {
  auto options = std::make_shared<SwitchCaseOptions>();
  auto* app = husk.add_subcommand("switch-case", "a hand-written VCD case of one cell against its hand alpha values");
  add_cells_option(app, options->cells);
  app->add_option("--kit", options->kit)->required();
  app->add_option("--case", options->cases, "TOML of a case, its VCD beside it")->required();
  app->add_option("--netlists", options->netlists, "folder of CELL.extracted.spice")->required();
  app->add_option("--lib", options->lib, "the kit Liberty")->required();
  app->add_option("--passes", options->passes, "most passes one event may take")->capture_default_str();
  return bind(app, options, switch_case);
}

}  // namespace husk::switch_level
