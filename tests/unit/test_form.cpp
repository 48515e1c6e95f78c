// Model form tests
#include <gtest/gtest.h>

#include <cmath>
#include <string>
#include <tuple>
#include <vector>

#include "model/form.hpp"
#include "model/group_compare.hpp"
#include "stress/spec.hpp"
#include "support.hpp"

using husk::model::chosen_form;
using husk::model::Form;
using husk::model::form_error;
using husk::model::FormRow;
using husk::model::parse_form_cases;
using husk::model::StateModel;
using husk::model::Table;
using husk::model::worst_row;
using husk_test::error_of;

namespace {

constexpr double ps = 1e-12, ff = 1e-15;

bool known(const std::string& cell) { return cell == "o21ai_2" || cell == "nand2_1"; }

// A case file of a made-up kit with one edge, the text before and after its state line
const std::string head = "kits = [\"nokit\"]\n\n[[edge]]\ncell = \"o21ai_2\"\nrelated = \"A1\"\nout_edge = \"rise\"\n";
const std::string state_line = "state = \"A2=0&B1=1\"\n";
const std::string tail =
    "points = [{ slew_ps = 10, load_ff = 100 }, { slew_ps = 100, load_ff = 5 }]\n"
    "vectors = [{ corner = \"h3\" }, { alpha = { A1 = 0.5, A2 = 1.0, B1 = 0.75 }, age_h = 0.8 }]\n";

husk::stress::Spec ci_spec() {
  return husk::stress::parse_spec("name = \"nokit-ci\"\nsupply_v = 1.8\ntemperature_c = 25\nhorizon_years = 10\n"
                                  "dvth_horizon_v = 0.5\nages_of_horizon = [0.5, 1.0]\noutput_alpha = 0.5\n",
                                  "nokit.toml");
}

// One 1 x 1 table at 20 ps and 10 fF
Table one(double value) {
  Table table({20 * ps}, {10 * ff});
  table.values(0, 0) = value;
  return table;
}

// Two active groups, every delta linear in x, so the piecewise cubic through the knots is the
// line itself: fresh 100 ps, D_all 50 ps x, D_A 20 ps x, D_B 40 ps x, C skipped.
StateModel linear_model() {
  StateModel model;
  model.state = "C=1";
  model.fresh_delay = one(100 * ps);
  model.fresh_slew = one(80 * ps);
  model.xs = {0.24, 0.4, 0.6, 0.8, 1.0};
  model.active = {"A", "B"};
  model.skipped = {"C"};
  husk::model::GroupDelta a{"A", {}, {}, "", 0.0}, b{"B", {}, {}, "", 0.0};
  for (double x : model.xs) {
    model.aged_delay.push_back(one(50 * ps * x));
    model.aged_slew.push_back(one(60 * ps * x));
    a.delay.push_back(one(20 * ps * x));
    a.slew.push_back(one(25 * ps * x));
    b.delay.push_back(one(40 * ps * x));
    b.slew.push_back(one(45 * ps * x));
  }
  model.groups = {a, b};
  return model;
}

FormRow row_of(const std::string& vector, double direct_ps, double anchored_ps, double equivalent_ps) {
  FormRow row;
  row.kit = "nokit";
  row.cell = "o21ai_2";
  row.arc = "A1->Y";
  row.out_edge = "rise";
  row.state = "A2=0&B1=1";
  row.slew_s = 10 * ps;
  row.load_f = 100 * ff;
  row.vector = vector;
  row.direct_s = direct_ps * ps;
  row.anchored_s = anchored_ps * ps;
  row.equivalent_s = equivalent_ps * ps;
  return row;
}

}  // namespace

TEST(FormCases, GoodFileReads) {
  auto cases = parse_form_cases(head + state_line + tail, "nokit-form.toml", known);
  ASSERT_EQ(cases.edges.size(), 1u);
  const auto& edge = cases.edges[0];
  EXPECT_EQ(edge.state, "A2=0&B1=1");
  ASSERT_EQ(edge.points.size(), 2u);
  EXPECT_EQ(edge.points[0].slew_s, 1e-11);
  EXPECT_EQ(edge.points[0].load_f, 1e-13);
  ASSERT_EQ(edge.vectors.size(), 2u);
  EXPECT_EQ(edge.vectors[0].label(), "h3");
  EXPECT_EQ(edge.vectors[1].label(), "alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8");
  EXPECT_EQ(cases.edges_of("nokit", "o21ai_2").size(), 1u);
}

