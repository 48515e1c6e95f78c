// Cell netlist commands
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::spice {

struct ExtractOptions {
  std::string cells = "cells/cells.toml";
  std::string kit, cell, tcl, out;
};

struct NetlistOptions {
  std::string cells = "cells/cells.toml";
  std::string kit, cell, magic, out_dir;
};

// Magic: a kit cell from the kit GDS, C-only parasitics, as OUT/CELL.magic.spice. A cell that
// the kit Liberty lacks, or a failed extraction, throws naming the kit file and the cell and
// leaves no folder behind.
int extract(const ExtractOptions& options);
Command add_extract(CLI::App& husk);

// The project's netlist of a cell and the same with every pMOS gate behind V<dev>_nbti. A kit
// file that is missing or lacks the cell throws, naming both, and nothing is written.
int netlist(const NetlistOptions& options);
Command add_netlist(CLI::App& husk);

}  // namespace husk::spice
