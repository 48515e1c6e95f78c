// Session commands
#pragma once
#include <string>

#include "common/command.hpp"

namespace husk::model {

// The base grid is the product's at 8 and 8; other sizes serve grid measurements.
struct DeckOptions {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/arc.sp";
  std::string kit, cell, spec, netlist, out;
  int grid_slews = 8, grid_loads = 8;
  std::string group_grid = "whole";
};

struct SessionOptions {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/arc.sp";
  std::string kit, cell, deck, spec, netlist;
  int grid_slews = 8, grid_loads = 8;
  std::string group_grid = "whole";
  double split_fraction = 0.5;
  int passes = 4, lines = 8;
};

// A cell's session deck from decks/arc.sp, rewritten only when its text changes.
int deck(const DeckOptions& options);
Command add_deck(CLI::App& husk);

// The session: the base deck, then the refinement between grid points, fresh and at the
// largest x. Writes points.csv, caps.csv, probes.csv, refine.csv and session.json beside the deck.
int session(const SessionOptions& options);
Command add_session(CLI::App& husk);

}  // namespace husk::model