TEST(FormCases, MissingKeyFailsNamingTheFile) {
  auto message = error_of([] { parse_form_cases(head + tail, "nokit-form.toml", known); });
  EXPECT_NE(message.find("nokit-form.toml:3"), std::string::npos) << message;
  EXPECT_NE(message.find("missing key state"), std::string::npos) << message;
}

TEST(FormCases, GarbledAlphaFailsNamingTheFile) {
  for (std::string alpha : {"\"half\"", "1.5", "-0.1", "true"}) {
    std::string text = head + state_line + "points = [{ slew_ps = 10, load_ff = 100 }]\n" +
                       "vectors = [{ alpha = { A1 = " + alpha + ", A2 = 1.0, B1 = 0.75 }, age_h = 0.8 }]\n";
    auto message = error_of([&] { parse_form_cases(text, "nokit-form.toml", known); });
    EXPECT_NE(message.find("nokit-form.toml:9"), std::string::npos) << alpha << ": " << message;
    EXPECT_NE(message.find("alpha of A1"), std::string::npos) << alpha << ": " << message;
  }
}

TEST(FormCases, UnknownCellFailsNamingTheFile) {
  std::string text = head + state_line + tail;
  text.replace(text.find("o21ai_2"), 7, "nand9_1");
  auto message = error_of([&] { parse_form_cases(text, "nokit-form.toml", known); });
  EXPECT_NE(message.find("nokit-form.toml:4"), std::string::npos) << message;
  EXPECT_NE(message.find("unknown cell nand9_1"), std::string::npos) << message;
}

TEST(FormCases, UnknownCornerAndPointOffItsKitFail) {
  auto corner = head + state_line + "points = [{ slew_ps = 10, load_ff = 100 }]\nvectors = [{ corner = \"h4\" }]\n";
  auto message = error_of([&] { parse_form_cases(corner, "nokit-form.toml", known); });
  EXPECT_NE(message.find("nokit-form.toml:9: no held-out corner h4"), std::string::npos) << message;

  auto kit = head + state_line + "points = [{ slew_ps = 10, load_ff = 100, kits = [\"nokit2\"] }]\nvectors = [{ corner = \"h1\" }]\n";
  message = error_of([&] { parse_form_cases(kit, "nokit-form.toml", known); });
  EXPECT_NE(message.find("kit nokit2 is not in the file's kits"), std::string::npos) << message;
}

TEST(FormModel, HandWorkedFormsAtAVector) {
  auto model = linear_model();
  husk::model::StressVector x{{"A", 0.2}, {"B", 1.0}, {"C", 0.0}};

  // Anchored: 100 + 50 (0.6) + 20 (0.2 - 0.6) + 40 (1.0 - 0.6) = 138 ps
  EXPECT_NEAR(model.delay(20 * ps, 10 * ff, x, Form::anchored), 138 * ps, 1e-9 * ps);
  // Equivalent: x_eq = (20 (0.2) + 40 (1.0)) / 60 = 11/15, so 100 + 50 (11/15) ps
  EXPECT_NEAR(model.delay(20 * ps, 10 * ff, x, Form::equivalent), (100 + 50.0 * 11 / 15) * ps, 1e-9 * ps);
}

