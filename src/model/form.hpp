// Model form against direct runs
#pragma once
#include <functional>
#include <map>
#include <optional>
#include <string>
#include <vector>

#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/heldout.hpp"
#include "spice/deck.hpp"
#include "spice/measure.hpp"
#include "stress/nbti.hpp"

namespace husk::model {

// A stress vector of the case file, either a held-out corner or an alpha per stress group at an
// age given as a fraction of H.
struct FormVector {
  std::string corner;                   // h1, h2, h3, or empty
  std::map<std::string, double> alpha;  // stress group: alpha
  double age_h = 0;
  std::string label() const;            // "h2", or "alpha A=0.1 B=1 at t/H 1"
};

// A (slew, load) point of an arc edge, on the listed kits or on every kit
struct FormPoint {
  double slew_s = 0, load_f = 0;
  std::vector<std::string> kits;
};

// An arc edge of a cell with its points and vectors, and where the case file gives it
struct FormEdge {
  std::string cell, related, out_edge, state;
  std::vector<FormPoint> points;
  std::vector<FormVector> vectors;
  std::string where;  // file:line
};

// tests/cases/model-form.toml. The kits every edge runs on, then one [[edge]] per arc edge:
//   kits = ["sky130hd", "sky130hdll"]
//   [[edge]]
//   cell = "o21ai_2"
//   related = "A1"
//   out_edge = "rise"
//   state = "A2=0&B1=1"
//   points = [{ slew_ps = 10, load_ff = 100, kits = ["sky130hd"] }, { slew_ps = 100, load_ff = 5 }]
//   vectors = [{ corner = "h1" }, { alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.75 }, age_h = 0.8 }]
struct FormCases {
  std::string source;
  std::vector<std::string> kits;
  std::vector<FormEdge> edges;

  // The cells in the order the file first names them
  std::vector<std::string> cells() const;
  // A cell's edges on a kit, each with the points of that kit. A kit the file does not list, or a
  // cell with no point on the kit, throws naming the file.
  std::vector<FormEdge> edges_of(const std::string& kit, const std::string& cell) const;
};

// A garbled file, a missing or unknown key, an alpha outside [0, 1], an age outside (0, 1], an
// unknown corner, a point that is not positive or a cell that known_cell refuses throws, naming
// the file and line.
FormCases parse_form_cases(const std::string& text, const std::string& source,
                           const std::function<bool(const std::string&)>& known_cell);
FormCases read_form_cases(const std::string& path, const std::function<bool(const std::string&)>& known_cell);

// A vector resolved on a cell: alpha, x and dvth for every stress group of the cell, and the group
// label its direct points carry in the session.
struct DirectVector {
  std::string label, point_group;
  double age_s = 0;
  std::map<std::string, double> alpha, x, dvth;
};

// Resolve a vector on a cell's stress groups. A vector or held-out entry that names another set
// of groups throws, naming where.
DirectVector resolve_vector(const FormVector& vector, size_t index, const std::vector<std::string>& groups,
                            const HeldOutList& held_out, const std::string& cell, const stress::Spec& spec,
                            const std::string& where);

// A case file edge on the cell's plan, with its vectors resolved
struct FormArc {
  const ArcEdge* edge = nullptr;
  FormEdge listed;
  std::vector<DirectVector> vectors;
};

// Find each listed edge in the plan and resolve its vectors. An arc edge the plan lacks, or a
// point off the plan's grid (slews from the first to the last, loads from the first to
// max_capacitance) throws, naming the case.
std::vector<FormArc> form_arcs(const CellPlan& plan, const std::vector<FormEdge>& edges, const HeldOutList& held_out,
                               const stress::Spec& spec);

// The session of a cell's cases, from its base deck plan with the stress lists replaced. Each
// listed arc edge runs, at exactly its listed points: fresh, D_all at every knot, each active
// group alone at every knot where two or more are active, both orders of the rays at every knot
// where exactly two are active, and one direct point per vector. Every other arc edge and the pin
// capacitances are dropped.
spice::DeckPlan form_deck(const spice::DeckPlan& base, const CellPlan& plan, const std::vector<FormArc>& arcs,
                          const stress::Spec& spec);

// The model of one arc edge at one point, from the session's points on a 1 x 1 grid, so the
// comparison holds no interpolation in slew and load. A missing point throws, naming it.
StateModel point_model(const CellPlan& plan, const FormArc& arc, double slew_s, double load_f,
                       const std::vector<spice::Point>& points, const stress::Spec& spec);

// A model value against the direct run. The bound is max(5% of |direct|, 2 ps), and fraction
// is the signed error over it.
struct FormError {
  double error_s = 0, error_pct = 0, bound_s = 0, fraction = 0;
};
FormError form_error(double model_s, double direct_s);
// Half the bound, the share that the chosen form must keep every case within
constexpr double form_limit = 0.5;
bool within_limit(const FormError& error);

// The forms in order of cost, the simplest first
const std::vector<Form>& forms();

// The two values a row compares
enum class Quantity { delay, slew };
const char* quantity_name(Quantity quantity);  // "delay", "slew"

// A direct run and the three forms of one quantity
struct FormValues {
  double direct_s = 0, anchored_s = 0, equivalent_s = 0, pairwise_s = 0;
  double model_s(Form form) const;
  FormError error(Form form) const { return form_error(model_s(form), direct_s); }
};

// One direct run beside the three forms, for the delay and the output slew
struct FormRow {
  std::string kit, cell, arc, out_edge, state, vector;
  double slew_s = 0, load_f = 0;
  std::string x;  // active groups' x by name, "A1=0.3 A2=0.9"
  FormValues delay, slew;
  const FormValues& values(Quantity quantity) const { return quantity == Quantity::delay ? delay : slew; }
  FormError error(Form form, Quantity quantity) const { return values(quantity).error(form); }
  size_t active_groups() const;  // the names in x
  std::string key() const;       // everything but the values
};

// Every row of a cell's cases from its session's points
std::vector<FormRow> form_rows(const CellPlan& plan, const std::vector<FormArc>& arcs,
                               const std::vector<spice::Point>& points, const stress::Spec& spec);

std::string form_csv(const std::vector<FormRow>& rows);
// A garbled row or number, or another header, throws naming the file and line.
std::vector<FormRow> read_form_csv(const std::string& path);

// The rows in the case file's order, kit by kit. A row that no case asks for, a row given twice,
// or a case with no row throws, naming the case file.
std::vector<FormRow> rows_in_case_order(const FormCases& cases, const std::vector<FormRow>& rows);

// The row of largest |fraction| of a form and quantity, the first of equal ones. No rows throws.
const FormRow& worst_row(const std::vector<FormRow>& rows, Form form, Quantity quantity);

// The simplest form that keeps every row within half the bound in delay and in slew: anchored,
// equivalent, then pairwise. None gives nothing. No rows throws.
std::optional<Form> chosen_form(const std::vector<FormRow>& rows);

}  // namespace husk::model
