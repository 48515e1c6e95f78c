// Switch-level subcommands
#pragma once
#include <string>
#include <vector>

#include "common/command.hpp"

namespace husk::switch_level {

struct PmosAlphaOptions {
  std::string cells = "cells/cells.toml";
  std::string kit, netlist, lib, netlists, vcd, scope, reset, unit_delay, alpha, summary;
  std::vector<std::string> window;
  int passes = 16;
};

struct SwitchCaseOptions {
  std::string cells = "cells/cells.toml";
  std::string kit, netlists, lib;
  std::vector<std::string> cases;
  int passes = 16;
};

// Each pMOS gate net's alpha on every instance of a mapped netlist, from its VCD
int pmos_alpha(const PmosAlphaOptions& options);
Command add_pmos_alpha(CLI::App& husk);

// Cells driven by hand-written VCD cases, against hand values; every case runs, and any failure fails
int switch_case(const SwitchCaseOptions& options);
Command add_switch_case(CLI::App& husk);

}  // namespace husk::switch_level
