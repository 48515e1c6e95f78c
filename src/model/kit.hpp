// Kit files of a run
#pragma once
#include <string>

#include "liberty/header.hpp"
#include "liberty/parser.hpp"
#include "model/characterise.hpp"
#include "spice/subckt.hpp"

namespace husk::model {

// The cell list and one kit's Liberty with its header.
struct Kit {
  CellsConfig config;
  liberty::Group library;
  liberty::Header header;
};

// Read cells.toml and the named kit's Liberty; a missing file throws, naming it.
Kit open_kit(const std::string& cells_path, const std::string& kit);

// The kit's name of a cell (sky130_fd_sc_hd__inv_1 for inv_1).
std::string full_name(const CellsConfig& config, const std::string& kit, const std::string& cell);

// The one subcircuit of a SPICE file with this name; a missing file or cell throws.
spice::Subckt read_netlist(const std::string& path, const std::string& cell);

// The folder of a file path, "." for a bare name.
std::string folder_of(const std::string& path);

}  // namespace husk::model
