// Walks along one stress group's x
#include <gtest/gtest.h>
#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/aged.hpp"
#include "model/library.hpp"
#include "model/groups.hpp"
#include "model/store.hpp"
#include "report/group_walk.hpp"
#include "stress/spec.hpp"
#include "support.hpp"

namespace fs = std::filesystem;
using husk::model::ArcEdgeModel;
using husk::model::CellModel;
using husk::model::Form;
using husk::model::GroupDelta;
using husk::model::StateModel;
using husk::model::Table;
using husk::report::group_falls;
using husk::report::GroupFall;

namespace {

// Every value is a small multiple of q = 2^-40 s (about 0.91 ps) and the knots are quarters, so
// the cubics, the mean and the anchored sums are exact in double. A walk that is flat in the
// arithmetic is then flat bit for bit, and a fall of 2^-60 s shows as itself.
const double q = std::ldexp(1.0, -40);
const double tiny = std::ldexp(1.0, -60);
const std::vector<double> slews{10e-12, 100e-12}, loads{2e-15};
const std::vector<double> knots{0.25, 0.5, 0.75, 1.0};

using Curve = std::vector<double>;  // D at the four knots, in seconds

Curve in_q(std::vector<double> values) {
  for (auto& value : values) value *= q;
  return values;
}

// One table per knot, with curves[i] at slew i
std::vector<Table> tables(const std::vector<Curve>& curves) {
  std::vector<Table> out;
  for (size_t k = 0; k < knots.size(); ++k) {
    Table table(slews, loads);
    for (size_t i = 0; i < slews.size(); ++i) table.values(i, 0) = curves[i][k];
    out.push_back(table);
  }
  return out;
}

struct Group {
  std::string name;
  std::vector<Curve> delay;  // one curve per slew
};

std::vector<Curve> both(const Curve& curve) { return {curve, curve}; }

StateModel state(const std::string& name, double fresh_s, const std::vector<Curve>& all, const std::vector<Group>& groups) {
  StateModel model;
  model.state = name;
  model.fresh_delay = Table(slews, loads);
  model.fresh_delay.values.setConstant(fresh_s);
  model.fresh_slew = model.fresh_delay;
  model.xs = knots;
  model.aged_delay = tables(all);
  model.aged_slew = model.aged_delay;
  for (auto& group : groups) {
    model.active.push_back(group.name);
    model.groups.push_back(GroupDelta{group.name, tables(group.delay), tables(group.delay), "", 0.0});
  }
  return model;
}

CellModel cell(std::vector<StateModel> states, bool pmos_driven = true) {
  CellModel model;
  model.kit = "nokit";
  model.cell = "o21ai_2";
  model.full_name = "nokit__o21ai_2";
  model.output = "Y";
  model.grid = {slews, loads};
  model.arcs.push_back({"A1", "Y", "negative_unate", pmos_driven ? "rise" : "fall", pmos_driven, std::move(states)});
  return model;
}

// A1 and A2 both rise linearly, and D_all is their sum
StateModel rising(const std::string& name, double fresh_s) {
  return state(name, fresh_s, both(in_q({6, 12, 18, 24})),
               {{"A1", both(in_q({4, 8, 12, 16}))}, {"A2", both(in_q({2, 4, 6, 8}))}});
}

// A1's D falls by size between the knots 0.5 and 0.75. A2 has no effect, so D_all is A1's D and a
// walk along A1 is fresh + D_A1(x) exactly.
Curve falling_curve(double size) { return {4 * q, 8 * q, 8 * q - size, 12 * q}; }

StateModel falling(const std::string& name, double fresh_s, const std::vector<Curve>& a1, bool a1_first = true) {
  Group first{"A1", a1}, second{"A2", both({0, 0, 0, 0})};
  if (!a1_first) std::swap(first, second);
  return state(name, fresh_s, a1, {first, second});
}

std::map<std::string, std::string> no_rows;

}  // namespace

TEST(GroupWalk, RisingInEveryGroupPasses) {
  auto falls = group_falls("nokit", cell({rising("A2=0&B1=1", 64 * q)}), no_rows, Form::anchored);
  EXPECT_TRUE(falls.empty()) << falls.size() << " falls, the first along " << falls.front().group;
}

TEST(GroupWalk, FallJustPastZeroFailsNamingGroupAndSize) {
  auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(falling_curve(tiny)))}), no_rows, Form::anchored);
  ASSERT_EQ(falls.size(), 1u);
  const auto& fall = falls[0];
  EXPECT_EQ(fall.group, "A1");
  EXPECT_EQ(fall.state, "A2=0&B1=1");
  EXPECT_EQ(fall.arc, "A1-Y");
  EXPECT_EQ(fall.fall_s, tiny);
  EXPECT_EQ(fall.x, 0.75);
  EXPECT_EQ(fall.held, 0.0);
  EXPECT_EQ(fall.delay_s, 72 * q);
  EXPECT_EQ(fall.walks, 6);  // three held values at two slews
  EXPECT_EQ(fall.key, "husk:group_fall:nokit/o21ai_2/A1-Y-rise-A2=0&B1=1-A1");
  EXPECT_FALSE(fall.listed);
}

