// Aged arc model tests
#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/store.hpp"
#include "stress/spec.hpp"
#include "support.hpp"

using husk::model::ArcEdge;
using husk::model::ArcEdgeModel;
using husk::model::build_model;
using husk::model::CellModel;
using husk::model::CellPlan;
using husk::model::Sense;
using husk::model::stress_points;
using husk::model::Table;
using husk::spice::PinCap;
using husk::spice::Point;

namespace {

constexpr double ps = 1e-12;

// The stress spec of CI: 0.5 V at the horizon of 10 years.
husk::stress::Spec ci_spec() {
  return husk::stress::parse_spec("name = \"nokit-ci\"\nsupply_v = 1.8\ntemperature_c = 25\nhorizon_years = 10\n"
                                  "dvth_horizon_v = 0.5\nages_of_horizon = [0.5, 1.0]\noutput_alpha = 0.5\n",
                                  "nokit.toml");
}

// An o21ai-like cell of a made-up kit: A1->Y in one side state and B1->Y in two of its three,
// each with output rise (pMOS pull-up) and fall. 3 slews x 2 loads.
CellPlan synthetic_plan() {
  CellPlan p;
  p.kit = "nokit";
  p.cell = "o21ai_2";
  p.full_name = "nokit__o21ai_2";
  p.output = "Y";
  p.kit_cell.name = p.full_name;
  husk_test::add_pins(p.kit_cell, {"A1", "A2", "B1"}, "Y");
  p.grid.slews_s = {20 * ps, 200 * ps, 1500 * ps};
  p.grid.loads_f = {1e-15, 8e-15};
  p.max_capacitance_f = 8e-15;
  auto arc = [](const std::string& related, std::map<std::string, bool> side) {
    husk::model::Arc a;
    a.related_pin = related;
    a.pin = "Y";
    a.sense = Sense::negative_unate;
    a.state.values = side;
    return a;
  };
  const husk::model::Arc arcs[] = {arc("A1", {{"A2", false}, {"B1", true}}), arc("B1", {{"A1", false}, {"A2", true}}),
                                   arc("B1", {{"A1", true}, {"A2", false}})};
  for (const auto& a : arcs)
    for (std::string out_edge : {"rise", "fall"}) {
      ArcEdge e;
      e.arc = a;
      e.out_edge = out_edge;
      e.in_edge = out_edge == "rise" ? "fall" : "rise";
      e.pmos_driven = out_edge == "rise";
      p.arcs.push_back(e);
    }
  return p;
}

// Synthetic delays and slews. n: the ArcEdge's index in the plan (0, 1: A1; 2, 3: B1 state 0;
// 4, 5: B1 state 1); even n is the output rise. i, j: full-grid indices; k: stress point.
int state_of(size_t n) { return n >= 4 ? 1 : 0; }
bool rise_of(size_t n) { return n % 2 == 0; }

double fresh_delay(size_t n, size_t i, size_t j) {
  double d = 30 + 12 * i + 4 * j + 1.5 * i * j + (rise_of(n) ? 0 : 3) + (n < 2 ? 2 : 0);
  // B1's state 1 is slower at the smallest slew and faster at the others.
  if (state_of(n) == 1) d += i == 0 ? 6 : -6;
  return d * ps;
}

double fresh_slew(size_t n, size_t i, size_t j) {
  double s = 20 + 9 * i + 6 * j + 0.8 * i * j + (rise_of(n) ? 0 : 2) + (n < 2 ? 1 : 0);
  // The slower state has the smaller transition, so the slowest state's transition is never
  // the largest one, and a timing group that took it would show.
  if (state_of(n) == 1) s += i == 0 ? -5 : 5;
  return s * ps;
}

// D grows with x on every entry: 1.5, 2.5, 4, 5.5, 7 ps at the five stress points; a fall shrinks a little.
double delta(size_t n, size_t k, size_t i, size_t j) {
  const double g[] = {0, 1.5, 2.5, 4, 5.5, 7};
  double d = g[k] * (1 + 0.4 * i + 0.3 * j + 0.1 * i * j) * (1 + 0.2 * state_of(n));
  return (rise_of(n) ? d : -0.2 * d) * ps;
}

double delay_at(size_t n, size_t k, size_t i, size_t j) { return fresh_delay(n, i, j) + delta(n, k, i, j); }
double slew_at(size_t n, size_t k, size_t i, size_t j) { return fresh_slew(n, i, j) + 0.5 * delta(n, k, i, j); }

std::vector<Point> synthetic_points(const CellPlan& plan, const husk::stress::Spec& spec) {
  std::vector<Point> out;
  auto stress = stress_points(spec);
  const auto& g = plan.grid;
  for (size_t n = 0; n < plan.arcs.size(); ++n)
    for (size_t k = 0; k < stress.size(); ++k) {
      for (size_t i = 0; i < g.slews_s.size(); ++i)
        for (size_t j = 0; j < g.loads_f.size(); ++j) {
          Point p;
          const auto& a = plan.arcs[n];
          p.arc = a.arc.name();
          p.out_edge = a.out_edge;
          p.sense = "negative_unate";
          p.state = a.arc.state.name();
          p.group = "all";
          p.alpha = stress[k].alpha;
          p.age_s = stress[k].age_s;
          p.slew_s = g.slews_s[i];
          p.load_f = g.loads_f[j];
          p.tries = 0;
          p.delay_s = delay_at(n, k, i, j);
          p.slew_out_s = slew_at(n, k, i, j);
          out.push_back(p);
        }
    }
  return out;
}

std::vector<PinCap> synthetic_caps() {
  return {{"A1", "rise", "A2=0&B1=1", 2.1e-15}, {"A1", "fall", "A2=0&B1=1", 2.0e-15}, {"A2", "rise", "A1=0&B1=1", 2.3e-15},
          {"A2", "fall", "A1=0&B1=1", 2.2e-15}, {"B1", "rise", "A1=0&A2=1", 1.9e-15}, {"B1", "fall", "A1=0&A2=1", 1.8e-15}};
}

struct Built {
  CellPlan plan = synthetic_plan();
  husk::stress::Spec spec = ci_spec();
  std::vector<husk::spice::DeckStress> stress = stress_points(spec);
  CellModel model = build_model(plan, synthetic_points(plan, spec), synthetic_caps(), spec);
};

// Bilinear on one cell of a table: t, u the fractions along slew and load.
double bilinear(double v00, double v10, double v01, double v11, double t, double u) {
  return (1 - t) * (1 - u) * v00 + t * (1 - u) * v10 + (1 - t) * u * v01 + t * u * v11;
}

}  // namespace

