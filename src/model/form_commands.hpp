// Model form commands
#pragma once
#include <string>
#include <vector>

#include "common/command.hpp"

namespace husk::model {

struct ModelFormOptions {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/arc.sp";
  std::string cases = "tests/cases/model-form.toml";
  std::string held_out = "tests/cases/heldout.toml";
  std::string kit, cell, spec, netlist, out;
};

struct FormReportOptions {
  std::string cases = "tests/cases/model-form.toml";
  std::string spec, run;
  std::vector<std::string> in;  // form.csv of each kit and cell
  std::string out = "reports/model-form.md";
};

struct GroupGridOptions {
  std::string cells = "cells/cells.toml";
  std::string deck_template = "decks/arc.sp";
  std::string held_out = "tests/cases/heldout.toml";
  std::string kit, cell, spec, netlist, sub, whole, run;
  std::string out = "reports/group-grid.md";
};

// One ngspice session of a cell's cases, and form.csv with both forms beside each direct run.
int model_form(const ModelFormOptions& options);
Command add_model_form(CLI::App& husk);

// reports/model-form.md from every kit's and cell's form.csv
int model_form_report(const FormReportOptions& options);
Command add_model_form_report(CLI::App& husk);

// reports/group-grid.md from a default session and a --group-grid whole session of one cell
int group_grid_compare(const GroupGridOptions& options);
Command add_group_grid_compare(CLI::App& husk);

}  // namespace husk::model
