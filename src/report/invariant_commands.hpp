// Invariant checks
#pragma once
#include <string>
#include <vector>

#include "common/command.hpp"

namespace husk::report {

struct InvariantsOptions {
  std::string cells = "cells/cells.toml";
  std::string pending = "signoff/pending";
  std::string kit, spec, runs, listed, group_listed;
  std::vector<std::string> cells_only;
};

struct AlphaZeroOptions {
  std::string cells = "cells/cells.toml";
  std::string kit, spec, runs, lib, work;
  std::vector<std::string> cells_only;
};

// x = 0 is the fresh table, and delay never falls as x rises on pMOS-driven entries, whether every
// group's x rises together or one group's alone. Output falls through nMOS alone that age faster,
// and falls along one group's x, are listed, and each must have its pending row.
int invariants(const InvariantsOptions& options);
Command add_invariants(CLI::App& husk);

// Aged Liberty written at alpha 0 for every age, read back: equal to the written fresh one,
// table for table.
int alpha_zero_check(const AlphaZeroOptions& options);
Command add_alpha_zero_check(CLI::App& husk);

}  // namespace husk::report