TEST(FormModel, ErrorJustPastAndJustUnderHalfTheBound) {
  auto model = linear_model();
  husk::model::StressVector x{{"A", 0.2}, {"B", 1.0}, {"C", 0.0}};
  double anchored = model.delay(20 * ps, 10 * ff, x, Form::anchored);

  // 138 ps against 134.60 ps: 3.40 ps over 6.730 ps is 0.5052
  auto past = form_error(anchored, 134.60 * ps);
  EXPECT_NEAR(past.error_s, 3.40 * ps, 1e-9 * ps);
  EXPECT_NEAR(past.error_pct, 100 * 3.40 / 134.60, 1e-9);
  EXPECT_NEAR(past.bound_s, 6.730 * ps, 1e-9 * ps);
  EXPECT_NEAR(past.fraction, 3.40 / 6.730, 1e-9);
  EXPECT_FALSE(husk::model::within_limit(past));

  // 138 ps against 134.65 ps: 3.35 ps over 6.7325 ps is 0.4976
  auto under = form_error(anchored, 134.65 * ps);
  EXPECT_NEAR(under.fraction, 3.35 / 6.7325, 1e-9);
  EXPECT_TRUE(husk::model::within_limit(under));

  // A model below the direct run gives a negative share, judged by its size
  auto below = form_error(131.30 * ps, 138 * ps);
  EXPECT_NEAR(below.fraction, -6.70 / 6.9, 1e-9);
  EXPECT_FALSE(husk::model::within_limit(below));
}

TEST(FormModel, TwoPicosecondFloorOfTheBound) {
  // 5% of 30 ps is 1.5 ps, so the bound is 2 ps: 1.01 ps is past half of it, 0.99 ps under
  auto past = form_error(31.01 * ps, 30 * ps);
  EXPECT_DOUBLE_EQ(past.bound_s, 2 * ps);
  EXPECT_NEAR(past.fraction, 0.505, 1e-9);
  EXPECT_FALSE(husk::model::within_limit(past));
  auto under = form_error(30.99 * ps, 30 * ps);
  EXPECT_NEAR(under.fraction, 0.495, 1e-9);
  EXPECT_TRUE(husk::model::within_limit(under));
}

TEST(FormModel, ZeroDirectDelayCannotBeCompared) {
  auto message = error_of([] { form_error(1 * ps, 0); });
  EXPECT_NE(message.find("cannot be compared"), std::string::npos) << message;
}

TEST(FormPick, WorstRowInBothOrders) {
  // Anchored: -0.60 on h1 against +0.40 on h2 (100 ps direct, 5 ps bound); equivalent the other way
  auto low = row_of("h1", 100, 97, 101);
  auto high = row_of("h2", 100, 102, 96.5);
  for (auto rows : {std::vector<FormRow>{low, high}, std::vector<FormRow>{high, low}}) {
    EXPECT_EQ(worst_row(rows, Form::anchored).vector, "h1");
    EXPECT_EQ(worst_row(rows, Form::equivalent).vector, "h2");
  }
  auto message = error_of([] { worst_row({}, Form::anchored); });
  EXPECT_NE(message.find("no rows"), std::string::npos) << message;
}

TEST(FormPick, SimplestFormWithinHalfTheBound) {
  // Both within: anchored. Anchored past, equivalent within: equivalent. Both past: neither.
  auto both = std::vector<FormRow>{row_of("h1", 100, 102, 101), row_of("h2", 100, 98, 99)};
  EXPECT_EQ(chosen_form(both), Form::anchored);
  for (auto rows : {std::vector<FormRow>{row_of("h1", 100, 102.6, 101), row_of("h2", 100, 98, 99)},
                    std::vector<FormRow>{row_of("h2", 100, 98, 99), row_of("h1", 100, 102.6, 101)}})
    EXPECT_EQ(chosen_form(rows), Form::equivalent);
  auto neither = std::vector<FormRow>{row_of("h1", 100, 102.6, 101), row_of("h2", 100, 98, 97.4)};
  EXPECT_FALSE(chosen_form(neither).has_value());
}

