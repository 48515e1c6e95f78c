// Stress group tests
#include <gtest/gtest.h>

#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include <unistd.h>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/groups.hpp"
#include "model/pchip.hpp"
#include "spice/deck.hpp"
#include "spice/stress.hpp"
#include "spice/subckt.hpp"
#include "support.hpp"

using husk::model::ArcEdge;
using husk::model::CellPlan;
using husk::model::Form;
using husk::model::GroupDelta;
using husk::model::Sense;
using husk::model::StateModel;
using husk::model::StressVector;
using husk::model::Table;
using husk::spice::Subckt;

namespace {

constexpr double ps = 1e-12;

// o21ai of a made-up kit: pMOS A1 and A2 in series from VPWR to Y beside pMOS B1; nMOS A1 and A2
// in parallel to n, B1 from n to ground.
const std::string o21ai_spice =
    ".subckt nokit__o21ai_2 A1 A2 B1 VGND VNB VPB VPWR Y\n"
    "X0 VPWR A1 p VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 p A2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X2 Y B1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X3 Y A1 n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X4 Y A2 n VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X5 n B1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

Subckt o21ai() { return husk::spice::read_subckts(o21ai_spice, "nokit_o21ai.spice").begin()->second; }

ArcEdge edge_of(const std::string& related, std::map<std::string, bool> side, const std::string& out_edge) {
  ArcEdge e;
  e.arc.related_pin = related;
  e.arc.pin = "Y";
  e.arc.sense = Sense::negative_unate;
  e.arc.state.values = side;
  e.out_edge = out_edge;
  e.in_edge = out_edge == "rise" ? "fall" : "rise";
  e.pmos_driven = out_edge == "rise";
  return e;
}

CellPlan o21ai_plan() {
  CellPlan p;
  p.kit = "nokit";
  p.cell = "o21ai_2";
  p.full_name = "nokit__o21ai_2";
  p.output = "Y";
  p.kit_cell.name = p.full_name;
  husk_test::add_pins(p.kit_cell, {"A1", "A2", "B1"}, "Y");
  p.arcs = {edge_of("A1", {{"A2", false}, {"B1", true}}, "rise"), edge_of("A1", {{"A2", false}, {"B1", true}}, "fall"),
            edge_of("B1", {{"A1", false}, {"A2", true}}, "rise"), edge_of("B1", {{"A1", true}, {"A2", true}}, "rise")};
  return p;
}

using Names = std::vector<std::string>;

}  // namespace

TEST(Groups, SkipRuleOnO21ai) {
  auto plan = o21ai_plan();
  husk::model::assign_groups(plan, o21ai());
  EXPECT_EQ(plan.groups, (Names{"A1", "A2", "B1"}));

  // A1->Y: B1 holds its pMOS off on both sides of the arc
  EXPECT_EQ(plan.arcs[0].active_groups, (Names{"A1", "A2"}));
  EXPECT_EQ(plan.arcs[0].skipped_groups, (Names{"B1"}));
  EXPECT_EQ(plan.arcs[1].active_groups, (Names{"A1", "A2"}));

  // B1->Y with A1 = 0: A2 is off; with both at 1 only B1 is active
  EXPECT_EQ(plan.arcs[2].active_groups, (Names{"A1", "B1"}));
  EXPECT_EQ(plan.arcs[2].skipped_groups, (Names{"A2"}));
  EXPECT_EQ(plan.arcs[3].active_groups, (Names{"B1"}));
  EXPECT_EQ(plan.arcs[3].skipped_groups, (Names{"A1", "A2"}));
}

