// Model form tests
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <tuple>
#include <vector>

#include "common/text.hpp"
#include "model/form.hpp"
#include "model/group_compare.hpp"
#include "model/groups.hpp"
#include "stress/spec.hpp"
#include "support.hpp"

using husk::model::chosen_form;
using husk::model::Form;
using husk::model::form_error;
using husk::model::FormRow;
using husk::model::parse_form_cases;
using husk::model::Quantity;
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
// line itself: fresh 100 ps, D_all 50 ps x, D_A 20 ps x, D_B 40 ps x, C skipped. The rays of A
// over B give 30 and 40 ps x, those of B over A 45 and 48 ps x. Slews: fresh 80 ps, D_all 60 ps x,
// D_A 25 ps x, D_B 45 ps x, rays of A 35 and 45 ps x, of B 50 and 55 ps x.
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
  for (auto [high, low, ratio, delay, slew] : {std::tuple{"A", "B", 1.0 / 3, 30.0, 35.0}, std::tuple{"A", "B", 2.0 / 3, 40.0, 45.0},
                                               std::tuple{"B", "A", 1.0 / 3, 45.0, 50.0}, std::tuple{"B", "A", 2.0 / 3, 48.0, 55.0}}) {
    husk::model::GroupDelta ray{high, {}, {}, low, ratio};
    for (double x : model.xs) {
      ray.delay.push_back(one(delay * ps * x));
      ray.slew.push_back(one(slew * ps * x));
    }
    model.rays.push_back(ray);
  }
  return model;
}

// A row whose slew every form meets exactly unless set apart
FormRow row_of(const std::string& vector, double direct_ps, double anchored_ps, double equivalent_ps, double pairwise_ps) {
  FormRow row;
  row.kit = "nokit";
  row.cell = "o21ai_2";
  row.arc = "A1->Y";
  row.out_edge = "rise";
  row.state = "A2=0&B1=1";
  row.slew_s = 10 * ps;
  row.load_f = 100 * ff;
  row.vector = vector;
  row.x = "A1=0.37 A2=0.7401";
  row.delay = {direct_ps * ps, anchored_ps * ps, equivalent_ps * ps, pairwise_ps * ps};
  row.slew = {80 * ps, 80 * ps, 80 * ps, 80 * ps};
  return row;
}