TEST(FormPick, RowsMissingOrUnaskedFail) {
  auto cases = parse_form_cases(head + state_line + tail, "nokit-form.toml", known);
  std::vector<FormRow> rows;
  for (double slew : {10.0, 100.0})
    for (std::string vector : {"h3", "alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8"}) {
      auto row = row_of(vector, 100, 101, 101);
      row.slew_s = slew / 1e12;
      row.load_f = (slew == 10 ? 100 : 5) / 1e15;
      rows.push_back(row);
    }
  EXPECT_EQ(husk::model::rows_in_case_order(cases, rows).size(), 4u);

  // Drop one, then add one that no case asks for
  auto fewer = rows;
  fewer.pop_back();
  auto message = error_of([&] { husk::model::rows_in_case_order(cases, fewer); });
  EXPECT_NE(message.find("nokit-form.toml:3: no run gives case"), std::string::npos) << message;
  auto more = rows;
  more.push_back(row_of("h2", 100, 101, 101));
  message = error_of([&] { husk::model::rows_in_case_order(cases, more); });
  EXPECT_NE(message.find("nokit-form.toml: no case asks for"), std::string::npos) << message;
}

TEST(FormPoints, MissingDirectPointFailsNamingIt) {
  // A plan with one arc edge of two active groups, and a session that lacks its direct point
  husk::model::CellPlan plan;
  plan.kit = "nokit";
  plan.cell = "nand2_1";
  plan.full_name = "nokit__nand2_1";
  plan.output = "Y";
  plan.groups = {"A", "B"};
  husk::model::ArcEdge edge;
  edge.arc.related_pin = "A";
  edge.arc.pin = "Y";
  edge.arc.sense = husk::model::Sense::negative_unate;
  edge.arc.state.values = {{"B", true}};
  edge.out_edge = "rise";
  edge.in_edge = "fall";
  edge.active_groups = {"A", "B"};
  plan.arcs = {edge};
  auto spec = ci_spec();

  husk::model::FormArc arc;
  arc.edge = &plan.arcs[0];
  arc.listed.points = {{20 * ps, 10 * ff, {}}};
  husk::model::FormVector vector;
  vector.alpha = {{"A", 0.2}, {"B", 1.0}};
  vector.age_h = 1.0;
  husk::model::HeldOutList none;
  arc.vectors = {husk::model::resolve_vector(vector, 0, plan.groups, none, "nand2_1", spec, "nokit-form.toml:3")};

  // Give every model point, each delay 10 ps above fresh per knot
  std::vector<husk::spice::Point> points;
  auto knots = husk::model::stress_points(spec);
  for (std::string group : {"all", "A", "B"})
    for (size_t k = group == "all" ? 0 : 1; k < knots.size(); ++k) {
      auto point = husk::model::point_of(plan.arcs[0], knots[k].alpha, knots[k].age_s, 20 * ps, 10 * ff, group);
      point.delay_s = (100 + 10.0 * k) * ps;
      point.slew_out_s = 80 * ps;
      points.push_back(point);
    }
  auto message = error_of([&] { husk::model::form_rows(plan, {arc}, points, spec); });
  EXPECT_NE(message.find("nokit__nand2_1: the session has no point 'A->Y rise negative_unate B=1 direct-1"), std::string::npos)
      << message;

  // Drop a knot of group B as well
  points.erase(points.end() - 1);
  message = error_of([&] { husk::model::point_model(plan, arc, 20 * ps, 10 * ff, points, spec); });
  EXPECT_NE(message.find(" B 1 "), std::string::npos) << message;
}

TEST(FormVectors, GroupsOtherThanTheCellsFail) {
  husk::model::FormVector vector;
  vector.alpha = {{"A", 0.2}};
  vector.age_h = 1.0;
  husk::model::HeldOutList none;
  auto message = error_of([&] {
    husk::model::resolve_vector(vector, 0, {"A", "B"}, none, "nand2_1", ci_spec(), "nokit-form.toml:3");
  });
  EXPECT_NE(message.find("nokit-form.toml:3: vector alpha A=0.2 at t/H 1 gives 1 groups"), std::string::npos) << message;
}