TEST(Aged, ModelShape) {
  Built b;
  ASSERT_EQ(b.stress.size(), 6u);
  ASSERT_EQ(b.model.arcs.size(), 4u);
  const auto& a1_rise = b.model.arc("A1", "rise", "negative_unate");
  EXPECT_TRUE(a1_rise.pmos_driven);
  EXPECT_FALSE(b.model.arc("A1", "fall", "negative_unate").pmos_driven);
  EXPECT_EQ(a1_rise.states.size(), 1u);
  const auto& b1_rise = b.model.arc("B1", "rise", "negative_unate");
  ASSERT_EQ(b1_rise.states.size(), 2u);
  EXPECT_EQ(b1_rise.states[0].state, "A1=0&A2=1");
  EXPECT_EQ(b1_rise.states[1].state, "A1=1&A2=0");
  EXPECT_EQ(b1_rise.states[0].xs.size(), 5u);
  EXPECT_EQ(b.model.pin_cap_f.at("B1"), std::make_pair(1.9e-15, 1.8e-15));
}

TEST(Aged, AlphaZeroIsFreshBitForBit) {
  Built b;
  const double x = b.spec.x(0, b.spec.age_s(0.5));
  ASSERT_EQ(x, 0.0);
  const auto& g = b.plan.grid;
  for (size_t n = 0; n < b.plan.arcs.size(); ++n) {
    const auto& a = b.plan.arcs[n];
    const auto& edge = b.model.arc(a.arc.related_pin, a.out_edge, "negative_unate");
    const auto& st = edge.states[state_of(n)];
    for (size_t i = 0; i < g.slews_s.size(); ++i)
      for (size_t j = 0; j < g.loads_f.size(); ++j) {
        EXPECT_EQ(st.delay(g.slews_s[i], g.loads_f[j], x), fresh_delay(n, i, j)) << n << " " << i << " " << j;
        EXPECT_EQ(st.slew(g.slews_s[i], g.loads_f[j], x), fresh_slew(n, i, j)) << n << " " << i << " " << j;
      }
  }
  // The one-state group's table at x = 0 is the fresh table itself.
  Table delay, slew;
  b.model.arc("A1", "rise", "negative_unate").tables(x, delay, slew);
  for (size_t i = 0; i < g.slews_s.size(); ++i)
    for (size_t j = 0; j < g.loads_f.size(); ++j) {
      EXPECT_EQ(delay.values(i, j), fresh_delay(0, i, j));
      EXPECT_EQ(slew.values(i, j), fresh_slew(0, i, j));
    }
}