TEST(Groups, InnerNodeOfABufferIsActive) {
  // A buffer: inverter into inverter, whose second pMOS has its gate on the inner node n
  auto cell = husk::spice::read_subckts(".subckt nokit__buf A VGND VNB VPB VPWR X\n"
                                        "X0 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                        "X1 n A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                        "X2 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                                        "X3 X n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                                        ".ends\n",
                                        "nokit_buf.spice")
                  .begin()
                  ->second;
  CellPlan plan;
  plan.kit = "nokit";
  plan.cell = "buf";
  plan.full_name = "nokit__buf";
  plan.output = "X";
  husk_test::add_pins(plan.kit_cell, {"A"}, "X");
  ArcEdge rise = edge_of("A", {}, "rise");
  rise.arc.pin = "X";
  rise.in_edge = "rise";
  plan.arcs = {rise};
  husk::model::assign_groups(plan, cell);
  EXPECT_EQ(plan.groups, (Names{"A", "n"}));
  EXPECT_EQ(plan.arcs[0].active_groups, (Names{"A", "n"}));
  EXPECT_TRUE(plan.arcs[0].skipped_groups.empty());

  auto states = husk::model::group_states(plan, cell, plan.arcs[0]);
  EXPECT_EQ(states.before, "01");
  EXPECT_EQ(states.after, "10");
}

TEST(Groups, PinThatTheNetlistLacksFails) {
  auto plan = o21ai_plan();
  plan.arcs[0].arc.state.values = {{"A2", false}, {"C1", true}};
  auto message = husk_test::error_of([&] { husk::model::assign_groups(plan, o21ai()); });
  EXPECT_NE(message.find("C1"), std::string::npos) << message;
}

TEST(Groups, SubGridPicksFourLinesEachWay) {
  husk::model::Grid base;
  for (int i = 0; i < 9; ++i) base.slews_s.push_back(i + 1.0);
  for (int j = 0; j < 8; ++j) base.loads_f.push_back(10.0 * (j + 1));
  auto sub = husk::model::group_grid(base, husk::model::GroupGrid::sub);
  EXPECT_EQ(sub.slews_s, (std::vector<double>{1, 4, 7, 9}));
  EXPECT_EQ(sub.loads_f, (std::vector<double>{10, 30, 60, 80}));
  auto slews = husk::model::group_grid(base, husk::model::GroupGrid::slews);
  EXPECT_EQ(slews.slews_s, base.slews_s);
  EXPECT_EQ(slews.loads_f, (std::vector<double>{10, 30, 60, 80}));
  auto whole = husk::model::group_grid(base, husk::model::GroupGrid::whole);
  EXPECT_EQ(whole.slews_s, base.slews_s);
  EXPECT_EQ(whole.loads_f, base.loads_f);

  // A small grid keeps each line once
  husk::model::Grid small{{1, 2, 3}, {5, 6}};
  auto few = husk::model::group_grid(small, husk::model::GroupGrid::sub);
  EXPECT_EQ(few.slews_s, (std::vector<double>{1, 2, 3}));
  EXPECT_EQ(few.loads_f, (std::vector<double>{5, 6}));

  EXPECT_EQ(husk::model::group_grid_kind("whole"), husk::model::GroupGrid::whole);
  EXPECT_EQ(husk::model::group_grid_kind("slews"), husk::model::GroupGrid::slews);
  EXPECT_NE(husk_test::error_of([] { husk::model::group_grid_kind("half"); }).find("half"), std::string::npos);
}

