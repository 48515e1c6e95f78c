// Transition check
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::report {

struct TransitionOptions {
  std::string cells = "cells/cells.toml";
  std::string deck, values, lib, netlist, work, write_values;
};

// A timing group's transition table against the direct run of its slowest side state, at the
// entries of a hand deck that runs every side state. The runs must also agree with their
// committed record, unless --write-values writes it afresh.
int transition_check(const TransitionOptions& options);
Command add_transition_check(CLI::App& husk);

}  // namespace husk::report
