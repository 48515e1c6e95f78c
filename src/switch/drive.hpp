// Per-pMOS alpha of a netlist from its VCD
#pragma once
#include <cstdint>
#include <map>
#include <string>
#include <vector>

#include "activity/vcd.hpp"
#include "activity/verilog.hpp"
#include "switch/cell.hpp"

namespace husk::switch_level {

// A cell kind as the run sees it: its switch model and whether its Verilog model holds state,
// whose outputs then change one unit delay after their cause
struct CellKind {
  const Cell* model = nullptr;
  bool sequential = false;
};

struct DriveOptions {
  std::string scope, reset;   // as for the VCD reader; an empty reset opens the window at the first stamp
  std::string unit_delay;     // "1ns"; needed when a sequential cell is instantiated
  int passes = 16;            // most passes one event may take
};

// Alpha of one stress group of one instance over the window, times in ticks
struct GroupAlpha {
  std::string instance, cell, group;
  std::vector<std::string> devices;
  bool on_input = false;  // the gate net is an input pin of the cell
  std::string net;        // the netlist's net on that pin, when on_input
  std::int64_t t0 = 0, t1 = 0, tx = 0;

  double alpha() const { return static_cast<double>(t0) / static_cast<double>(t0 + t1); }
};

struct DriveResult {
  activity::VcdResult vcd;
  std::vector<GroupAlpha> groups;  // instance by instance in netlist order, each in its cell's group order
  std::int64_t stamps = 0;          // time stamps read
  std::int64_t instance_events = 0; // events settled, one per instance and stamp that changed its inputs
  std::int64_t outputs_checked = 0; // output values compared with the VCD
};

// Drive every instance with its pin waveforms from the VCD, event by event, and accumulate the
// time each pMOS gate net spends at 0, 1 and x over the window. Every output is compared with the
// VCD at the end of every stamp that changes it or the instance's inputs, a sequential cell's one
// unit delay later. A fight, an event that does not settle, a mismatch, a cell missing from
// cells, or an instance pin absent from the VCD throws, naming the cell, instance, pin or node,
// and time.
DriveResult drive(const activity::Netlist& netlist, const std::string& netlist_source, const std::map<std::string, CellKind>& cells,
                  const std::string& vcd_path, const DriveOptions& options);

// Every group whose gate net is an input pin must hold exactly that net's time at 0, 1 and x
// from the VCD reader. A difference throws naming the instance and pin.
void check_input_groups(const DriveResult& result, const std::string& source);

// One row per instance and stress group: instance,cell,group,devices,alpha,t0,t1,tx
std::string alpha_csv(const DriveResult& result);

}  // namespace husk::switch_level