TEST(Groups, CsvRoundTrip) {
  auto plan = o21ai_plan();
  husk::model::assign_groups(plan, o21ai());
  auto folder = std::filesystem::temp_directory_path() / ("husk_groups_" + std::to_string(::getpid()));
  std::filesystem::create_directories(folder);
  std::string path = (folder / "groups.csv").string();
  husk::write_file_atomic(path, husk::model::groups_csv(plan));

  auto back = o21ai_plan();
  husk::model::read_groups_csv(back, path);
  for (size_t k = 0; k < plan.arcs.size(); ++k) {
    EXPECT_EQ(back.arcs[k].active_groups, plan.arcs[k].active_groups) << k;
    EXPECT_EQ(back.arcs[k].skipped_groups, plan.arcs[k].skipped_groups) << k;
  }
  EXPECT_EQ(back.groups.size(), 3u);

  // Garbled, foreign, unknown and missing rows fail
  auto text = husk::model::groups_csv(plan);
  auto edited = [&](const std::string& from, const std::string& to) {
    std::string changed = text;
    changed.replace(changed.find(from), from.size(), to);
    husk::write_file_atomic(path, changed);
    auto again = o21ai_plan();
    return husk_test::error_of([&] { husk::model::read_groups_csv(again, path); });
  };
  EXPECT_NE(edited(",active\n", ",idle\n").find("idle"), std::string::npos);
  EXPECT_NE(edited("nokit,o21ai_2,A1", "nokit,o21ai_1,A1").find("o21ai_1"), std::string::npos);
  EXPECT_NE(edited("A2=0&B1=1", "A2=1&B1=1").find("A2=1&B1=1"), std::string::npos);
  husk::write_file_atomic(path, "kit,cell,arc,out_edge,state,group,role\nnokit,o21ai_2,A1->Y,rise,A2=0&B1=1,A1,active\n");
  auto partial = o21ai_plan();
  EXPECT_NE(husk_test::error_of([&] { husk::model::read_groups_csv(partial, path); }).find("no active group"), std::string::npos);
  std::filesystem::remove(path);
  auto missing = o21ai_plan();
  EXPECT_NE(husk_test::error_of([&] { husk::model::read_groups_csv(missing, path); }).find(path), std::string::npos);
  std::filesystem::remove_all(folder);
}

TEST(Groups, StressedNetlistRoundTrip) {
  auto cell = o21ai();
  std::vector<husk::spice::NbtiSource> written;
  auto stressed = husk::spice::with_nbti_sources(cell, 0.0, &written);
  auto sources = husk::spice::nbti_sources_of(stressed);
  ASSERT_EQ(sources.size(), 3u);
  for (size_t k = 0; k < sources.size(); ++k) {
    EXPECT_EQ(sources[k].source, written[k].source);
    EXPECT_EQ(sources[k].gate, written[k].gate);
    EXPECT_EQ(sources[k].device, written[k].device);
  }
  EXPECT_EQ(husk::spice::without_nbti_sources(stressed).text(), cell.text());

  // A source whose shifted node is not its own fails
  auto garbled = stressed;
  for (auto& element : garbled.elements)
    if (element.name == "VX1_nbti") element.nodes[0] = "A2_nbti_X0";
  EXPECT_NE(husk_test::error_of([&] { husk::spice::nbti_sources_of(garbled); }).find("VX1_nbti"), std::string::npos);
}

TEST(Groups, NetlistWithAShiftPerGroup) {
  auto cell = o21ai();
  auto aged = husk::spice::with_nbti_sources(cell, std::map<std::string, double>{{"A1", 0.1}, {"A2", 0.25}, {"B1", 0.5}});
  std::map<std::string, std::string> value;
  for (auto& element : aged.elements)
    if (element.kind() == 'V') value[element.name] = element.value;
  EXPECT_EQ(value.at("VX0_nbti"), "0.1");
  EXPECT_EQ(value.at("VX1_nbti"), "0.25");
  EXPECT_EQ(value.at("VX2_nbti"), "0.5");

  // A missing group and an unknown one fail
  EXPECT_NE(husk_test::error_of([&] {
              husk::spice::with_nbti_sources(cell, std::map<std::string, double>{{"A1", 0.1}, {"A2", 0.25}});
            }).find("B1"),
            std::string::npos);
  EXPECT_NE(husk_test::error_of([&] {
              husk::spice::with_nbti_sources(cell, std::map<std::string, double>{{"A1", 0.1}, {"A2", 0.2}, {"B1", 0.3}, {"C1", 0.4}});
            }).find("C1"),
            std::string::npos);
}

