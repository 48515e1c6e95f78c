// Grid refinement tests
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "model/refine.hpp"
#include "stress/spec.hpp"
#include "support.hpp"

using husk::model::Axis;
using husk::model::between_bound_s;
using husk::model::CellPlan;
using husk::model::choose_splits;
using husk::model::Flagged;
using husk::model::refine;
using husk::model::RefinePolicy;
using husk::model::RefineResult;
using husk::model::worse_axis;
using husk::spice::DeckStress;
using husk::spice::Point;
using husk_test::error_of;

namespace {

constexpr double ps = 1e-12, fF = 1e-15;

husk::stress::Spec spec() {
  return husk::stress::parse_spec("name = \"nokit-ci\"\nsupply_v = 1.8\ntemperature_c = 25\nhorizon_years = 10\n"
                                  "dvth_horizon_v = 0.5\nages_of_horizon = [0.5, 1.0]\noutput_alpha = 0.5\n",
                                  "nokit.toml");
}

// An inverter of a made-up kit: A->Y, output rise and fall, no side input.
CellPlan inverter(std::vector<double> slews, std::vector<double> loads) {
  CellPlan p;
  p.kit = "nokit";
  p.cell = "inv_1";
  p.full_name = "nokit__inv_1";
  p.output = "Y";
  p.grid.slews_s = slews;
  p.grid.loads_f = loads;
  for (std::string out_edge : {"rise", "fall"}) {
    husk::model::ArcEdge e;
    e.arc.related_pin = "A";
    e.arc.pin = "Y";
    e.arc.sense = husk::model::Sense::negative_unate;
    e.out_edge = out_edge;
    e.in_edge = out_edge == "rise" ? "fall" : "rise";
    e.pmos_driven = out_edge == "rise";
    p.arcs.push_back(e);
  }
  return p;
}

using Value = std::function<double(double slew, double load, double x)>;

// A session stand-in: delay and slew from closed forms, every step recorded.
struct Bench {
  CellPlan plan;
  std::vector<DeckStress> stress = husk::model::stress_points(spec());
  Value delay, slew;
  std::vector<std::string> steps;
  std::function<void(std::vector<Point>&)> spoil;  // a planted defect in the results

  Point point(const husk::model::ArcEdge& a, const DeckStress& s, double slew_s, double load_f) const {
    Point p;
    p.arc = a.arc.name();
    p.out_edge = a.out_edge;
    p.sense = "negative_unate";
    p.state = "-";
    p.group = "all";
    p.alpha = s.alpha;
    p.age_s = s.age_s;
    p.slew_s = slew_s;
    p.load_f = load_f;
    p.delay_s = delay(slew_s, load_f, s.x);
    p.slew_out_s = slew(slew_s, load_f, s.x);
    return p;
  }

  std::vector<Point> run(const std::vector<DeckStress>& asked) const {
    std::vector<Point> out;
    for (auto& s : asked)
      for (auto& b : s.blocks)
        for (double sl : b.slews_s)
          for (double ld : b.loads_f)
            for (auto& a : plan.arcs) out.push_back(point(a, s, sl, ld));
    return out;
  }

  std::vector<Point> base() const {
    std::vector<DeckStress> all = stress;
    for (auto& s : all) s.blocks = {{plan.grid.slews_s, plan.grid.loads_f}};
    return run(all);
  }

  RefineResult go(const RefinePolicy& policy) {
    return refine(plan, stress, base(), policy, [&](const std::string& step, const std::vector<DeckStress>& asked) {
      steps.push_back(step);
      auto out = run(asked);
      if (spoil) spoil(out);
      return out;
    });
  }
};

// Bilinear everywhere: 20 ps + 1e-3 slew + 0.5 ps/fF load (the 2 ps floor of the bound holds).
double flat(double s, double c, double x) { return 20 * ps + 1e-3 * s + 0.5 * ps * (c / fF) + 0.1 * ps * x; }

// One grid cell, 100 ps to 300 ps and 1 fF to 3 fF; the centre is (200 ps, 2 fF).
Bench one_cell() {
  Bench b;
  b.plan = inverter({100 * ps, 300 * ps}, {1 * fF, 3 * fF});
  b.delay = flat;
  b.slew = flat;
  return b;
}

// A transition that saturates with load: 1.4 and 2.1 of the bound at the centres of the first
// two load intervals of the grid below.
double bend(double s, double c, double x) { return 20 * ps + 1e-3 * s + 100 * ps * std::tanh(c / (2 * fF)) * (1 + 0.2 * x); }

bool at(double v, double want) { return std::fabs(v - want) <= 1e-9 * std::fabs(want); }

}  // namespace