TEST(Aged, GridXIsFreshPlusDeltaAtGridPoints) {
  Built b;
  const double x = b.stress[2].x;  // 0.4
  const auto& g = b.plan.grid;
  for (size_t n = 0; n < b.plan.arcs.size(); ++n) {
    const auto& a = b.plan.arcs[n];
    const auto& st = b.model.arc(a.arc.related_pin, a.out_edge, "negative_unate").states[state_of(n)];
    for (size_t i = 0; i < g.slews_s.size(); ++i)
      for (size_t j = 0; j < g.loads_f.size(); ++j) {
        // D as measured: the aged point less the fresh one.
        double d = delay_at(n, 2, i, j) - fresh_delay(n, i, j);
        double s = slew_at(n, 2, i, j) - fresh_slew(n, i, j);
        EXPECT_EQ(st.delay(g.slews_s[i], g.loads_f[j], x), fresh_delay(n, i, j) + d) << n << " " << i << " " << j;
        EXPECT_EQ(st.slew(g.slews_s[i], g.loads_f[j], x), fresh_slew(n, i, j) + s) << n << " " << i << " " << j;
      }
  }
}

TEST(Aged, DeltaIsBilinearBetweenGridPoints) {
  Built b;
  const double x = b.stress[2].x;
  const auto& g = b.plan.grid;
  const auto& st = b.model.arc("A1", "rise", "negative_unate").states[0];
  // One point in each slew interval, the second one the last; off the grid in load.
  for (double slew : {110 * ps, 900 * ps}) {
    const double load = 3e-15;
    const size_t i = slew < g.slews_s[1] ? 0 : 1;
    double t = (slew - g.slews_s[i]) / (g.slews_s[i + 1] - g.slews_s[i]);
    double u = (load - g.loads_f[0]) / (g.loads_f[1] - g.loads_f[0]);
    double fresh = bilinear(fresh_delay(0, i, 0), fresh_delay(0, i + 1, 0), fresh_delay(0, i, 1),
                            fresh_delay(0, i + 1, 1), t, u);
    double d = bilinear(delta(0, 2, i, 0), delta(0, 2, i + 1, 0), delta(0, 2, i, 1), delta(0, 2, i + 1, 1), t, u);
    EXPECT_NEAR(st.delay(slew, load, x), fresh + d, 1e-9 * ps) << slew;
    // D alone, apart from the fresh table.
    EXPECT_NEAR(st.delay(slew, load, x) - st.delay(slew, load, 0), d, 1e-9 * ps) << slew;
  }
}