FormRow with_slew(FormRow row, double direct_ps, double anchored_ps, double equivalent_ps, double pairwise_ps) {
  row.slew = {direct_ps * ps, anchored_ps * ps, equivalent_ps * ps, pairwise_ps * ps};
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

TEST(FormModel, HandWorkedPairwiseInBothOrders) {
  auto model = linear_model();

  // B is higher at 1.0 and A at ratio 0.2. The own lines give 40 ps for B at 1.0 and 20 (0.2) = 4
  // ps for A. The rays of B less both own lines give the interaction 45 - 40 - 20/3 = -5/3 and
  // 48 - 40 - 40/3 = -16/3 ps at r = 1/3 and 2/3, and D_all gives 50 - 40 - 20 = -10 ps at r = 1,
  // with secants -5, -11 and -14 per unit r. The slopes are -2 at r = 0 (one-sided three-point,
  // (-5 + 11/3) / (2/3)) and 2 / (-1/5 - 1/11) = -6.875 at r = 1/3. At t = 0.6 of the first
  // interval the Hermite basis is 0.352, 0.096, 0.648 and -0.144, so the interaction is
  // 0.096 (1/3) (-2) + 0.648 (-5/3) - 0.144 (1/3) (-6.875) = -0.064 - 1.08 + 0.33 = -0.814 ps, and
  // the delay 100 + 40 + 4 - 0.814 = 143.186 ps.
  husk::model::StressVector b_high{{"A", 0.2}, {"B", 1.0}, {"C", 0.0}};
  double b_delay = model.delay(20 * ps, 10 * ff, b_high, Form::pairwise);
  EXPECT_NEAR(b_delay, 143.186 * ps, 1e-9 * ps);

  // Check that the sum without the interaction (144 ps), twice it (142.372 ps) and the interaction
  // of A's rays, -10 r = -2 ps (142 ps), all lie away from it
  for (double wrong : {144.0, 142.372, 142.0}) EXPECT_GT(std::fabs(b_delay - wrong * ps), 0.1 * ps) << wrong;

  // Put A at 0.8 instead, r = 0.8 in the last interval, where D_all enters. The slopes are
  // 2 / (-1/11 - 1/14) = -12.32 at r = 2/3 and (-14 + 11/3) / (2/3) = -15.5 at r = 1. At t = 0.4
  // the basis is 0.648, 0.144, 0.352 and -0.096, so the interaction is 0.648 (-16/3) +
  // 0.144 (1/3) (-12.32) + 0.352 (-10) - 0.096 (1/3) (-15.5) = -3.456 - 0.59136 - 3.52 + 0.496 =
  // -7.07136 ps, and the delay 100 + 40 + 16 - 7.07136 = 148.92864 ps.
  husk::model::StressVector last_interval{{"A", 0.8}, {"B", 1.0}, {"C", 0.0}};
  EXPECT_NEAR(model.delay(20 * ps, 10 * ff, last_interval, Form::pairwise), 148.92864 * ps, 1e-9 * ps);

  // Take the slews: own lines 45 and 25 (0.2) = 5 ps; interaction 50 - 45 - 25/3 = -10/3,
  // 55 - 45 - 50/3 = -20/3 and 60 - 45 - 25 = -10 ps, a line in r, so -10 (0.2) = -2 ps and
  // 80 + 45 + 5 - 2 = 128 ps
  EXPECT_NEAR(model.slew(20 * ps, 10 * ff, b_high, Form::pairwise), 128 * ps, 1e-9 * ps);

  // A is higher: own lines 20 and 40 (0.2) = 8 ps; interaction 30 - 20 - 40/3 = -10/3,
  // 40 - 20 - 80/3 = -20/3 and 50 - 20 - 40 = -10 ps, a line in r, so 100 + 20 + 8 - 2 = 126 ps
  husk::model::StressVector a_high{{"A", 1.0}, {"B", 0.2}, {"C", 0.0}};
  EXPECT_NEAR(model.delay(20 * ps, 10 * ff, a_high, Form::pairwise), 126 * ps, 1e-9 * ps);

  // On a ray the model is the ray, because every line here is straight in x: B at 0.75 and A at
  // 0.25 give 45 (0.75) ps
  husk::model::StressVector on_ray{{"A", 0.25}, {"B", 0.75}, {"C", 0.0}};
  EXPECT_NEAR(model.delay(20 * ps, 10 * ff, on_ray, Form::pairwise), (100 + 45 * 0.75) * ps, 1e-9 * ps);

  // Missing rays of the higher group fail
  model.rays.erase(model.rays.begin() + 2, model.rays.end());
  auto message = error_of([&] { model.delay(20 * ps, 10 * ff, b_high, Form::pairwise); });
  EXPECT_NE(message.find("0 measured rays from B to A, not 2"), std::string::npos) << message;
}

TEST(FormModel, ThreeActiveGroupsTakeTheAnchoredForm) {
  auto model = linear_model();
  model.active = {"A", "B", "C"};
  model.skipped.clear();
  model.rays.clear();
  husk::model::GroupDelta c{"C", {}, {}, "", 0.0};
  for (double x : model.xs) {
    c.delay.push_back(one(10 * ps * x));
    c.slew.push_back(one(15 * ps * x));
  }
  model.groups.push_back(c);

  // Anchored at the mean 0.4: 100 + 20 + 20 (-0.2) + 40 (0.5) + 10 (-0.3) = 133 ps
  husk::model::StressVector x{{"A", 0.2}, {"B", 0.9}, {"C", 0.1}};
  EXPECT_NEAR(model.delay(20 * ps, 10 * ff, x, Form::pairwise), 133 * ps, 1e-9 * ps);
  EXPECT_EQ(model.delay(20 * ps, 10 * ff, x, Form::pairwise), model.delay(20 * ps, 10 * ff, x, Form::anchored));
  EXPECT_EQ(model.slew(20 * ps, 10 * ff, x, Form::pairwise), model.slew(20 * ps, 10 * ff, x, Form::anchored));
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
  // Delay (100 ps direct, 5 ps bound), anchored: -0.60 on h1 against +0.40 on h2; equivalent the
  // other way; pairwise -0.10 on h1 against +0.12 on h2. Slew (80 ps direct, 4 ps bound), pairwise:
  // +0.55 on h1 against -0.50 on h2.
  auto low = with_slew(row_of("h1", 100, 97, 101, 99.5), 80, 80, 80, 82.2);
  auto high = with_slew(row_of("h2", 100, 102, 96.5, 100.6), 80, 80, 80, 78);
  for (auto rows : {std::vector<FormRow>{low, high}, std::vector<FormRow>{high, low}}) {
    EXPECT_EQ(worst_row(rows, Form::anchored, Quantity::delay).vector, "h1");
    EXPECT_EQ(worst_row(rows, Form::equivalent, Quantity::delay).vector, "h2");
    EXPECT_EQ(worst_row(rows, Form::pairwise, Quantity::delay).vector, "h2");
    EXPECT_EQ(worst_row(rows, Form::pairwise, Quantity::slew).vector, "h1");
  }
  auto message = error_of([] { worst_row({}, Form::pairwise, Quantity::slew); });
  EXPECT_NE(message.find("no rows"), std::string::npos) << message;
}

TEST(FormPick, SimplestFormWithinHalfTheBound) {
  // Every form within: anchored
  auto all = std::vector<FormRow>{row_of("h1", 100, 102, 101, 101), row_of("h2", 100, 98, 99, 99)};
  EXPECT_EQ(chosen_form(all), Form::anchored);

  // Anchored just past in one row: equivalent, in both orders
  for (auto rows : {std::vector<FormRow>{row_of("h1", 100, 102.6, 101, 101), row_of("h2", 100, 98, 99, 99)},
                    std::vector<FormRow>{row_of("h2", 100, 98, 99, 99), row_of("h1", 100, 102.6, 101, 101)}})
    EXPECT_EQ(chosen_form(rows), Form::equivalent);

  // Anchored and equivalent past, pairwise within: pairwise, in both orders
  for (auto rows : {std::vector<FormRow>{row_of("h1", 100, 102.6, 101, 102.4), row_of("h2", 100, 98, 97.4, 99)},
                    std::vector<FormRow>{row_of("h2", 100, 98, 97.4, 99), row_of("h1", 100, 102.6, 101, 102.4)}})
    EXPECT_EQ(chosen_form(rows), Form::pairwise);

  // A slew just past half its bound (80 ps, 4 ps bound, 2.04 ps) rules a form out though its delay
  // is within
  auto slew_past = std::vector<FormRow>{with_slew(row_of("h1", 100, 101, 101, 101), 80, 82.04, 80, 80)};
  EXPECT_EQ(chosen_form(slew_past), Form::equivalent);
  auto slew_under = std::vector<FormRow>{with_slew(row_of("h1", 100, 101, 101, 101), 80, 81.96, 80, 80)};
  EXPECT_EQ(chosen_form(slew_under), Form::anchored);

  // Every form past: none
  auto none = std::vector<FormRow>{with_slew(row_of("h1", 100, 102.6, 101, 101), 80, 80, 80, 77.9),
                                   row_of("h2", 100, 98, 97.4, 99)};
  EXPECT_FALSE(chosen_form(none).has_value());
  auto message = error_of([] { chosen_form({}); });
  EXPECT_NE(message.find("no rows"), std::string::npos) << message;
}

TEST(FormPick, RowsMissingOrUnaskedFail) {
  auto cases = parse_form_cases(head + state_line + tail, "nokit-form.toml", known);
  std::vector<FormRow> rows;
  for (double slew : {10.0, 100.0})
    for (std::string vector : {"h3", "alpha A1=0.5 A2=1 B1=0.75 at t/H 0.8"}) {
      auto row = row_of(vector, 100, 101, 101, 101);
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
  more.push_back(row_of("h2", 100, 101, 101, 101));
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
  for (std::string line : {"all", "A", "B", "A:B:1/3", "A:B:2/3", "B:A:1/3", "B:A:2/3"})
    for (size_t k = line == "all" ? 0 : 1; k < knots.size(); ++k) {
      auto point = husk::model::point_of(plan.arcs[0], knots[k].alpha, knots[k].age_s, 20 * ps, 10 * ff, line);
      point.delay_s = (100 + 10.0 * k) * ps;
      point.slew_out_s = 80 * ps;
      points.push_back(point);
    }
  auto model = husk::model::point_model(plan, arc, 20 * ps, 10 * ff, points, spec);
  EXPECT_EQ(model.groups.size(), 2u);
  EXPECT_EQ(model.rays.size(), 4u);
  auto message = error_of([&] { husk::model::form_rows(plan, {arc}, points, spec); });
  EXPECT_NE(message.find("nokit__nand2_1: the session has no point 'A->Y rise negative_unate B=1 direct-1"), std::string::npos)
      << message;

  // Drop the last knot of a ray, then one of group B
  points.pop_back();
  message = error_of([&] { husk::model::point_model(plan, arc, 20 * ps, 10 * ff, points, spec); });
  EXPECT_NE(message.find(" B:A:2/3 1 "), std::string::npos) << message;
  points.erase(points.begin() + 15);
  message = error_of([&] { husk::model::point_model(plan, arc, 20 * ps, 10 * ff, points, spec); });
  EXPECT_NE(message.find(" B 1 "), std::string::npos) << message;
}

TEST(FormPoints, DeckRunsTheRaysOfTwoActiveGroups) {
  // A base deck with one arc, and the plan's edge with two active groups of three
  husk::model::CellPlan plan;
  plan.kit = "nokit";
  plan.cell = "o21ai_2";
  plan.full_name = "nokit__o21ai_2";
  plan.output = "Y";
  plan.groups = {"A1", "A2", "B1"};
  husk::model::ArcEdge edge;
  edge.arc.related_pin = "A1";
  edge.arc.pin = "Y";
  edge.arc.sense = husk::model::Sense::negative_unate;
  edge.arc.state.values = {{"A2", false}, {"B1", true}};
  edge.out_edge = "rise";
  edge.in_edge = "fall";
  edge.active_groups = {"A1", "A2"};
  edge.skipped_groups = {"B1"};
  plan.arcs = {edge};
  husk::spice::DeckPlan base;
  husk::spice::DeckArc deck_arc;
  deck_arc.arc = edge.arc.name();
  deck_arc.out_edge = "rise";
  deck_arc.state = edge.arc.state.name();
  base.arcs = {deck_arc};
  auto spec = ci_spec();

  husk::model::FormArc arc;
  arc.edge = &plan.arcs[0];
  arc.listed.points = {{20 * ps, 10 * ff, {}}};
  husk::model::FormVector vector;
  vector.alpha = {{"A1", 0.2}, {"A2", 1.0}, {"B1", 0.5}};
  vector.age_h = 1.0;
  husk::model::HeldOutList none;
  arc.vectors = {husk::model::resolve_vector(vector, 0, plan.groups, none, "o21ai_2", spec, "nokit-form.toml:3")};

  // Fresh and 5 knots of D_all, 2 groups and 4 rays at 5 knots each, one direct point
  auto deck = husk::model::form_deck(base, plan, {arc}, spec);
  ASSERT_EQ(deck.arcs.size(), 1u);
  const auto& stress = deck.arcs[0].group_stress;
  ASSERT_EQ(stress.size(), 6u + 10 + 20 + 1);
  const auto& ray = stress[16 + 5 * 3 + 4];
  EXPECT_EQ(ray.group, "A2:A1:2/3");
  EXPECT_EQ(ray.dvth_of.at("A2"), ray.dvth);
  EXPECT_NEAR(ray.dvth_of.at("A1"), ray.dvth * 2 / 3, 1e-15);
  EXPECT_EQ(ray.dvth_of.at("B1"), 0);
  EXPECT_EQ(stress.back().group, "direct-1");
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
// four corners. D_all is 30 ps x, each group alone 10 and 20 ps x and each ray 25 ps x; on the
// whole grid a line carries the given bumps (line, grid index pair, ps) at every knot, on top of
// the plane that the sub-grid holds.
husk::model::CellModel bumped_cell(bool sub, const std::vector<std::tuple<std::string, int, int, double>>& bumps) {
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

  // Fill each line, the groups alone and then the rays
  auto fill = [&](husk::model::GroupDelta line, const std::string& name, double per_x) {
    for (double x : state.xs) {
      Table measured(slews, loads);
      measured.values.setConstant(per_x * ps * x);
      if (!sub)
        for (auto& [bumped, i, j, bump] : bumps)
          if (bumped == name) measured.values(i, j) += bump * ps;
      line.delay.push_back(measured);
      line.slew.push_back(measured);
    }
    return line;
  };
  for (double x : state.xs) {
    Table uniform({10 * ps, 90 * ps}, {1 * ff, 9 * ff});
    uniform.values.setConstant(30 * ps * x);
    state.aged_delay.push_back(uniform);
    state.aged_slew.push_back(uniform);
  }
  state.groups = {fill({"A", {}, {}, "", 0.0}, "A", 10), fill({"B", {}, {}, "", 0.0}, "B", 20)};
  for (size_t high = 0; high < 2; ++high)
    for (size_t ratio = 0; ratio < 2; ++ratio) {
      std::string top = high == 0 ? "A" : "B", low = high == 0 ? "B" : "A";
      state.rays.push_back(fill({top, {}, {}, low, husk::model::ray_ratios()[ratio]}, husk::model::ray_label(top, low, ratio), 25));
    }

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

TEST(GroupGrid, LargestDifferenceOfEachLine) {
  // The ray B:A:1/3 misses a 4 ps bump at the middle point at every knot; every other line agrees.
  // The bound is least at the first knot, 5% of 100 + 25 (0.24) + 4 = 110 ps, so -4 ps is -0.7273
  // of it there, and all five knots lie beyond half the bound.
  auto sub = bumped_cell(true, {}), whole = bumped_cell(false, {{"B:A:1/3", 1, 1, 4}});
  auto rows = husk::model::line_differences(sub, whole, base);
  ASSERT_EQ(rows.size(), 6u);
  std::vector<std::string> names;
  for (auto& row : rows) names.push_back(row.line);
  EXPECT_EQ(names, (std::vector<std::string>{"A", "B", "A:B:1/3", "A:B:2/3", "B:A:1/3", "B:A:2/3"}));
  const auto& bumped = rows[4];
  EXPECT_NEAR(bumped.delay.difference_s, -4 * ps, 1e-9 * ps);
  EXPECT_NEAR(bumped.delay.fraction, -4 / 5.5, 1e-9);
  EXPECT_EQ(bumped.delay.x, 0.24);
  EXPECT_EQ(bumped.delay.slew_s, 50 * ps);
  EXPECT_EQ(bumped.delay.load_f, 5 * ff);
  EXPECT_EQ(bumped.delay.compared, 45u);
  EXPECT_EQ(bumped.delay.past_half, 5u);
  EXPECT_NEAR(bumped.slew.fraction, -4 / 5.5, 1e-9);
  for (size_t k : {0, 1, 2, 3, 5}) EXPECT_NEAR(rows[k].delay.difference_s, 0, 1e-9 * ps) << names[k];
  EXPECT_EQ(husk::model::uniform_difference_s(sub, whole, base), 0);

  // Models of different lines cannot be compared
  whole.arcs[0].states[0].rays.pop_back();
  auto message = error_of([&] { husk::model::line_differences(sub, whole, base); });
  EXPECT_NE(message.find("different states, lines or knots"), std::string::npos) << message;
}

TEST(GroupGrid, WorstPointInBothOrders) {
  // B is the higher group at every point here (A 0.2, B 1.0, r = 0.2). A bump b on B's own line
  // moves B's line at 1.0 by b and the interaction by -b at r = 1/3, 2/3 and 1, since each ray and
  // D_all enter less B's line. At the bumped point the whole-grid model is 100 + (20 + b) + 2 +
  // I(0.2), with I through 0, 5/3 - b, -5/3 - b and -b ps at r = 0, 1/3, 2/3 and 1. At t = 0.6 of
  // the first interval the Hermite basis is 0.352, 0.096, 0.648 and -0.144.
  //   b = 0 (the sub-grid): secants 5, -10, 5; slopes (5 + 10/3) / (2/3) = 12.5 at r = 0 and 0 at
  //     1/3; I = 0.096 (1/3) 12.5 + 0.648 (5/3) = 0.4 + 1.08 = 1.48, model 123.48 ps
  //   b = 3: secants -4, -10, 5; slopes (-4 + 10/3) / (2/3) = -1 and 2 / (-1/4 - 1/10) = -5.714286;
  //     I = -0.032 - 0.864 + 0.274286 = -0.621714, model 124.378286 ps, sub minus whole -0.898286 ps
  //   b = -4: secants 17, -10, 5; slopes (17 + 10/3) / (2/3) = 30.5 and 0; I = 0.976 + 3.672 =
  //     4.648, model 122.648 ps, sub minus whole +0.832 ps
  // The 3 ps bump is the smaller on B's line but the larger in the model, and both orders of the
  // two bumps along the middle slew row are tried.
  husk::model::StressVector x{{"A", 0.2}, {"B", 1.0}};
  std::vector<std::pair<std::string, husk::model::StressVector>> corners{{"h1", x}};
  for (bool larger_last : {true, false}) {
    double first = larger_last ? 3 : -4, last = larger_last ? -4 : 3;
    auto sub = bumped_cell(true, {}), whole = bumped_cell(false, {{"B", 1, 0, first}, {"B", 1, 2, last}});
    double load_of_four = larger_last ? 9 * ff : 1 * ff, load_of_three = larger_last ? 1 * ff : 9 * ff;

    auto rows = husk::model::line_differences(sub, whole, base);
    EXPECT_NEAR(rows[1].delay.difference_s, 4 * ps, 1e-9 * ps) << larger_last;
    EXPECT_EQ(rows[1].delay.load_f, load_of_four) << larger_last;

    auto effects = husk::model::corner_effects(sub, whole, base, corners);
    ASSERT_EQ(effects.size(), 1u);
    std::printf("bump of %+.0f ps first: worst at %.0f ps, %.0f fF, %+.6f ps\n", first, effects[0].delay.slew_s / ps,
                effects[0].delay.load_f / ff, effects[0].delay.difference_s / ps);
    EXPECT_EQ(effects[0].delay.slew_s, 50 * ps) << larger_last;
    EXPECT_EQ(effects[0].delay.load_f, load_of_three) << larger_last;
    EXPECT_NEAR(effects[0].delay.difference_s, -0.898286 * ps, 1e-6 * ps) << larger_last;
    EXPECT_NEAR(effects[0].delay.fraction, -0.898286 / (0.05 * 124.378286), 1e-6) << larger_last;
    EXPECT_EQ(effects[0].slew.load_f, load_of_three) << larger_last;
    EXPECT_EQ(effects[0].delay.compared, 9u) << larger_last;
  }

  // Bump the ray A:B:1/3, of the other direction, by 4 ps: the model at this corner stays as it is
  auto sub = bumped_cell(true, {});
  auto effects = husk::model::corner_effects(sub, bumped_cell(false, {{"A:B:1/3", 1, 1, 4}}), base, corners);
  EXPECT_NEAR(effects[0].delay.difference_s, 0, 1e-9 * ps);
  EXPECT_EQ(effects[0].delay.past_half, 0u);

  // Bump B:A:1/3 by 4 ps instead: I at r = 1/3 becomes 17/3 ps, secants 17, -22, 5, slopes
  // (17 + 22/3) / (2/3) = 36.5 and 0, I = 1.168 + 3.672 = 4.84, model 126.84 ps, sub minus whole
  // -3.36 ps at 50 ps and 5 fF
  effects = husk::model::corner_effects(sub, bumped_cell(false, {{"B:A:1/3", 1, 1, 4}}), base, corners);
  EXPECT_NEAR(effects[0].delay.difference_s, -3.36 * ps, 1e-6 * ps);
  EXPECT_EQ(effects[0].delay.slew_s, 50 * ps);
  EXPECT_EQ(effects[0].delay.load_f, 5 * ff);

  // Check that the lower group's own line enters as well: a 4 ps bump on A moves the model
  effects = husk::model::corner_effects(sub, bumped_cell(false, {{"A", 1, 1, 4}}), base, corners);
  EXPECT_GT(std::fabs(effects[0].delay.difference_s), 0.1 * ps);
}

TEST(FormCsv, GoodGarbledShortAndMissingFiles) {
  auto path = [](const std::string& name) { return husk_test::source_dir() + "/tests/cases/unit/" + name; };
  auto rows = husk::model::read_form_csv(path("form_good.csv"));
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].state, "A1=1&A2=0");
  EXPECT_EQ(rows[0].active_groups(), 2u);
  EXPECT_EQ(rows[0].slew.anchored_s, 3.2211e-10);
  EXPECT_EQ(rows[0].slew.pairwise_s, 3.1060e-10);
  EXPECT_EQ(rows[1].vector, "h2");
  EXPECT_EQ(rows[1].active_groups(), 1u);
  EXPECT_EQ(rows[1].delay.direct_s, 6.85359e-10);
  EXPECT_EQ(rows[1].slew.direct_s, 9.1e-10);

  // Write them and read them back
  auto copy = testing::TempDir() + "form_copy.csv";
  husk::write_file_atomic(copy, husk::model::form_csv(rows));
  auto again = husk::model::read_form_csv(copy);
  ASSERT_EQ(again.size(), 2u);
  EXPECT_EQ(again[0].key(), rows[0].key());
  EXPECT_EQ(again[0].delay.equivalent_s, rows[0].delay.equivalent_s);
  EXPECT_EQ(again[0].slew.pairwise_s, rows[0].slew.pairwise_s);

  auto message = error_of([&] { husk::model::read_form_csv(path("form_garbled_number.csv")); });
  EXPECT_NE(message.find("form_garbled_number.csv:3"), std::string::npos) << message;
  EXPECT_NE(message.find("pairwise_slew_s"), std::string::npos) << message;
  message = error_of([&] { husk::model::read_form_csv(path("form_short_row.csv")); });
  EXPECT_NE(message.find("form_short_row.csv:2"), std::string::npos) << message;
  message = error_of([&] { husk::model::read_form_csv(path("form_old_header.csv")); });
  EXPECT_NE(message.find("form_old_header.csv:1"), std::string::npos) << message;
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