TEST(GroupWalk, ExactlyFlatPasses) {
  auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(falling_curve(0)))}), no_rows, Form::anchored);
  EXPECT_TRUE(falls.empty()) << falls.size() << " falls, the first " << falls.front().fall_s << " s along " << falls.front().group;
}

TEST(GroupWalk, FallingGroupFirstOrLast) {
  for (bool a1_first : {true, false}) {
    auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(falling_curve(3 * q)), a1_first)}), no_rows, Form::anchored);
    ASSERT_EQ(falls.size(), 1u) << "A1 first: " << a1_first;
    EXPECT_EQ(falls[0].group, "A1");
    EXPECT_EQ(falls[0].fall_s, 3 * q);
  }
}

TEST(GroupWalk, LargestFallOfOneWalkInEitherOrder) {
  // Falls between 0.25 and 0.5 (first) and between 0.75 and 1 (second)
  for (auto [first, second] : {std::pair{2 * tiny, tiny}, std::pair{tiny, 2 * tiny}}) {
    Curve two_dips{4 * q, 4 * q - first, 8 * q, 8 * q - second};
    auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(two_dips))}), no_rows, Form::anchored);
    ASSERT_EQ(falls.size(), 1u);
    EXPECT_EQ(falls[0].fall_s, 2 * tiny);
    EXPECT_EQ(falls[0].x, first > second ? 0.5 : 1.0);
  }
}

TEST(GroupWalk, LargestFallOverWalksInEitherOrder) {
  for (auto [at_fast, at_slow] : {std::pair{2 * q, q}, std::pair{q, 2 * q}}) {
    auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, {falling_curve(at_fast), falling_curve(at_slow)})}),
                             no_rows, Form::anchored);
    ASSERT_EQ(falls.size(), 1u);
    EXPECT_EQ(falls[0].fall_s, 2 * q);
    EXPECT_EQ(falls[0].slew_s, at_fast > at_slow ? slews[0] : slews[1]);
    EXPECT_EQ(falls[0].walks, 6);
  }
}

TEST(GroupWalk, WorstDelayFallsWithItsSlowestStateInEitherOrder) {
  auto slow = falling("A1=0&A2=1", 128 * q, both(falling_curve(q)));
  auto fast = rising("A1=1&A2=0", 64 * q);
  for (auto states : {std::vector<StateModel>{slow, fast}, std::vector<StateModel>{fast, slow}}) {
    auto falls = group_falls("nokit", cell(states), no_rows, Form::anchored);
    ASSERT_EQ(falls.size(), 2u);
    std::map<std::string, GroupFall> by_state;
    for (auto& fall : falls) by_state[fall.state] = fall;
    ASSERT_EQ(by_state.count("A1=0&A2=1"), 1u);
    ASSERT_EQ(by_state.count("worst"), 1u);
    EXPECT_EQ(by_state["worst"].group, "A1");
    EXPECT_EQ(by_state["worst"].fall_s, q);
    EXPECT_EQ(by_state["worst"].key, "husk:group_fall:nokit/o21ai_2/A1-Y-rise-worst-A1");
  }
}

TEST(GroupWalk, FasterFallingStateLeavesTheWorstDelayRising) {
  auto falls = group_falls("nokit",
                           cell({falling("A1=0&A2=1", 64 * q, both(falling_curve(q))), rising("A1=1&A2=0", 128 * q)}),
                           no_rows, Form::anchored);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_EQ(falls[0].state, "A1=0&A2=1");
}

TEST(GroupWalk, OutputFallThroughNmosAloneIsNotWalked) {
  auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(falling_curve(q)))}, false), no_rows, Form::anchored);
  EXPECT_TRUE(falls.empty());
}

TEST(GroupWalk, ListedFallPasses) {
  std::map<std::string, std::string> rows{
      {"husk:group_fall:nokit/o21ai_2/A1-Y-rise-A2=0&B1=1-A1", "measured per-group data fall between two knots"}};
  auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(falling_curve(q)))}), rows, Form::anchored);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_TRUE(falls[0].listed);
  auto table = husk::report::group_falls_table(falls);
  EXPECT_NE(table.find("| A1 | " + husk::g4(q * 1e12) + " |"), std::string::npos) << table;
  EXPECT_NE(table.find("| listed |"), std::string::npos) << table;
}

TEST(GroupWalk, ListedRowOfAnotherGroupDoesNotPass) {
  std::map<std::string, std::string> rows{
      {"husk:group_fall:nokit/o21ai_2/A1-Y-rise-A2=0&B1=1-A2", "measured per-group data fall between two knots"}};
  auto falls = group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(falling_curve(q)))}), rows, Form::anchored);
  ASSERT_EQ(falls.size(), 1u);
  EXPECT_FALSE(falls[0].listed);
}

