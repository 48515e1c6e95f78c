// The subcommands of husk, each one stage of the flow.
#pragma once
#include <string>
#include <vector>

namespace husk::app {

struct Options {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/arc.sp";
  std::string kit, cell, spec, input, out, netlists, listed, related, edge, design, lib;
  std::string pending = "signoff/pending";
  std::vector<std::string> only_cells;
  std::string pin_cap_template = "decks/pin_cap.sp";
  int slew_index = 0, load_index = 0;
  // base grid and refinement; the defaults are the product's, others serve measurements
  int grid_slews = 8, grid_loads = 8;
  double split_fraction = 0.5;
  int refine_passes = 4, refine_lines = 8;
};

int extract(const Options& o);
int netlist(const Options& o);
int deck(const Options& o);
int session(const Options& o);
int library(const Options& o);
int alpha_zero_check(const Options& o);
int vth_check(const Options& o);
int stress_sample(const Options& o);
int stress_check(const Options& o);
int map_check(const Options& o);
int invariants(const Options& o);
int ramp_check(const Options& o);
int pending_check(const Options& o);
int pin_cap_check(const Options& o);

}  // namespace husk::app