TEST(Refine, BoundIsFivePercentOrTwoPicoseconds) {
  EXPECT_DOUBLE_EQ(between_bound_s(100 * ps), 5 * ps);
  EXPECT_DOUBLE_EQ(between_bound_s(-100 * ps), 5 * ps);
  EXPECT_DOUBLE_EQ(between_bound_s(30 * ps), 2 * ps);
  EXPECT_DOUBLE_EQ(between_bound_s(41 * ps), 2.05 * ps);
}

TEST(Refine, BilinearTableNeedsNoSplit) {
  auto b = one_cell();
  auto r = b.go(RefinePolicy{});
  EXPECT_EQ(b.steps, std::vector<std::string>{"centres-1"});
  ASSERT_EQ(r.passes.size(), 1u);
  EXPECT_EQ(r.passes[0].checked, 1u);
  EXPECT_EQ(r.passes[0].flagged, 0u);
  EXPECT_LT(r.worst_after.fraction, 1e-6);
  EXPECT_TRUE(r.misses.empty());
  EXPECT_EQ(r.grid.slews_s.size(), 2u);
}

// The centre's delay is off the bilinear value by a set share of the 2 ps bound, fresh only.
TEST(Refine, CentreJustPastTheSplitFractionSplits) {
  auto b = one_cell();
  b.delay = [](double s, double c, double x) {
    bool centre = at(s, 200 * ps) && at(c, 2 * fF);
    return flat(s, c, x) + (centre && x == 0 ? 0.501 * 2 * ps : 0);
  };
  auto r = b.go(RefinePolicy{0.5, 4, 8});
  ASSERT_GE(b.steps.size(), 3u);
  EXPECT_EQ(b.steps[1], "edges-1");
  EXPECT_EQ(b.steps[2], "lines-1");
  EXPECT_NEAR(r.worst_before.fraction, 0.501, 1e-3);
  EXPECT_EQ(r.passes[0].flagged, 1u);
  EXPECT_EQ(r.passes[0].splits.size(), 1u);
}

TEST(Refine, CentreJustInsideTheSplitFractionStays) {
  auto b = one_cell();
  b.delay = [](double s, double c, double x) {
    bool centre = at(s, 200 * ps) && at(c, 2 * fF);
    return flat(s, c, x) + (centre && x == 0 ? 0.499 * 2 * ps : 0);
  };
  auto r = b.go(RefinePolicy{0.5, 4, 8});
  EXPECT_EQ(b.steps, std::vector<std::string>{"centres-1"});
  EXPECT_NEAR(r.worst_after.fraction, 0.499, 1e-3);
  EXPECT_EQ(r.passes[0].flagged, 0u);
}

// Edge midpoints of unequal miss: the worse axis is split, in both orders.
TEST(Refine, SplitsTheAxisWhoseEdgesMissMore) {
  for (bool slew_worse : {true, false}) {
    auto b = one_cell();
    double slew_edge = slew_worse ? 0.8 : 0.6, load_edge = slew_worse ? 0.6 : 0.8;
    b.slew = [=](double s, double c, double x) {
      double v = flat(s, c, x);
      if (at(s, 200 * ps) && at(c, 2 * fF)) return v + 0.9 * 2 * ps;
      if (at(s, 200 * ps) && (at(c, 1 * fF) || at(c, 3 * fF))) return v + slew_edge * 2 * ps;
      if (at(c, 2 * fF) && (at(s, 100 * ps) || at(s, 300 * ps))) return v + load_edge * 2 * ps;
      return v;
    };
    auto r = b.go(RefinePolicy{0.5, 2, 8});
    ASSERT_EQ(r.passes[0].splits.size(), 1u) << slew_worse;
    EXPECT_EQ(r.passes[0].splits[0].axis, slew_worse ? Axis::slew : Axis::load);
    EXPECT_EQ(r.grid.slews_s.size(), slew_worse ? 3u : 2u);
    EXPECT_EQ(r.grid.loads_f.size(), slew_worse ? 2u : 3u);

    // the edge midpoints on the new line are grid points now, at the fresh and the top x
    if (slew_worse) EXPECT_TRUE(at(r.grid.slews_s[1], 200 * ps));
    else EXPECT_TRUE(at(r.grid.loads_f[1], 2 * fF));
  }
}

TEST(Refine, WorseAxisBothOrdersAndTie) {
  EXPECT_EQ(worse_axis(0.8, 0.6), Axis::slew);
  EXPECT_EQ(worse_axis(0.6, 0.8), Axis::load);
  EXPECT_EQ(worse_axis(0.7, 0.7), Axis::slew);
}