TEST(Aged, TimingGroupTakesLargestDelayAndLargestTransition) {
  Built b;
  const auto& edge = b.model.arc("B1", "rise", "negative_unate");
  const auto& g = b.plan.grid;
  for (size_t k : {size_t(0), size_t(3)}) {
    const double x = b.stress[k].x;
    Table delay, slew;
    edge.tables(x, delay, slew);
    ASSERT_EQ(delay.index_1, g.slews_s);
    ASSERT_EQ(delay.index_2, g.loads_f);
    for (size_t i = 0; i < g.slews_s.size(); ++i)
      for (size_t j = 0; j < g.loads_f.size(); ++j) {
        // ArcEdge 2 is state 0, 4 is state 1, both output rise.
        double d0 = delay_at(2, k, i, j), d1 = delay_at(4, k, i, j);
        double s0 = slew_at(2, k, i, j), s1 = slew_at(4, k, i, j);
        // The data are made so: state 1 slower at slew index 0, state 0 at the others.
        ASSERT_EQ(d1 > d0, i == 0);
        ASSERT_EQ(s1 < s0, i == 0);
        EXPECT_NEAR(delay.values(i, j), std::max(d0, d1), 1e-9 * ps) << k << " " << i << " " << j;
        EXPECT_NEAR(slew.values(i, j), std::max(s0, s1), 1e-9 * ps) << k << " " << i << " " << j;
        EXPECT_NEAR(edge.worst_slew(g.slews_s[i], g.loads_f[j], x), std::max(s0, s1), 1e-9 * ps);
        size_t which = 9;
        edge.worst_delay(g.slews_s[i], g.loads_f[j], x, &which);
        EXPECT_EQ(which, i == 0 ? 1u : 0u);
      }
  }
}

TEST(Aged, PmosDrivenDelayNeverFallsWithX) {
  Built b;
  int checked = 0;
  for (const auto& edge : b.model.arcs) {
    if (!edge.pmos_driven) continue;
    for (double slew : {20 * ps, 110 * ps, 900 * ps, 1500 * ps})
      for (double load : {1e-15, 3e-15, 8e-15}) {
        double last = edge.worst_delay(slew, load, 0);
        for (int step = 1; step <= 1000; ++step) {
          double x = step / 1000.0;
          double d = edge.worst_delay(slew, load, x);
          ASSERT_GE(d, last) << edge.related_pin << " slew " << slew << " load " << load << " x " << x;
          last = d;
        }
        ++checked;
      }
  }
  EXPECT_EQ(checked, 2 * 4 * 3);  // A1 and B1 rise
}

TEST(Aged, MissingPointFailsNamingIt) {
  auto plan = synthetic_plan();
  auto spec = ci_spec();
  auto points = synthetic_points(plan, spec);
  // B1->Y state 1, output rise, alpha 1 at 0.1296 H, last slew and load.
  auto it = std::find_if(points.begin(), points.end(), [&](const Point& p) {
    return p.arc == "B1->Y" && p.state == "A1=1&A2=0" && p.out_edge == "rise" && p.alpha == 1.0 &&
           p.age_s < spec.horizon_s && p.slew_s == 1500 * ps && p.load_f == 8e-15;
  });
  ASSERT_NE(it, points.end());
  const std::string key = it->key();
  points.erase(it);
  try {
    build_model(plan, points, synthetic_caps(), spec);
    ADD_FAILURE() << "build_model accepted a session without " << key;
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_NE(m.find(key), std::string::npos) << m;
    EXPECT_NE(m.find("nokit__o21ai_2"), std::string::npos) << m;
  }
}

TEST(Aged, XBeyondOneFails) {
  Built b;
  const auto& edge = b.model.arc("A1", "rise", "negative_unate");
  EXPECT_NO_THROW(edge.worst_delay(110 * ps, 3e-15, 1.0));
  EXPECT_THROW(edge.worst_delay(110 * ps, 3e-15, 1.0 + 1e-9), husk::Error);
  EXPECT_THROW(edge.states[0].slew(110 * ps, 3e-15, 1.0 + 1e-9), husk::Error);
  EXPECT_THROW(edge.worst_delay(110 * ps, 3e-15, -1e-9), husk::Error);
  Table delay, slew;
  EXPECT_THROW(edge.tables(1.0 + 1e-9, delay, slew), husk::Error);
}

