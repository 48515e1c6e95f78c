// Activity subcommands
#include "activity/commands.hpp"

#include <chrono>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <iostream>
#include <map>
#include <set>
#include <sstream>
#include <utility>

#include <sys/wait.h>

#include "activity/pins.hpp"
#include "activity/saif.hpp"
#include "activity/vcd.hpp"
#include "activity/verilog.hpp"
#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/cells.hpp"
#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "liberty/tables.hpp"

namespace fs = std::filesystem;

namespace husk::activity {

namespace {

std::vector<std::string> split_scope(const std::string& scope) {
  std::vector<std::string> parts;
  std::stringstream in(scope);
  for (std::string part; std::getline(in, part, '.');)
    if (!part.empty()) parts.push_back(part);
  if (parts.empty()) fail("--scope", "empty scope");
  return parts;
}

void make_parent(const std::string& path) {
  fs::path parent = fs::path(path).parent_path();
  if (!parent.empty()) fs::create_directories(parent);
}

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

// Compare as files where both exist, so a link or another spelling of the path still matches
bool same_file(const std::string& a, const std::string& b) {
  std::error_code error;
  if (fs::exists(a, error) && fs::exists(b, error)) {
    bool same = fs::equivalent(a, b, error);
    if (!error) return same;
  }

  // Make both absolute first, because weakly_canonical leaves a relative path with no existing
  // part as it is. A path it cannot resolve is compared as written, made normal.
  auto resolved = [](const std::string& path) {
    std::error_code failed;
    fs::path absolute = fs::absolute(path, failed);
    fs::path canonical = fs::weakly_canonical(absolute, failed);
    return failed ? absolute.lexically_normal() : canonical;
  };
  return resolved(a) == resolved(b);
}

// Refuse an output that names an input or an earlier output. This runs before any old output is
// removed, because removing it would delete the input.
using Paths = std::vector<std::pair<std::string, std::string>>;  // option and path
void refuse_overlap(const Paths& inputs, const Paths& outputs) {
  for (size_t k = 0; k < outputs.size(); ++k) {
    auto& [option, path] = outputs[k];
    if (path.empty()) continue;
    for (auto& [other_option, other] : inputs)
      if (!other.empty() && same_file(path, other))
        fail(path, option + " names the same file as " + other_option + " " + other + ", so it is refused and nothing is removed");
    for (size_t j = 0; j < k; ++j)
      if (!outputs[j].second.empty() && same_file(path, outputs[j].second))
        fail(path, option + " names the same file as " + outputs[j].first + " " + outputs[j].second + ", so it is refused and nothing is removed");
  }
}

// What a wait status from std::system means
std::string exit_text(int status, const std::string& program) {
  if (status == -1) return "it could not be started";
  if (WIFSIGNALED(status)) return "killed by signal " + std::to_string(WTERMSIG(status));
  if (!WIFEXITED(status)) return "wait status " + std::to_string(status);
  int code = WEXITSTATUS(status);
  std::string text = "exit code " + std::to_string(code);
  if (code == 127) text += ", the shell found no " + program;
  else if (code > 128) text += ", the shell's report of signal " + std::to_string(code - 128);
  return text;
}

}  // namespace

int activity(const ActivityOptions& options) {
  auto start = std::chrono::steady_clock::now();

  // Check the paths and the expected window before anything is removed
  refuse_overlap({{"--vcd", options.vcd}, {"--netlist", options.netlist}, {"--lib", options.lib}}, {{"--saif", options.saif}, {"--pins", options.pins}});
  if (!options.window.empty() && options.window.size() != 2) fail("--window", "needs a start and an end, found " + std::to_string(options.window.size()) + " times");
  std::vector<Time> window;
  for (auto& text : options.window) window.push_back(parse_time(text, "--window"));
  for (auto* path : {&options.saif, &options.pins}) fs::remove(*path);

  // Read the netlist and its cells' pin directions
  auto netlist = read_netlist(read_file(options.netlist), options.netlist);
  std::cout << options.netlist << ": " << netlist.module << ", " << netlist.instances.size() << " instances, " << netlist.wires.size() << " nets\n"
            << std::flush;
  auto library = liberty::read(options.lib);
  auto pin_directions = directions(library, netlist, options.lib, options.netlist);

  // Read the VCD
  std::cout << options.vcd << ": reading scope " << options.scope << "\n" << std::flush;
  auto vcd = read_vcd(options.vcd, {options.scope, options.reset});
  double read_s = seconds_since(start);
  std::cout << options.vcd << ": " << vcd.lines << " lines, " << vcd.changes << " changes, " << vcd.nets.size() << " nets; window "
            << vcd.start << " to " << vcd.end << " ticks of " << vcd.timescale << " (" << g4(vcd.duration() * vcd.tick_s * 1e6) << " us)\n";

  // Hold the window and the scope's nets to what the caller expects
  if (!window.empty()) {
    check_window(vcd, options.vcd, window[0], window[1]);
    std::cout << options.vcd << ": window is the expected " << window[0].text << " to " << window[1].text << "\n";
  }
  match_scope(netlist, vcd, options.not_in_netlist, options.netlist, options.vcd, options.scope);
  std::cout << options.vcd << ": every net of scope " << options.scope << " is in the netlist";
  if (!options.not_in_netlist.empty()) std::cout << ", but for the " << options.not_in_netlist.size() << " listed as not in it";
  std::cout << "\n";

  // Give each pin its net's activity and write both files whole
  auto pins = pin_activity(netlist, pin_directions, vcd, options.netlist);
  SaifHeader header{netlist.module, split_scope(options.scope), vcd.timescale, vcd.duration()};
  make_parent(options.saif);
  make_parent(options.pins);
  write_file_atomic(options.saif, saif_text(header, pins.drivers));
  write_file_atomic(options.pins, pins_csv(pins));

  // Print the spread of net alpha
  auto spread = alpha_spread(vcd.nets, 0.2);
  std::cout << "alpha over " << spread.nets << " nets: least " << g4(spread.least) << " (" << spread.least_net << "), median " << g4(spread.median)
            << ", greatest " << g4(spread.greatest) << " (" << spread.greatest_net << "); " << spread.below << " below 0.2\n";
  std::cout << "wrote " << options.saif << " (" << pins.drivers.size() << " driven pins) and " << options.pins << " (" << pins.rows.size()
            << " pins); read in " << g4(read_s) << " s, all in " << g4(seconds_since(start)) << " s\n";
  return 0;
}

Command add_activity(CLI::App& husk) {
  auto options = std::make_shared<ActivityOptions>();
  auto* app = husk.add_subcommand("activity", "Read a VCD into net activity; write SAIF on the driving pins and each pin's alpha");
  app->add_option("--vcd", options->vcd)->required();
  app->add_option("--scope", options->scope, "dotted path of the design in the bench")->required();
  app->add_option("--reset", options->reset, "active-low reset net; the window opens where it rises")->required();
  app->add_option("--netlist", options->netlist, "mapped gate-level Verilog")->required();
  app->add_option("--lib", options->lib, "Liberty of the netlist's cells (pin directions)")->required();
  app->add_option("--saif", options->saif)->required();
  app->add_option("--pins", options->pins, "CSV of each pin's activity and alpha")->required();
  app->add_option("--window", options->window, "expected window, start and end with units (20ns 200043ns)")->expected(2);
  app->add_option("--not-in-netlist", options->not_in_netlist, "nets of the VCD scope known to be absent from the netlist");
  return bind(app, options, activity);
}

int saif_check(const SaifCheckOptions& options) {
  std::string script = options.work + "/readback.tcl", log = options.work + "/sta.log";
  refuse_overlap({{"--netlist", options.netlist}, {"--lib", options.lib}, {"--saif", options.saif}, {"--pins", options.pins}, {"--tcl", options.tcl}},
                 {{"--work (its readback.tcl)", script}, {"--work (its sta.log)", log}});

  // Hold the SAIF to the pin file before OpenSTA reads it
  auto pins = read_pins_csv(read_file(options.pins), options.pins);
  auto netlist = read_netlist(read_file(options.netlist), options.netlist);
  auto saif = read_saif(read_file(options.saif), options.saif, split_scope(options.scope));
  if (saif.design != netlist.module) fail(options.saif, "DESIGN is " + saif.design + ", the module of " + options.netlist + " is " + netlist.module);
  match_pins(saif, pins.drivers, pins.duration, options.saif, options.pins);
  std::cout << options.saif << ": " << saif.drivers.size() << " driven pins, the same pins and times as " << options.pins << "\n" << std::flush;

  // Run OpenSTA on the read-back script
  fs::create_directories(options.work);
  std::string scope = options.scope;
  for (auto& c : scope)
    if (c == '.') c = '/';
  write_file_atomic(script, "set lib {" + options.lib + "}\nset netlist {" + options.netlist + "}\nset saif {" + options.saif + "}\nset scope {" +
                                scope + "}\nset top {" + netlist.module + "}\nsource {" + options.tcl + "}\n");
  fs::remove(log);
  std::string command = "'" + options.sta + "' -no_splash -no_init -exit '" + script + "' > '" + log + "' 2>&1 < /dev/null";
  int status = std::system(command.c_str());
  std::string text = fs::exists(log) ? read_file(log) : "";
  if (status != 0) fail(log, "OpenSTA failed (" + exit_text(status, options.sta) + "): " + last_lines(text, 5));

  // Check every driven pin of the SAIF
  auto result = check_readback(text, log, saif.drivers, saif.duration);
  std::cout << options.saif << ": OpenSTA annotated " << result.annotated << " of " << result.drivers
            << " driven pins from the SAIF; greatest duty difference " << g4(result.worst_duty_difference) << " (" << result.worst_pin
            << "), within the 0.0005 of its three printed decimals\n";
  return 0;
}

Command add_saif_check(CLI::App& husk) {
  auto options = std::make_shared<SaifCheckOptions>();
  auto* app = husk.add_subcommand("saif-check", "OpenSTA reads the SAIF back: every driven pin annotated with the reader's duty");
  app->add_option("--netlist", options->netlist)->required();
  app->add_option("--lib", options->lib)->required();
  app->add_option("--saif", options->saif)->required();
  app->add_option("--scope", options->scope, "dotted path of the design in the bench")->required();
  app->add_option("--pins", options->pins, "the reader's CSV")->required();
  app->add_option("--tcl", options->tcl, "read-back script")->default_val("tcl/saif_readback.tcl");
  app->add_option("--work", options->work, "run folder")->required();
  app->add_option("--sta", options->sta, "OpenSTA program")->capture_default_str();
  return bind(app, options, saif_check);
}

int mapped_check(const MappedOptions& options) {
  refuse_overlap({{"--netlist", options.netlist}, {"--lib", options.lib}}, {{"--report", options.report}});
  auto netlist = read_netlist(read_file(options.netlist), options.netlist);
  auto library = liberty::read(options.lib);
  auto header = liberty::read_header(library, options.lib);

  // Count the cells by kind; each must be one of the allowed
  std::set<std::string> allowed;
  for (auto& name : split_ws(options.allowed)) allowed.insert(options.prefix + name);
  std::map<std::string, int> kinds;
  for (auto& instance : netlist.instances) {
    if (!allowed.count(instance.cell))
      fail(options.netlist + ":" + std::to_string(instance.line), instance.name + " is a " + instance.cell + ", not one of the allowed cells");
    ++kinds[instance.cell];
  }
  if (netlist.instances.empty()) fail(options.netlist, "no instances");
  auto pin_directions = directions(library, netlist, options.lib, options.netlist);

  // Find the nets of the clock: the port, and each clock buffer's output
  std::string buffer = options.prefix + options.clock_buffer;
  auto buffer_cell = liberty::read_cell(library, buffer, options.lib);
  std::map<std::string, std::string> buffer_of;  // buffer output net -> buffer
  std::set<std::string> clock_nets{options.clock};
  for (int pass = 0; pass < 8; ++pass)
    for (auto& instance : netlist.instances) {
      if (instance.cell != buffer) continue;
      std::string in, out;
      for (auto& c : instance.pins) (pin_directions[buffer][c.pin] == "input" ? in : out) = c.net;
      if (clock_nets.count(in) && !buffer_of.count(out)) {
        buffer_of[out] = instance.name;
        clock_nets.insert(out);
      }
    }
  if (buffer_of.empty()) fail(options.netlist, "the clock " + options.clock + " reaches no " + buffer);

  // Sum each buffer's load; no register takes the clock port itself
  std::map<std::string, double> load_f;
  std::map<std::string, int> sinks;
  int registers = 0;
  for (auto& instance : netlist.instances)
    for (auto& c : instance.pins) {
      if (!clock_nets.count(c.net) || pin_directions[instance.cell][c.pin] != "input") continue;
      if (c.net == options.clock && instance.cell != buffer)
        fail(options.netlist + ":" + std::to_string(instance.line), instance.name + "/" + c.pin + " takes the clock port, not a " + buffer);
      if (c.net == options.clock) continue;
      double rise = liberty::pin_capacitance(library, header, instance.cell, c.pin, "rise", options.lib);
      double fall = liberty::pin_capacitance(library, header, instance.cell, c.pin, "fall", options.lib);
      load_f[c.net] += std::max(rise, fall);
      ++sinks[c.net];
      registers += instance.cell != buffer;
    }
  std::string out_pin = buffer_cell.outputs().at(0);
  auto limit = buffer_cell.pin(out_pin).max_capacitance;
  if (!limit) fail(options.lib, buffer + " pin " + out_pin + " has no max_capacitance");
  double limit_f = *limit * header.cap_unit_f;

  // Write the report
  std::ostringstream report;
  report << "| cell | count |\n|---|---:|\n";
  for (auto& [cell, count] : kinds) report << "| " << cell << " | " << count << " |\n";
  report << "\n| clock buffer | sinks | load (fF) | max_capacitance (fF) |\n|---|---:|---:|---:|\n";
  for (auto& [net, name] : buffer_of)
    report << "| " << name << " | " << sinks[net] << " | " << g4(load_f[net] * 1e15) << " | " << g4(limit_f * 1e15) << " |\n";
  if (!options.report.empty()) write_file_atomic(options.report, report.str());
  std::cout << options.netlist << ": " << netlist.instances.size() << " cells of " << kinds.size() << " kinds, " << registers
            << " clocked pins, " << buffer_of.size() << " clock buffers\n"
            << report.str();
  for (auto& [net, name] : buffer_of)
    if (load_f[net] > limit_f)
      fail(options.netlist, name + " drives " + g4(load_f[net] * 1e15) + " fF of clock pins, over its max_capacitance of " + g4(limit_f * 1e15) + " fF");
  return 0;
}

Command add_mapped_check(CLI::App& husk) {
  auto options = std::make_shared<MappedOptions>();
  auto* app = husk.add_subcommand("mapped-check", "A mapped netlist holds only the allowed cells; its clock buffers are within max_capacitance");
  app->add_option("--netlist", options->netlist)->required();
  app->add_option("--lib", options->lib)->required();
  app->add_option("--prefix", options->prefix, "cell name prefix of the kit")->required();
  app->add_option("--allowed", options->allowed, "cells without the prefix")->required();
  app->add_option("--clock", options->clock)->default_val("clk");
  app->add_option("--clock-buffer", options->clock_buffer)->default_val("clkbuf_8");
  app->add_option("--report", options->report, "Markdown cell counts");
  return bind(app, options, mapped_check);
}

}  // namespace husk::activity
