// Ageing checks against ngspice
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::report {

struct VthOptions {
  std::string cells = "cells/cells.toml";
  std::string kit, cell, spec, netlist, deck_template, work;
};

struct SampleOptions {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/arc.sp";
  std::string kit, cell, spec, netlist, work, related, edge;
  int slew_index = 0, load_index = 0;
};

struct StressCheckOptions {
  std::string cells = "cells/cells.toml";
  std::string pending = "signoff/pending";
  std::string kit, spec, report, model, listed, heldout;
};

// Second simulation: the threshold of one aged pMOS (constant current) against K alpha t^(1/4),
// at two (alpha, age) pairs.
int vth_check(const VthOptions& options);
Command add_vth_check(CLI::App& husk);

// One arc point fresh and at x = 1, from a stressed netlist made here: aged minus fresh against
// twice the bound.
int stress_sample(const SampleOptions& options);
Command add_stress_sample(CLI::App& husk);

// The stress case at every delay point that signoff's aged-corner and held-out items report, the
// held-out ones at each cell's own stress vector.
int stress_check(const StressCheckOptions& options);
Command add_stress_check(CLI::App& husk);

}  // namespace husk::report