TEST(Aged, RefinedGridIsReadFromThePoints) {
  auto plan = synthetic_plan();
  auto spec = ci_spec();
  // the session ran an added slew row at 600 ps
  auto refined = plan;
  refined.grid.slews_s = {20 * ps, 200 * ps, 600 * ps, 1500 * ps};
  auto points = synthetic_points(refined, spec);
  auto m = build_model(plan, points, synthetic_caps(), spec);
  EXPECT_EQ(m.grid.slews_s, refined.grid.slews_s);
  EXPECT_EQ(m.grid.loads_f, plan.grid.loads_f);
  Table delay, slew;
  m.arc("A1", "rise", "negative_unate").tables(0, delay, slew);
  EXPECT_EQ(delay.index_1.size(), 4u);
  EXPECT_EQ(delay.values(2, 1), fresh_delay(0, 2, 1));
}

TEST(Aged, MissingBaseLineFails) {
  auto plan = synthetic_plan();
  auto spec = ci_spec();
  auto thinner = plan;
  thinner.grid.slews_s = {20 * ps, 1500 * ps};
  auto m = husk_test::error_of([&] { build_model(plan, synthetic_points(thinner, spec), synthetic_caps(), spec); });
  EXPECT_NE(m.find("no slew row 2e-10"), std::string::npos) << m;
}

TEST(Aged, PointOffTheGridFails) {
  auto plan = synthetic_plan();
  auto spec = ci_spec();
  auto points = synthetic_points(plan, spec);
  // an aged point at a load that no fresh point has
  auto stray = points.back();
  stray.load_f = 5e-15;
  points.push_back(stray);
  auto m = husk_test::error_of([&] { build_model(plan, points, synthetic_caps(), spec); });
  EXPECT_NE(m.find("off the grid"), std::string::npos) << m;
}

// ---- store ----

namespace {

std::string case_path(const std::string& name) { return husk_test::source_dir() + "/tests/cases/unit/" + name; }

std::string error_of_read(const std::string& name) {
  try {
    husk::model::read_points_csv(case_path(name), "nokit", "o21ai_2");
  } catch (const husk::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "read_points_csv accepted " << name;
  return "";
}

// A file of its own under the system's temporary folder, removed at the end of the test.
struct TempFile {
  std::string path;
  explicit TempFile(const std::string& name)
      : path((std::filesystem::temp_directory_path() /
              ("husk_test_" + std::to_string(::getpid()) + "_" + name))
                 .string()) {}
  ~TempFile() { std::filesystem::remove(path); }
};

}  // namespace

TEST(Store, PointsRoundTripBitForBit) {
  auto plan = synthetic_plan();
  auto points = synthetic_points(plan, ci_spec());
  // Values that a short decimal form would not carry back.
  points[0].delay_s = 1.0 / 3 * 1e-11;
  points[1].delay_s = -(0.1 + 0.2) * 1e-12;
  points[2].slew_out_s = std::nextafter(2.5e-11, 1.0);
  points[3].tries = 4;
  TempFile file("points.csv");
  husk::write_file_atomic(file.path, husk::model::points_csv("nokit", "o21ai_2", points));
  auto back = husk::model::read_points_csv(file.path, "nokit", "o21ai_2");
  ASSERT_EQ(back.size(), points.size());
  for (size_t k = 0; k < points.size(); ++k) {
    const auto &a = points[k], &r = back[k];
    EXPECT_EQ(r.key(), a.key()) << k;
    EXPECT_EQ(r.arc, a.arc);
    EXPECT_EQ(r.out_edge, a.out_edge);
    EXPECT_EQ(r.sense, a.sense);
    EXPECT_EQ(r.state, a.state);
    EXPECT_EQ(r.group, a.group);
    EXPECT_EQ(r.alpha, a.alpha);
    EXPECT_EQ(r.age_s, a.age_s);
    EXPECT_EQ(r.slew_s, a.slew_s);
    EXPECT_EQ(r.load_f, a.load_f);
    EXPECT_EQ(r.tries, a.tries);
    EXPECT_EQ(r.delay_s, a.delay_s) << k;
    EXPECT_EQ(r.slew_out_s, a.slew_out_s) << k;
  }
}

TEST(Store, CapsRoundTripBitForBit) {
  auto caps = synthetic_caps();
  caps[0].cap_f = 1.0 / 3 * 1e-14;
  TempFile file("caps.csv");
  husk::write_file_atomic(file.path, husk::model::caps_csv("nokit", "o21ai_2", caps));
  auto back = husk::model::read_caps_csv(file.path, "nokit", "o21ai_2");
  ASSERT_EQ(back.size(), caps.size());
  for (size_t k = 0; k < caps.size(); ++k) {
    EXPECT_EQ(back[k].pin, caps[k].pin);
    EXPECT_EQ(back[k].in_edge, caps[k].in_edge);
    EXPECT_EQ(back[k].state, caps[k].state);
    EXPECT_EQ(back[k].cap_f, caps[k].cap_f);
  }
}

TEST(Store, GoodCaseReads) {
  // The cases below are this file with one fault each.
  auto rows = husk::model::read_points_csv(case_path("points_good.csv"), "nokit", "o21ai_2");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[1].delay_s, 3.25e-11);
}

