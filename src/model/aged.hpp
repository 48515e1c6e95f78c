// Aged arc model
#pragma once
#include <map>
#include <string>
#include <vector>

#include "model/characterise.hpp"
#include "model/table.hpp"
#include "spice/measure.hpp"

namespace husk::model {

// x per stress group (pMOS gate net)
using StressVector = std::map<std::string, double>;

// How the per-group deltas combine away from uniform stress. Anchored adds to D_all at the mean x
// of the active groups each group's own D_g(x_g) - D_g(x_mean). Equivalent takes D_all at the
// mean x of the active groups weighted by |D_g| at the top knot at that slew and load. Pairwise,
// for two active groups, adds each group's own line D_g(x_g) and their interaction, which is
// measured on the lines through the origin of their plane (the rays at 1/3 and 2/3 and D_all, less
// both groups' own lines there) at the higher group's x, and interpolated in the ratio of the
// lower x to the higher from 0 at ratio 0; three or more active groups take the anchored form.
enum class Form { anchored, equivalent, pairwise };
const char* form_name(Form form);

// The form that every written library, held-out corner and invariant uses, chosen by the direct
// runs of reports/model-form.md
constexpr Form library_form = Form::pairwise;

// A line of one state's stress space measured on the group grid: group alone (low empty), or a ray
// with group at x and low at ratio times x; every other pMOS fresh. Between the group grid's
// points it follows D_all's bend, as line_knots says.
struct GroupDelta {
  std::string group;
  std::vector<Table> delay, slew;  // measured delta, one per x of the state's xs, on the group grid
  std::string low;
  double ratio = 0;
};

// A line's delta at each knot at (slew, load): at the two slews of the group grid's cell that
// holds the point, straight in load plus a factor times D_all's bend there (D_all being measured on
// the whole grid), then straight in slew. One-point axes are held constant.
std::vector<double> line_knots(const std::vector<Table>& all, const std::vector<Table>& line, double slew, double load);

// The aged arc model. For a timing group, side state s, slew S, load C and stress coordinate x,
//   d(S, C, x) = max over s of [ fresh_s(S, C) + D_s(S, C, x) ].
// D is measured on the whole grid at the stress grid's x and kept signed. It is bilinear in
// (S, C) and a monotone piecewise cubic in x through D(0) = 0. At uniform stress D is D_all,
// measured with every pMOS shifted together; away from it the per-group deltas enter by Form.
struct StateModel {
  std::string state;
  std::map<std::string, bool> side;
  Table fresh_delay, fresh_slew;            // full grid
  std::vector<double> xs;                   // the stress grid's x, rising
  std::vector<Table> aged_delay, aged_slew; // D_all on the grid, one table per x
  std::vector<std::string> active, skipped; // stress groups by the skip rule
  std::vector<GroupDelta> groups;           // one per active group where two or more are active
  std::vector<GroupDelta> rays;             // both orders at each ratio where exactly two are active

  double delay(double slew, double load, double x) const;
  double slew(double slew, double load, double x) const;

  // At a stress vector. A vector that lacks an active group throws; skipped groups are ignored.
  // Where every active group has one x, the value is the uniform one bit for bit.
  double delay(double slew, double load, const StressVector& x, Form form = library_form) const;
  double slew(double slew, double load, const StressVector& x, Form form = library_form) const;
  double x_active(const StressVector& x) const;  // mean over the active groups
};

struct ArcEdgeModel {
  std::string related_pin, pin, sense, out_edge;
  bool pmos_driven = false;
  std::vector<StateModel> states;

  // The timing group's tables at x on the full grid. Each point takes the largest delay and the
  // largest transition over the side states, each on its own, so that no transition rests on
  // which state the model ranks slowest.
  void tables(double x, Table& delay, Table& slew) const;
  // Delay of the slowest state at (slew, load, x), and the index of that state.
  double worst_delay(double slew, double load, double x, size_t* state = nullptr) const;
  // The largest transition over the states at (slew, load, x).
  double worst_slew(double slew, double load, double x) const;

  // The same at a stress vector
  void tables(const StressVector& x, Table& delay, Table& slew, Form form = library_form) const;
  double worst_delay(double slew, double load, const StressVector& x, size_t* state = nullptr,
                     Form form = library_form) const;
  double worst_slew(double slew, double load, const StressVector& x, Form form = library_form) const;
};

struct CellModel {
  std::string kit, cell, full_name, output;
  Grid grid;
  std::vector<ArcEdgeModel> arcs;
  std::map<std::string, std::pair<double, double>> pin_cap_f;  // pin: (rise, fall)
  const ArcEdgeModel& arc(const std::string& related, const std::string& out_edge, const std::string& sense) const;
};

// The point of a session that an arc edge has at a stress point, slew and load, with no measured
// values, as Point::key() names it.
spice::Point point_of(const ArcEdge& a, double alpha, double age_s, double slew_s, double load_f,
                      const std::string& group = "all");

// The grid of a session's points, which is every slew and load of its fresh points. A line of the
// plan's base grid that is missing throws.
Grid grid_of_points(const CellPlan& plan, const std::vector<spice::Point>& points);

// Build the model from a session's points, on the grid they hold, with the plan's active and
// skipped groups (assign_groups). A point the plan expects and the session lacks, or a point off
// that grid, throws naming the arc, state and point.
CellModel build_model(const CellPlan& plan, const std::vector<spice::Point>& points,
                      const std::vector<spice::PinCap>& caps, const stress::Spec& spec);

}  // namespace husk::model