namespace {

// A cell model with one state of two active groups. The whole grid is 3 x 3 and the sub-grid its
// four corners. D_A on the whole grid carries the given bumps (grid index pairs, ps) on top of the
// plane that the sub-grid holds, at every knot.
husk::model::CellModel bumped_cell(bool sub, const std::vector<std::tuple<int, int, double>>& bumps) {
  husk::model::CellModel model;
  model.full_name = "nokit__nand2_1";
  model.output = "Y";
  std::vector<double> slews = sub ? std::vector<double>{10 * ps, 90 * ps} : std::vector<double>{10 * ps, 50 * ps, 90 * ps};
  std::vector<double> loads = sub ? std::vector<double>{1 * ff, 9 * ff} : std::vector<double>{1 * ff, 5 * ff, 9 * ff};
  StateModel state;
  state.state = "B=1";
  state.active = {"A", "B"};
  state.xs = {0.24, 0.4, 0.6, 0.8, 1.0};
  state.fresh_delay = Table({10 * ps, 50 * ps, 90 * ps}, {1 * ff, 5 * ff, 9 * ff});
  state.fresh_delay.values.setConstant(100 * ps);
  state.fresh_slew = state.fresh_delay;
  husk::model::GroupDelta a{"A", {}, {}, "", 0.0}, b{"B", {}, {}, "", 0.0};
  for (double x : state.xs) {
    Table uniform({10 * ps, 90 * ps}, {1 * ff, 9 * ff});
    uniform.values.setConstant(30 * ps * x);
    state.aged_delay.push_back(uniform);
    state.aged_slew.push_back(uniform);
    Table alone(slews, loads);
    alone.values.setConstant(10 * ps * x);
    if (!sub)
      for (auto& [i, j, bump] : bumps) alone.values(i, j) += bump * ps;
    a.delay.push_back(alone);
    a.slew.push_back(alone);
    Table other(slews, loads);
    other.values.setConstant(20 * ps * x);
    b.delay.push_back(other);
    b.slew.push_back(other);
  }
  state.groups = {a, b};
  husk::model::ArcEdgeModel arc;
  arc.related_pin = "A";
  arc.out_edge = "rise";
  arc.sense = "negative_unate";
  arc.states = {state};
  model.arcs = {arc};
  return model;
}

const husk::model::Grid base{{10 * ps, 50 * ps, 90 * ps}, {1 * ff, 5 * ff, 9 * ff}};

}  // namespace

TEST(GroupGrid, LargestDifferenceAndItsPoint) {
  // D_A misses a 4 ps bump at the middle point at every knot; D_B agrees
  auto sub = bumped_cell(true, {}), whole = bumped_cell(false, {{1, 1, 4}});
  auto rows = husk::model::group_delta_differences(sub, whole, base);
  ASSERT_EQ(rows.size(), 10u);
  EXPECT_EQ(rows[0].group, "A");
  EXPECT_NEAR(rows[0].difference_s, -4 * ps, 1e-9 * ps);
  EXPECT_EQ(rows[0].slew_s, 50 * ps);
  EXPECT_EQ(rows[0].load_f, 5 * ff);
  EXPECT_NEAR(rows[5].difference_s, 0, 1e-9 * ps);
  EXPECT_EQ(husk::model::uniform_difference_s(sub, whole, base), 0);

  // Models of different groups cannot be compared
  whole.arcs[0].states[0].groups.pop_back();
  auto message = error_of([&] { husk::model::group_delta_differences(sub, whole, base); });
  EXPECT_NE(message.find("different states, groups or knots"), std::string::npos) << message;
}

TEST(GroupGrid, WorstPointInBothOrders) {
  // A 3 ps bump and a -4 ps bump on the middle slew row, first the smaller then the larger, then
  // the other way round
  husk::model::StressVector x{{"A", 0.2}, {"B", 1.0}};
  std::vector<std::pair<std::string, husk::model::StressVector>> corners{{"h1", x}};
  for (bool larger_last : {true, false}) {
    double first = larger_last ? 3 : -4, last = larger_last ? -4 : 3;
    auto sub = bumped_cell(true, {}), whole = bumped_cell(false, {{1, 0, first}, {1, 2, last}});
    double load = larger_last ? 9 * ff : 1 * ff;

    auto rows = husk::model::group_delta_differences(sub, whole, base);
    EXPECT_NEAR(rows[0].difference_s, 4 * ps, 1e-9 * ps) << larger_last;
    EXPECT_EQ(rows[0].load_f, load) << larger_last;

    auto effects = husk::model::corner_effects(sub, whole, base, corners);
    ASSERT_EQ(effects.size(), 1u);
    EXPECT_EQ(effects[0].slew_s, 50 * ps) << larger_last;
    EXPECT_EQ(effects[0].load_f, load) << larger_last;
    EXPECT_GT(std::fabs(effects[0].difference_s), 0) << larger_last;
  }
}