TEST(Groups, DeckAltersEachGroupAtItsOwnShift) {
  husk::spice::DeckStress alone;
  alone.group = "A2";
  alone.dvth = 0.3;
  EXPECT_EQ(alone.dvth_for("A2"), 0.3);
  EXPECT_EQ(alone.dvth_for("A1"), 0.0);
  husk::spice::DeckStress all;
  all.dvth = 0.3;
  EXPECT_EQ(all.dvth_for("B1"), 0.3);
  husk::spice::DeckStress spread;
  spread.group = "spread";
  spread.dvth_of = {{"A1", 0.05}, {"A2", 0.5}};
  EXPECT_EQ(spread.dvth_for("A1"), 0.05);
  EXPECT_EQ(spread.dvth_for("A2"), 0.5);
  EXPECT_NE(husk_test::error_of([&] { spread.dvth_for("B1"); }).find("B1"), std::string::npos);
}

namespace {

// A state of two active groups A and B (C skipped) on a 2 x 2 grid. D_all and D_g rise with x and
// differ at every corner of the grid.
StateModel two_group_state() {
  StateModel m;
  m.state = "A2=0";
  std::vector<double> slews{10 * ps, 100 * ps}, loads{1e-15, 10e-15};
  m.fresh_delay = Table(slews, loads);
  m.fresh_slew = Table(slews, loads);
  m.fresh_delay.values << 30 * ps, 50 * ps, 40 * ps, 65 * ps;
  m.fresh_slew.values << 20 * ps, 60 * ps, 25 * ps, 70 * ps;
  m.xs = {0.24, 0.4, 0.6, 0.8, 1.0};
  const double all[] = {2, 3.5, 6, 9, 13};
  const double a[] = {1.5, 2.5, 4, 6, 8.5};
  const double b[] = {0.5, 0.8, 1.5, 2.2, 3};
  m.active = {"A", "B"};
  m.skipped = {"C"};
  GroupDelta group_a{"A", {}, {}, "", 0.0}, group_b{"B", {}, {}, "", 0.0};
  for (size_t k = 0; k < m.xs.size(); ++k) {
    auto table = [&](double value) {
      Table t(slews, loads);
      t.values << value * ps, 1.2 * value * ps, 1.1 * value * ps, 1.4 * value * ps;
      return t;
    };
    m.aged_delay.push_back(table(all[k]));
    m.aged_slew.push_back(table(0.5 * all[k]));
    group_a.delay.push_back(table(a[k]));
    group_a.slew.push_back(table(0.5 * a[k]));
    group_b.delay.push_back(table(b[k]));
    group_b.slew.push_back(table(0.5 * b[k]));
  }
  m.groups = {group_a, group_b};
  return m;
}

double cubic(const std::vector<double>& values, double x) {
  std::vector<double> knots{0, 0.24, 0.4, 0.6, 0.8, 1.0}, ys{0};
  ys.insert(ys.end(), values.begin(), values.end());
  return husk::model::Pchip(knots, ys, "test")(x);
}

}  // namespace

TEST(Groups, UniformVectorIsTheUniformModelBitForBit) {
  auto m = two_group_state();
  for (double x : {0.0, 0.1, 0.42, 0.5, 0.85, 1.0}) {
    StressVector v{{"A", x}, {"B", x}, {"C", 0.3}};
    EXPECT_EQ(m.delay(55 * ps, 4e-15, v), m.delay(55 * ps, 4e-15, x)) << x;
    EXPECT_EQ(m.slew(55 * ps, 4e-15, v), m.slew(55 * ps, 4e-15, x)) << x;
    EXPECT_EQ(m.delay(55 * ps, 4e-15, v, Form::equivalent), m.delay(55 * ps, 4e-15, x)) << x;
  }
}

