// Characterisation plan
#pragma once
#include <map>
#include <string>
#include <vector>

#include "liberty/cells.hpp"
#include "liberty/header.hpp"
#include "model/plan.hpp"
#include "spice/deck.hpp"
#include "spice/stress.hpp"
#include "stress/nbti.hpp"

namespace husk::model {

struct KitConfig {
  std::string name, prefix, liberty, gds, lef, ports;  // paths with $PDK_ROOT expanded
};

struct CellsConfig {
  std::string source, corner, models, process;
  std::map<std::string, KitConfig> kits;
  std::vector<std::string> cells;  // short names (inv_1)
  const KitConfig& kit(const std::string& name) const;  // an unknown kit throws, naming it
  std::string liberty_path(const std::string& kit) const;
  // The named cells in the order of cells.toml, or every cell for no names. A name that
  // cells.toml does not hold, or one given twice, throws naming it.
  std::vector<std::string> chosen(const std::vector<std::string>& names) const;
};
CellsConfig read_cells_config(const std::string& path);

// The base grid of a cell's tables. Slews run from 5 ps to 1.5 ns, geometric over `slews` points
// with one extra row in the top interval, and loads from 0.5 fF to the cell's max_capacitance,
// geometric over `loads` points. The defaults of 8 and 8 give the 9 x 8 grid, and the refinement
// adds lines where the bound between points needs them. Aged deltas are run on the whole grid,
// because the 4 x 4 sub-grid (slews 0, 3, 6, 8 and loads 0, 2, 5, 7) missed signoff's aged check
// on sky130hd nand2_1 rise transition by up to 14% at CI's stress K, above its own condition
// (error at most 0.2 of the bound).
struct Grid {
  std::vector<double> slews_s, loads_f;
};
Grid fresh_grid(double max_capacitance_f, int slews = 8, int loads = 8);

// Round to four significant digits, so the Liberty indices read as written by hand. The rounded
// value is the one simulated.
double round4(double v);

// An arc and one output edge, the unit that a session runs and a timing group's table holds.
struct ArcEdge {
  Arc arc;
  std::string out_edge, in_edge;  // rise / fall
  // True when the output edge ends a pMOS pull-up, whose delay never falls as alpha or age
  // rises. In a single-stage cell that is every output rise.
  bool pmos_driven = false;
  // Stress groups by the skip rule (model/groups.hpp): skipped ones have D_g = 0
  std::vector<std::string> active_groups, skipped_groups;
};

// The characterisation plan of a cell, which says what arcs, side states, slews, loads and
// stress points its one ngspice session runs. It is read from cells/cells.toml, the kit Liberty
// and the stress spec.
struct CellPlan {
  std::string kit, cell, full_name, output;
  liberty::Cell kit_cell;
  std::vector<ArcEdge> arcs;
  Grid grid;
  double max_capacitance_f = 0;
  std::vector<std::string> groups;  // stress groups (pMOS gate nets), netlist order; empty until assign_groups
};

// Plan a combinational single-output cell of the kit Liberty. Any other cell throws, naming it.
CellPlan plan_cell(const CellsConfig& config, const std::string& kit, const std::string& cell, const liberty::Group& library,
                   const liberty::Header& header);

// The stress points of a session, x = 0 (fresh) and then the ageing grid with x rising. Blocks
// are left empty for the caller.
std::vector<spice::DeckStress> stress_points(const stress::Spec& spec);

// The pin capacitance runs, each input in the first side state that sensitises it, rise and
// fall, at a middle slew and the smallest load.
struct CapPlan {
  std::vector<spice::DeckCap> caps;
  double slew_s = 0, load_f = 0;
};
CapPlan cap_plan(const CellPlan& plan);

// The session deck of a cell. Every arc edge with two or more active groups also runs each active
// group alone at every knot of the stress grid, on group_grid, for the per-group model.
spice::DeckPlan deck_plan(const CellPlan& plan, const liberty::Header& header, const stress::Spec& spec,
                          const std::string& models, const std::string& process, const std::string& netlist,
                          const std::vector<std::string>& ports, const std::vector<spice::NbtiSource>& sources,
                          const Grid& group_grid);

}  // namespace husk::model
