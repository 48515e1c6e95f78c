// Ramp check
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::report {

struct RampOptions {
  std::string cells = "cells/cells.toml";
  std::string lib, deck, netlist, work;
};

// Second computation: one Liberty entry on the grid against a hand deck that drives the
// header's ramp, with the derate left out and applied twice beside it.
int ramp_check(const RampOptions& options);
Command add_ramp_check(CLI::App& husk);

}  // namespace husk::report