TEST(Refine, SplitsWithTheWorstCentreComeFirst) {
  Flagged a{0, 0, 0.9, 0.9, 0.1}, b{1, 1, 0.7, 0.1, 0.9};
  for (bool a_first : {true, false}) {
    auto splits = a_first ? choose_splits({a, b}, 1) : choose_splits({b, a}, 1);
    ASSERT_EQ(splits.size(), 1u);
    EXPECT_EQ(splits[0].axis, Axis::slew);
    EXPECT_EQ(splits[0].interval, 0u);
    EXPECT_DOUBLE_EQ(splits[0].fraction, 0.9);
  }
  EXPECT_EQ(choose_splits({a, b}, 2).size(), 2u);
  EXPECT_TRUE(choose_splits({a, b}, 0).empty());

  // two cells asking for one interval make one split, at the worse centre
  Flagged c{0, 1, 0.95, 0.8, 0.2};
  auto merged = choose_splits({a, c}, 4);
  ASSERT_EQ(merged.size(), 1u);
  EXPECT_DOUBLE_EQ(merged[0].fraction, 0.95);
}

TEST(Refine, MidpointRoundsAndRefusesANarrowInterval) {
  EXPECT_DOUBLE_EQ(husk::model::midpoint(0.5e-15, 1.16e-15), 0.83e-15);
  EXPECT_NE(error_of([] { husk::model::midpoint(1.0001, 1.0002); }).find("no rounded midpoint"), std::string::npos);
}

// A bend in load that bilinear interpolation misses: split in load only, until the centres pass.
TEST(Refine, BendInLoadIsRefinedInLoad) {
  Bench b;
  b.plan = inverter({10 * ps, 100 * ps, 1000 * ps}, {0.5 * fF, 2 * fF, 8 * fF, 32 * fF});
  b.delay = flat;
  b.slew = bend;
  auto r = b.go(RefinePolicy{0.5, 6, 12});
  EXPECT_GT(r.worst_before.fraction, 1.0);
  EXPECT_LE(r.worst_after.fraction, 0.5);
  EXPECT_TRUE(r.misses.empty());
  EXPECT_EQ(r.grid.slews_s.size(), 3u);
  EXPECT_GT(r.grid.loads_f.size(), 4u);
  for (auto& p : r.passes)
    for (auto& s : p.splits) EXPECT_EQ(s.axis, Axis::load);

  // the refined grid is complete at every stress point and holds the base grid
  EXPECT_EQ(r.points.size(), r.grid.slews_s.size() * r.grid.loads_f.size() * b.stress.size() * b.plan.arcs.size());
}

// The line limit stops the refinement; the table still over the bound is reported by name.
TEST(Refine, LimitLeavesAMissOnTheList) {
  Bench b;
  b.plan = inverter({10 * ps, 100 * ps, 1000 * ps}, {0.5 * fF, 2 * fF, 8 * fF, 32 * fF});
  b.delay = flat;
  b.slew = bend;
  auto r = b.go(RefinePolicy{0.5, 6, 1});
  EXPECT_EQ(r.grid.loads_f.size(), 5u);
  ASSERT_FALSE(r.misses.empty());
  EXPECT_NE(r.misses[0].table.find("slew"), std::string::npos) << r.misses[0].table;
  EXPECT_GT(r.worst_after.fraction, 1.0);
}

TEST(Refine, MissingMidpointResultFails) {
  auto b = one_cell();
  b.spoil = [](std::vector<Point>& out) { out.pop_back(); };
  EXPECT_NE(error_of([&] { b.go(RefinePolicy{}); }).find("no result for"), std::string::npos);
}

TEST(Refine, GarbledMidpointResultFails) {
  auto b = one_cell();
  b.spoil = [](std::vector<Point>& out) { out.front().delay_s = std::nan(""); };
  EXPECT_NE(error_of([&] { b.go(RefinePolicy{}); }).find("garbled midpoint"), std::string::npos);
}

TEST(Refine, ResultNotAskedForFails) {
  auto b = one_cell();
  b.spoil = [](std::vector<Point>& out) { out.front().load_f *= 1.5; };
  EXPECT_NE(error_of([&] { b.go(RefinePolicy{}); }).find("not asked for"), std::string::npos);
}