TEST(Store, GarbledNumberFailsNamingFileLine) {
  auto m = error_of_read("points_garbled_number.csv");
  EXPECT_NE(m.find("points_garbled_number.csv:3"), std::string::npos) << m;
}

TEST(Store, NotANumberFailsNamingFileLine) {
  // "nan" is what strtod reads as not-a-number; a delay of NaN is as garbled as "3.25e-1l1".
  auto m = error_of_read("points_nan_delay.csv");
  EXPECT_NE(m.find("points_nan_delay.csv:3"), std::string::npos) << m;
}

TEST(Store, WrongHeaderFailsNamingFileLine) {
  auto m = error_of_read("points_wrong_header.csv");
  EXPECT_NE(m.find("points_wrong_header.csv:1"), std::string::npos) << m;
}

TEST(Store, RowOfAnotherCellFailsNamingFileLine) {
  auto m = error_of_read("points_other_cell.csv");
  EXPECT_NE(m.find("points_other_cell.csv:3"), std::string::npos) << m;
  EXPECT_NE(m.find("nand2_1"), std::string::npos) << m;
}

TEST(Store, ShortRowFailsNamingFileLine) {
  auto m = error_of_read("points_short_row.csv");
  EXPECT_NE(m.find("points_short_row.csv:2"), std::string::npos) << m;
}

// ---- grid ----

TEST(Grid, FreshGrid) {
  const double cmax = 0.181284e-12;
  auto g = husk::model::fresh_grid(cmax);
  ASSERT_EQ(g.slews_s.size(), 9u);
  ASSERT_EQ(g.loads_f.size(), 8u);
  EXPECT_EQ(g.slews_s.front(), 5e-12);
  EXPECT_EQ(g.slews_s.back(), 1.5e-9);
  for (size_t k = 1; k < g.slews_s.size(); ++k) EXPECT_GT(g.slews_s[k], g.slews_s[k - 1]) << k;
  // The extra row lies between the 7th and the last, near their geometric mean.
  EXPECT_GT(g.slews_s[7], g.slews_s[6]);
  EXPECT_LT(g.slews_s[7], g.slews_s[8]);
  EXPECT_NEAR(g.slews_s[7], std::sqrt(g.slews_s[6] * g.slews_s[8]), 1e-3 * g.slews_s[7]);
  EXPECT_EQ(g.loads_f.front(), 0.5e-15);
  EXPECT_EQ(g.loads_f.back(), cmax);
  for (size_t k = 1; k < g.loads_f.size(); ++k) EXPECT_GT(g.loads_f[k], g.loads_f[k - 1]) << k;
}

TEST(Grid, MaxCapacitanceBelowOneFemtofaradFails) {
  EXPECT_THROW(husk::model::fresh_grid(0.99e-15), husk::Error);
  EXPECT_NO_THROW(husk::model::fresh_grid(1.01e-15));
}