TEST(Groups, SkippedGroupMovesNothing) {
  // Review case Q2: the mean runs over the active groups only
  auto m = two_group_state();
  double first = m.delay(10 * ps, 1e-15, StressVector{{"A", 0.5}, {"B", 0.5}, {"C", 0.0}});
  for (double c : {0.25, 0.5, 1.0})
    EXPECT_EQ(m.delay(10 * ps, 1e-15, StressVector{{"A", 0.5}, {"B", 0.5}, {"C", c}}), first) << c;
  EXPECT_EQ(m.x_active(StressVector{{"A", 0.2}, {"B", 0.6}, {"C", 1.0}}), 0.4);
}

TEST(Groups, AnchoredFormAtASpread) {
  // At the grid corner (10 ps, 1 fF) the tables hold the listed values themselves
  auto m = two_group_state();
  StressVector v{{"A", 0.1}, {"B", 1.0}, {"C", 0.7}};
  double mean = 0.55;
  double want = 30 * ps + cubic({2 * ps, 3.5 * ps, 6 * ps, 9 * ps, 13 * ps}, mean) +
                cubic({1.5 * ps, 2.5 * ps, 4 * ps, 6 * ps, 8.5 * ps}, 0.1) - cubic({1.5 * ps, 2.5 * ps, 4 * ps, 6 * ps, 8.5 * ps}, mean) +
                cubic({0.5 * ps, 0.8 * ps, 1.5 * ps, 2.2 * ps, 3 * ps}, 1.0) - cubic({0.5 * ps, 0.8 * ps, 1.5 * ps, 2.2 * ps, 3 * ps}, mean);
  EXPECT_NEAR(m.delay(10 * ps, 1e-15, v, Form::anchored), want, 1e-18);

  // Swapping the two groups' x gives another value
  StressVector swapped{{"A", 1.0}, {"B", 0.1}, {"C", 0.7}};
  EXPECT_GT(std::fabs(m.delay(10 * ps, 1e-15, swapped, Form::anchored) - want), 1 * ps);
}

TEST(Groups, EquivalentFormWeighsByTopKnot) {
  // |D_A(1)| = 8.5 ps and |D_B(1)| = 3 ps at (10 ps, 1 fF): x_eq = (8.5 * 0.1 + 3 * 1.0) / 11.5
  auto m = two_group_state();
  double x_eq = (8.5 * 0.1 + 3 * 1.0) / 11.5;
  EXPECT_NEAR(m.delay(10 * ps, 1e-15, StressVector{{"A", 0.1}, {"B", 1.0}}, Form::equivalent), m.delay(10 * ps, 1e-15, x_eq), 1e-18);
  double x_other = (8.5 * 1.0 + 3 * 0.1) / 11.5;
  EXPECT_NEAR(m.delay(10 * ps, 1e-15, StressVector{{"A", 1.0}, {"B", 0.1}}, Form::equivalent), m.delay(10 * ps, 1e-15, x_other), 1e-18);
}

TEST(Groups, MissingActiveGroupFails) {
  auto m = two_group_state();
  auto message = husk_test::error_of([&] { m.delay(10 * ps, 1e-15, StressVector{{"A", 0.5}, {"C", 0.5}}); });
  EXPECT_NE(message.find("B"), std::string::npos) << message;

  // Two active groups without their single-group deltas cannot leave uniform stress
  m.groups.clear();
  EXPECT_NE(husk_test::error_of([&] { m.delay(10 * ps, 1e-15, StressVector{{"A", 0.5}, {"B", 0.6}}, Form::anchored); }).find("single-group"),
            std::string::npos);
}

TEST(Groups, OneActiveGroupIsTheUniformModelAtItsX) {
  auto m = two_group_state();
  m.active = {"A"};
  m.skipped = {"B", "C"};
  m.groups.clear();
  EXPECT_EQ(m.delay(40 * ps, 3e-15, StressVector{{"A", 0.7}, {"B", 0.1}, {"C", 0.0}}), m.delay(40 * ps, 3e-15, 0.7));
}