TEST(Refine, MissRecordRoundTrip) {
  Bench b;
  b.plan = inverter({10 * ps, 100 * ps, 1000 * ps}, {0.5 * fF, 2 * fF, 8 * fF, 32 * fF});
  b.delay = flat;
  b.slew = bend;
  auto r = b.go(RefinePolicy{0.5, 6, 1});
  ASSERT_FALSE(r.misses.empty());
  std::string record = "{\"misses\": [";
  for (size_t k = 0; k < r.misses.size(); ++k) record += (k ? ", " : "") + husk::model::judged_json(r.misses[k]);
  record += "]}";
  auto back = husk::model::read_misses(record, "session.json");
  ASSERT_EQ(back.size(), r.misses.size());
  EXPECT_EQ(back[0].table, r.misses[0].table);
  EXPECT_EQ(back[0].related_pin, "A");
  EXPECT_EQ(back[0].sense, "negative_unate");
  EXPECT_DOUBLE_EQ(back[0].fraction, r.misses[0].fraction);
  EXPECT_DOUBLE_EQ(back[0].error_pct(), r.misses[0].error_pct());
  EXPECT_EQ(husk::model::between_points_key("nokit", "inv_1", back[0]), "husk:between_points:nokit/inv_1/A-Y/negative_unate");
  EXPECT_TRUE(husk::model::read_misses("{\"misses\": []}", "session.json").empty());
}

TEST(Refine, MissRecordMissingOrGarbledFails) {
  using husk::model::read_misses;
  EXPECT_NE(error_of([] { read_misses("{\"points\": 3}", "session.json"); }).find("no list of misses"), std::string::npos);
  EXPECT_NE(error_of([] { read_misses("{\"misses\": [", "session.json"); }).find("not a session record"), std::string::npos);
  EXPECT_NE(error_of([] { read_misses("{\"misses\": [{\"table\": \"A->Y rise - slew\"}]}", "session.json"); }).find("garbled miss"),
            std::string::npos);
  EXPECT_NE(error_of([] { read_misses("", "session.json"); }).find("session.json"), std::string::npos);
}

namespace {

// B1->Y rise of an o21ai-like cell in two side states on one grid cell, 100 to 300 ps and 1 to
// 3 fF: each state's delay and transition are the same at every grid point, and at the centre
// the transition of the faster state is 2 ps longer.
std::vector<husk::model::Judged> two_state_group(double delay_a_s, double delay_b_s) {
  auto plan = inverter({100 * ps, 300 * ps}, {1 * fF, 3 * fF});
  plan.arcs.clear();
  for (bool a1 : {true, false}) {
    husk::model::ArcEdge e;
    e.arc.related_pin = "B1";
    e.arc.pin = "Y";
    e.arc.sense = husk::model::Sense::negative_unate;
    e.arc.state.values = {{"A1", a1}, {"A2", !a1}};
    e.out_edge = "rise";
    e.in_edge = "fall";
    e.pmos_driven = true;
    plan.arcs.push_back(e);
  }
  auto point = [&](size_t n, double slew_s, double load_f, double delay_s, double transition_s) {
    Point p;
    p.arc = plan.arcs[n].arc.name();
    p.out_edge = "rise";
    p.sense = "negative_unate";
    p.state = plan.arcs[n].arc.state.name();
    p.group = "all";
    p.slew_s = slew_s;
    p.load_f = load_f;
    p.delay_s = delay_s;
    p.slew_out_s = transition_s;
    return p;
  };
  const double transition_s[] = {50 * ps, 70 * ps}, delay_s[] = {delay_a_s, delay_b_s};
  std::vector<Point> grid, probes;
  for (size_t n = 0; n < 2; ++n) {
    for (double slew : plan.grid.slews_s)
      for (double load : plan.grid.loads_f) grid.push_back(point(n, slew, load, delay_s[n], transition_s[n]));
    probes.push_back(point(n, 200 * ps, 2 * fF, delay_s[n], transition_s[n] + (delay_s[n] < delay_s[1 - n] ? 2 * ps : 0)));
  }
  return husk::model::judge(plan, plan.grid, grid, probes, 0, 0, 0);
}

const husk::model::Judged& group_judged(const std::vector<husk::model::Judged>& all, const std::string& quantity) {
  for (auto& judged : all)
    if (judged.state == "group" && judged.quantity == quantity) return judged;
  throw std::runtime_error("no group " + quantity);
}

}  // namespace

TEST(Refine, GroupTakesLargestTransitionInEitherOrder) {
  // State A1=1 slower, then A1=0 slower: the group's slew is 70 ps on the grid either way, and
  // the centre is judged against the longest transition run there
  for (auto [a, b] : {std::pair{100 * ps, 90 * ps}, std::pair{90 * ps, 100 * ps}}) {
    auto all = two_state_group(a, b);
    const auto& slew = group_judged(all, "slew");
    EXPECT_NEAR(slew.table_s, 70 * ps, 1e-9 * ps);
    EXPECT_NEAR(slew.simulated_s, a > b ? 72 * ps : 70 * ps, 1e-9 * ps);
    const auto& delay = group_judged(all, "delay");
    EXPECT_NEAR(delay.table_s, 100 * ps, 1e-9 * ps);
    EXPECT_NEAR(delay.simulated_s, 100 * ps, 1e-9 * ps);
  }
}