TEST(GroupWalk, GarbledModelValueFails) {
  auto curve = falling_curve(q);
  curve[2] = std::nan("");
  auto message = husk_test::error_of([&] { group_falls("nokit", cell({falling("A2=0&B1=1", 64 * q, both(curve))}), no_rows, Form::anchored); });
  EXPECT_NE(message.find("not finite"), std::string::npos) << message;
}

// ---- session folder ----

namespace {

husk::stress::Spec ci_spec() {
  return husk::stress::parse_spec("name = \"nokit-ci\"\nsupply_v = 1.8\ntemperature_c = 25\nhorizon_years = 10\n"
                                  "dvth_horizon_v = 0.5\nages_of_horizon = [0.5, 1.0]\noutput_alpha = 0.5\n",
                                  "nokit.toml");
}

// inv_1 of a made-up kit: A->Y rise and fall on 2 slews x 1 load
husk::model::CellPlan inv_plan() {
  husk::model::CellPlan plan;
  plan.kit = "nokit";
  plan.cell = "inv_1";
  plan.full_name = "nokit__inv_1";
  plan.output = "Y";
  plan.kit_cell.name = plan.full_name;
  for (std::string pin : {"A", "Y"}) {
    husk::liberty::Pin kit_pin;
    kit_pin.name = pin;
    kit_pin.direction = pin == "Y" ? "output" : "input";
    plan.kit_cell.pins.push_back(kit_pin);
  }
  plan.grid = {slews, loads};
  husk::model::Arc arc;
  arc.related_pin = "A";
  arc.pin = "Y";
  arc.sense = husk::model::Sense::negative_unate;
  for (std::string out_edge : {"rise", "fall"}) {
    husk::model::ArcEdge edge;
    edge.arc = arc;
    edge.out_edge = out_edge;
    edge.in_edge = out_edge == "rise" ? "fall" : "rise";
    edge.pmos_driven = out_edge == "rise";
    edge.active_groups = {"A"};
    plan.arcs.push_back(edge);
  }
  return plan;
}

// A session folder of inv_plan with every file, the groups as the plan holds them
std::string session_folder(const std::string& name) {
  auto folder = fs::temp_directory_path() / ("husk_group_walk_" + std::to_string(::getpid()) + "_" + name);
  fs::remove_all(folder);
  fs::create_directories(folder);
  auto plan = inv_plan();
  std::vector<husk::spice::Point> points;
  for (auto& edge : plan.arcs)
    for (auto& stress : husk::model::stress_points(ci_spec()))
      for (double slew : slews) {
        auto point = husk::model::point_of(edge, stress.alpha, stress.age_s, slew, loads[0]);
        point.delay_s = (30 + 10 * stress.x) * 1e-12;
        point.slew_out_s = (20 + 5 * stress.x) * 1e-12;
        points.push_back(point);
      }
  husk::write_file_atomic(folder / "points.csv", husk::model::points_csv("nokit", "inv_1", points));
  husk::write_file_atomic(folder / "caps.csv",
                          husk::model::caps_csv("nokit", "inv_1", {{"A", "rise", "-", 1.5e-15}, {"A", "fall", "-", 1.4e-15}}));
  husk::write_file_atomic(folder / "groups.csv", husk::model::groups_csv(plan));
  return folder.string();
}

}  // namespace

TEST(GroupWalk, SessionFolderReads) {
  auto folder = session_folder("good");
  auto plan = inv_plan();
  auto model = husk::model::read_session_model(plan, folder, ci_spec());
  EXPECT_EQ(model.arcs.size(), 2u);
  EXPECT_EQ(model.arcs[0].states[0].active, std::vector<std::string>{"A"});
  fs::remove_all(folder);
}

TEST(GroupWalk, MissingGroupsFileFails) {
  auto folder = session_folder("missing");
  fs::remove(folder + "/groups.csv");
  auto plan = inv_plan();
  auto message = husk_test::error_of([&] { husk::model::read_session_model(plan, folder, ci_spec()); });
  EXPECT_NE(message.find(folder + "/groups.csv"), std::string::npos) << message;
  fs::remove_all(folder);
}

TEST(GroupWalk, GarbledGroupsFileFailsNamingLine) {
  auto folder = session_folder("garbled");
  fs::copy_file(husk_test::source_dir() + "/tests/cases/model/groups-cut.csv", folder + "/groups.csv",
                fs::copy_options::overwrite_existing);
  auto plan = inv_plan();
  auto message = husk_test::error_of([&] { husk::model::read_session_model(plan, folder, ci_spec()); });
  EXPECT_NE(message.find(folder + "/groups.csv:3"), std::string::npos) << message;
  fs::remove_all(folder);
}
