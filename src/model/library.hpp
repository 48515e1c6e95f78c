// Liberty from the cell models
#pragma once
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "common/command.hpp"
#include "liberty/writer.hpp"
#include "model/aged.hpp"
#include "model/heldout.hpp"
#include "model/kit.hpp"
#include "stress/nbti.hpp"

namespace husk::model {

// A cell as built from its session: the plan, the model, the area and the timing groups
// (related pin, sense) left out for a miss between points.
struct BuiltCell {
  CellPlan plan;
  CellModel model;
  double area = 0;
  std::set<std::pair<std::string, std::string>> left_out;
};

// A cell's model from its session folder. groups.csv is read first, then points.csv and caps.csv.
// A missing or garbled file throws, naming it.
CellModel read_session_model(CellPlan& plan, const std::string& folder, const stress::Spec& spec);

// Build a cell from RUNS/CELL (points.csv, caps.csv, session.json) and its LEF area.
BuiltCell build_cell(const Kit& kit, const std::string& kit_name, const std::string& runs, const stress::Spec& spec,
                     const std::string& cell, const std::string& lef_text);

// One library of the kit: fresh where age_fraction is 0, else aged at uniform alpha.
liberty::OutLibrary compose_library(const Kit& kit, const KitConfig& kit_config, const stress::Spec& spec,
                                    const std::vector<BuiltCell>& cells, double alpha, double age_fraction,
                                    const std::string& run_words);

// One held-out library of the kit (corner h1, h2 or h3): each cell's tables from the model at
// its own stress vector from the list, in the library form. Cells named in left_out (short names)
// are not written.
liberty::OutLibrary compose_held_out_library(const liberty::Header& header, const KitConfig& kit_config,
                                             const stress::Spec& spec, const std::vector<BuiltCell>& cells,
                                             const HeldOutList& list, const std::string& corner,
                                             const std::set<std::string>& left_out, const std::string& run_words);

struct LibraryOptions {
  std::string cells = "cells/cells.toml";
  std::string pending = "signoff/pending";
  std::string kit, spec, runs, netlists, out, heldout;
  std::vector<std::string> cells_only;
};

// Fresh, aged and held-out Liberty, their netlists, the model store and the ageing report of a
// kit. A timing group left out for a miss between points that has no pending row fails the run.
int library(const LibraryOptions& options);
Command add_library(CLI::App& husk);

}  // namespace husk::model
