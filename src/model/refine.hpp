// Grid refinement between table points
#pragma once
#include <functional>
#include <set>
#include <string>
#include <vector>

#include "model/characterise.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"

namespace husk::model {

// The bound between points against a direct run, max(5%, 2 ps) of the simulated value.
double between_bound_s(double simulated_s);

struct RefinePolicy {
  double split_fraction = 0.5;  // a grid cell whose centre misses by more than this share of the bound is split
  int passes = 4;               // checks of grid-cell centres, the first included
  int lines = 8;                // slew rows and load columns added to a cell's grid, at most
};

// One table judged at one point off the grid, its bilinear value against the simulation.
struct Judged {
  std::string table;  // "A1->Y rise A2=0&B1=1 delay", or "B1->Y rise negative_unate group slew" for a timing group
  std::string related_pin, pin, out_edge, sense, state;  // state "group" for a timing group's table
  std::string quantity;                                   // delay or slew
  double x = 0, slew_s = 0, load_f = 0;
  double table_s = 0, simulated_s = 0;
  double fraction = 0;  // |table - simulated| over the bound
  double error_pct() const;
};

// Judge every table of the cell at stress x at every probe point of that x. The tables are the
// delay and slew of each (arc, side state, edge), and of each timing group of two or more side
// states (the largest delay and the largest slew over its states). A probe point that lacks an arc, or a
// value that is not finite, throws naming the point.
std::vector<Judged> judge(const CellPlan& plan, const Grid& grid, const std::vector<spice::Point>& grid_points,
                          const std::vector<spice::Point>& probes, double alpha, double age_s, double x);

// The midpoint of an interval, rounded as the grid is. An interval too narrow to hold a rounded
// midpoint throws.
double midpoint(double low, double high);

enum class Axis { slew, load };
// The axis whose edge midpoints miss more. A tie splits the slew axis.
Axis worse_axis(double slew_edges, double load_edges);

// A grid cell (slew interval i, load interval j) whose centre missed by more than the split fraction.
struct Flagged {
  size_t i = 0, j = 0;
  double centre = 0;                  // worst fraction at the centre
  double slew_edges = 0, load_edges = 0;  // worst fraction at the edge midpoints, for the tables that flagged it
};

struct Split {
  Axis axis = Axis::slew;
  size_t interval = 0;
  double fraction = 0;  // the worst centre among the cells that asked for it
};

// The intervals to split. Each flagged cell asks for its worse axis, and the requests with the
// worst centres come first, at most `lines`.
std::vector<Split> choose_splits(const std::vector<Flagged>& flagged, int lines);

struct PassRecord {
  int pass = 0;
  size_t slews = 0, loads = 0;  // the grid checked
  size_t checked = 0, flagged = 0;
  Judged worst;
  std::vector<Split> splits;
};

struct RefineResult {
  Grid grid;
  std::vector<spice::Point> points;  // the refined grid's, at every stress point
  std::vector<spice::Point> probes;  // centres and edge midpoints, fresh and at the largest x
  std::vector<PassRecord> passes;
  Judged worst_before, worst_after;
  std::vector<Judged> misses;        // the worst point of each table still over the bound
  size_t base_points = 0, line_points = 0;
};

// Runs a set of stress points (each with its blocks of slews and loads) for every arc of the
// plan and returns their points. The step names the run ("centres-1", "edges-1", "lines-1").
using Simulate = std::function<std::vector<spice::Point>(const std::string& step,
                                                         const std::vector<spice::DeckStress>& stress)>;

// The centres of every grid cell, as one block.
spice::DeckBlock centres_block(const Grid& grid);

// Check the centre of every grid cell fresh and at the largest x, split where a centre misses by
// more than the split fraction (in the axis whose edge midpoints miss more), run the new grid
// lines at every stress point and check the new cells, until nothing is flagged or the policy's
// passes or lines run out. The base holds the plan's grid at every stress point and any centres
// that the base session ran beside it, which are not run again.
RefineResult refine(const CellPlan& plan, const std::vector<spice::DeckStress>& stress,
                    const std::vector<spice::Point>& base, const RefinePolicy& policy, const Simulate& simulate);

// The tables still over the bound, as husk session records them in session.json ("misses") and
// husk library reads them back. A missing list or a garbled entry throws, naming the file.
std::string judged_json(const Judged& j);
std::vector<Judged> read_misses(const std::string& session_json_text, const std::string& where);

// The pending row of a timing group left out of the library for a miss between points.
std::string between_points_key(const std::string& kit, const std::string& cell, const Judged& miss);

}  // namespace husk::model