TEST(FormCsv, GoodGarbledShortAndMissingFiles) {
  auto path = [](const std::string& name) { return std::string(HUSK_SOURCE_DIR) + "/tests/cases/unit/" + name; };
  auto rows = husk::model::read_form_csv(path("form_good.csv"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1].vector, "h2");
  EXPECT_EQ(rows[1].direct_s, 6.85359e-10);
  EXPECT_EQ(husk::model::read_form_csv(path("form_good.csv"))[0].key(), rows[0].key());

  auto message = error_of([&] { husk::model::read_form_csv(path("form_garbled_number.csv")); });
  EXPECT_NE(message.find("form_garbled_number.csv:3"), std::string::npos) << message;
  EXPECT_NE(message.find("direct_s"), std::string::npos) << message;
  message = error_of([&] { husk::model::read_form_csv(path("form_short_row.csv")); });
  EXPECT_NE(message.find("form_short_row.csv:2"), std::string::npos) << message;
  message = error_of([&] { husk::model::read_form_csv(path("form_missing.csv")); });
  EXPECT_NE(message.find("form_missing.csv"), std::string::npos) << message;
}

TEST(FormPoints, PointJustPastTheGridFails) {
  husk::model::CellPlan plan;
  plan.kit = "nokit";
  plan.cell = "nor4_1";
  plan.full_name = "nokit__nor4_1";
  plan.output = "Y";
  plan.groups = {"A"};
  plan.max_capacitance_f = 36.63 * ff;
  plan.grid = husk::model::fresh_grid(plan.max_capacitance_f);
  husk::model::ArcEdge edge;
  edge.arc.related_pin = "A";
  edge.arc.pin = "Y";
  edge.arc.sense = husk::model::Sense::negative_unate;
  edge.out_edge = "rise";
  edge.in_edge = "fall";
  edge.active_groups = {"A"};
  plan.arcs = {edge};

  husk::model::FormEdge listed;
  listed.cell = "nor4_1";
  listed.related = "A";
  listed.out_edge = "rise";
  listed.state = "-";
  listed.where = "nokit-form.toml:3";
  husk::model::FormVector vector;
  vector.alpha = {{"A", 1.0}};
  vector.age_h = 1.0;
  listed.vectors = {vector};
  husk::model::HeldOutList none;
  auto spec = ci_spec();

  // The grid's own ends pass
  listed.points = {{5 * ps, 36.63 * ff, {}}, {1500 * ps, 0.5 * ff, {}}};
  EXPECT_EQ(husk::model::form_arcs(plan, {listed}, none, spec).size(), 1u);

  // A point just past each end fails, naming the case
  for (auto point : {husk::model::FormPoint{4.99 * ps, 10 * ff, {}}, husk::model::FormPoint{1501 * ps, 10 * ff, {}},
                     husk::model::FormPoint{100 * ps, 0.49 * ff, {}}, husk::model::FormPoint{100 * ps, 36.64 * ff, {}}}) {
    listed.points = {point};
    auto message = error_of([&] { husk::model::form_arcs(plan, {listed}, none, spec); });
    EXPECT_NE(message.find("nokit-form.toml:3: nokit nokit__nor4_1: the point"), std::string::npos) << message;
    EXPECT_NE(message.find("lies outside the grid"), std::string::npos) << message;
  }

  // An edge the plan lacks fails
  listed.points = {{100 * ps, 10 * ff, {}}};
  listed.out_edge = "fall";
  auto message = error_of([&] { husk::model::form_arcs(plan, {listed}, none, spec); });
  EXPECT_NE(message.find("nokit-form.toml:3: nokit__nor4_1 has no arc edge A->Y fall"), std::string::npos) << message;
}
