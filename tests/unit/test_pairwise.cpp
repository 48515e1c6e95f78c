// Pairwise model form
#include <gtest/gtest.h>

#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "model/aged.hpp"
#include "model/groups.hpp"
#include "model/pchip.hpp"
#include "support.hpp"

using husk::model::Form;
using husk::model::GroupDelta;
using husk::model::StateModel;
using husk::model::StressVector;
using husk::model::Table;

namespace {

constexpr double ps = 1e-12, ff = 1e-15;
constexpr double tolerance_s = 1e-18;

// The whole grid and the group grid inside it, which leaves out 100 ps and 8 fF
const std::vector<double> slews{10 * ps, 50 * ps, 100 * ps, 200 * ps}, loads{1 * ff, 4 * ff, 8 * ff, 16 * ff};
const std::vector<double> group_slews{10 * ps, 50 * ps, 200 * ps}, group_loads{1 * ff, 4 * ff, 16 * ff};
const std::vector<double> knots{0.24, 0.4, 0.6, 0.8, 1.0};

// Fresh delay and the shape of D_all in ps on the whole grid, and the shape of the lines on the
// group grid. No two entries are equal, and D_all is not bilinear across a group grid cell.
const double fresh_ps[4][4] = {{100, 130, 160, 220}, {110, 142, 175, 240}, {125, 160, 196, 268}, {150, 190, 232, 315}};
const double all_shape[4][4] = {{20, 26, 33, 47}, {24, 31, 39, 55}, {30, 38, 47, 66}, {41, 51, 63, 88}};
const double line_shape[3][3] = {{10, 13, 21}, {12, 16, 25}, {19, 24, 37}};

// A measured line of the (A, B) plane. D_all is (x + x^2) times its shape and a line is
// scale (x + bend x^2) times its shape, so each line has its own curve in x.
struct Line {
  std::string group, low;
  size_t ray;  // index into ray_ratios(), where low is set
  double scale, bend;
  double ratio() const { return low.empty() ? 0.0 : husk::model::ray_ratios()[ray]; }
  std::string label() const { return low.empty() ? group : husk::model::ray_label(group, low, ray); }
};
const std::vector<Line> lines = {{"A", "", 0, 0.5, 0.5},  {"A", "B", 0, 1.15, 0.7}, {"A", "B", 1, 1.7, 0.9},
                                 {"B", "", 0, 0.6, 0.3},  {"B", "A", 0, 0.95, 0.6}, {"B", "A", 1, 1.3, 1.2}};

double all_at(double x, size_t i, size_t j) { return (x + x * x) * all_shape[i][j] * ps; }
double line_at(const Line& line, double x, size_t i, size_t j) {
  return line.scale * (x + line.bend * x * x) * line_shape[i][j] * ps;
}

template <typename Value>
Table table_of(const std::vector<double>& slew_axis, const std::vector<double>& load_axis, Value value) {
  Table table(slew_axis, load_axis);
  for (size_t i = 0; i < slew_axis.size(); ++i)
    for (size_t j = 0; j < load_axis.size(); ++j) table.values(i, j) = value(i, j);
  return table;
}

// Two active groups A and B with C skipped, every line measured
StateModel pair_model() {
  StateModel model;
  model.state = "C=1";
  model.side = {{"C", true}};
  model.fresh_delay = table_of(slews, loads, [](size_t i, size_t j) { return fresh_ps[i][j] * ps; });
  model.fresh_slew = table_of(slews, loads, [](size_t i, size_t j) { return 0.8 * fresh_ps[i][j] * ps; });
  model.xs = knots;
  model.active = {"A", "B"};
  model.skipped = {"C"};
  for (double x : knots) {
    model.aged_delay.push_back(table_of(slews, loads, [&](size_t i, size_t j) { return all_at(x, i, j); }));
    model.aged_slew.push_back(table_of(slews, loads, [&](size_t i, size_t j) { return 0.5 * all_at(x, i, j); }));
  }
  for (auto& line : lines) {
    GroupDelta delta{line.group, {}, {}, line.low, line.ratio()};
    for (double x : knots) {
      delta.delay.push_back(table_of(group_slews, group_loads, [&](size_t i, size_t j) { return line_at(line, x, i, j); }));
      delta.slew.push_back(table_of(group_slews, group_loads, [&](size_t i, size_t j) { return 0.5 * line_at(line, x, i, j); }));
    }
    (line.low.empty() ? model.groups : model.rays).push_back(delta);
  }
  return model;
}

// A line's cubic in x through D(0) = 0 at a point of the group grid, which is also (i_whole,
// j_whole) of the whole grid; a line with no group is D_all
double cubic_at(const Line* line, double x, size_t i, size_t j, size_t i_whole, size_t j_whole) {
  std::vector<double> xs{0.0}, ys{0.0};
  for (double knot : knots) {
    xs.push_back(knot);
    ys.push_back(line ? line_at(*line, knot, i, j) : all_at(knot, i_whole, j_whole));
  }
  return husk::model::Pchip(xs, ys, "test line")(x);
}

// The group grid's point (50 ps, 4 fF) is (1, 1) of both grids
constexpr double slew_s = 50 * ps, load_f = 4 * ff;
double cubic(const Line* line, double x) { return cubic_at(line, x, 1, 1, 1, 1); }

const Line& line_of(const std::string& group, const std::string& low, size_t ray) {
  for (auto& line : lines)
    if (line.group == group && line.low == low && (low.empty() || line.ray == ray)) return line;
  throw husk::Error("no line " + group + ":" + low);
}

// The PCHIP in r over 0, 1/3, 2/3 and 1 at r = 1/2, which lies mid-way in [1/3, 2/3], for
// rising lines. Both inner slopes take the harmonic mean of the secants either side (the widths
// are equal), and the Hermite basis at t = 1/2 is h00 = h01 = 1/2, h10 = 1/8 and h11 = -1/8.
struct AtHalf {
  double secant[3], slope_third, slope_two_thirds, mid, slope_term, value;
};
AtHalf at_half(const double line[4]) {
  AtHalf out;
  for (size_t k = 0; k < 3; ++k) out.secant[k] = (line[k + 1] - line[k]) / (1.0 / 3);
  out.slope_third = 2 / (1 / out.secant[0] + 1 / out.secant[1]);
  out.slope_two_thirds = 2 / (1 / out.secant[1] + 1 / out.secant[2]);
  out.mid = (line[1] + line[2]) / 2;
  out.slope_term = (1.0 / 3) * (out.slope_third - out.slope_two_thirds) / 8;
  out.value = out.mid + out.slope_term;
  return out;
}

}  // namespace

TEST(PairwiseForm, OnEachMeasuredLineTheModelIsThatLinesCubic) {
  auto model = pair_model();
  const double fresh = 142 * ps, top = 0.75;

  // Put the higher group at 0.75 and the lower one at 0, 1/3 or 2/3 of it
  for (auto& line : lines) {
    std::string other = line.group == "A" ? "B" : "A";
    StressVector x{{line.group, top}, {other, line.ratio() * top}, {"C", 0.0}};
    double want = fresh + cubic(&line, top);
    double got = model.delay(slew_s, load_f, x, Form::pairwise);
    std::printf("line %s at x %.2f: model %.6f ps, cubic %.6f ps\n", line.label().c_str(), top, got / ps, want / ps);
    EXPECT_NEAR(got, want, tolerance_s) << line.label();
  }

  // Take D_all at uniform stress, bit for bit as the uniform model
  StressVector uniform{{"A", top}, {"B", top}, {"C", 0.0}};
  double at_uniform = model.delay(slew_s, load_f, uniform, Form::pairwise);
  EXPECT_EQ(at_uniform, model.delay(slew_s, load_f, top));
  EXPECT_NEAR(at_uniform, fresh + cubic(nullptr, top), tolerance_s);
  std::printf("uniform at x %.2f: model %.6f ps\n", top, at_uniform / ps);

  // Meet D_all from the pairwise side as r reaches 1
  StressVector near{{"A", top}, {"B", top * (1 - 1e-9)}, {"C", 0.0}};
  EXPECT_NEAR(model.delay(slew_s, load_f, near, Form::pairwise), at_uniform, tolerance_s);
}

TEST(PairwiseForm, BetweenTheRaysWorkedByHand) {
  auto model = pair_model();

  // x_A 0.75 and x_B 0.375: A is higher and r = 0.375 / 0.75 = 1/2
  StressVector x{{"A", 0.75}, {"B", 0.375}, {"C", 0.0}};

  // Take each line at x = 0.75 (ps): A alone 8.250781, A:B:1/3 21.047947, A:B:2/3 34.176186 and
  // D_all 40.695629
  const double line[4] = {cubic(&line_of("A", "", 0), 0.75), cubic(&line_of("A", "B", 0), 0.75),
                          cubic(&line_of("A", "B", 1), 0.75), cubic(nullptr, 0.75)};
  EXPECT_NEAR(line[0] / ps, 8.250781, 1e-6);
  EXPECT_NEAR(line[1] / ps, 21.047947, 1e-6);
  EXPECT_NEAR(line[2] / ps, 34.176186, 1e-6);
  EXPECT_NEAR(line[3] / ps, 40.695629, 1e-6);

  // Run the PCHIP in r
  //   secants: 3 (21.047947 - 8.250781) = 38.391497, 3 (34.176186 - 21.047947) = 39.384717,
  //            3 (40.695629 - 34.176186) = 19.558330
  //   slope at 1/3: 2 / (1 / 38.391497 + 1 / 39.384717) = 38.881765
  //   slope at 2/3: 2 / (1 / 39.384717 + 1 / 19.558330) = 26.137071
  //   value: (21.047947 + 34.176186) / 2 + (1/3) (38.881765 - 26.137071) / 8
  //        = 27.612067 + 0.531029 = 28.143095
  auto hand = at_half(line);
  EXPECT_NEAR(hand.secant[0] / ps, 38.391497, 1e-6);
  EXPECT_NEAR(hand.secant[1] / ps, 39.384717, 1e-6);
  EXPECT_NEAR(hand.secant[2] / ps, 19.558330, 1e-6);
  EXPECT_NEAR(hand.slope_third / ps, 38.881765, 1e-6);
  EXPECT_NEAR(hand.slope_two_thirds / ps, 26.137071, 1e-6);
  EXPECT_NEAR(hand.value / ps, 28.143095, 1e-6);

  // Add the fresh delay: 142 + 28.143095 = 170.143095 ps
  double by_hand = 142 * ps + hand.value;
  double got = model.delay(slew_s, load_f, x, Form::pairwise);
  std::printf("A 0.75, B 0.375: by hand %.6f ps, model %.6f ps\n", by_hand / ps, got / ps);
  EXPECT_NEAR(got, by_hand, tolerance_s);

  // Check that a straight line in r between the rays would miss by the slope term
  EXPECT_GT(std::fabs(got - (142 * ps + hand.mid)), 0.5 * ps);
}

TEST(PairwiseForm, BothOrdersTakeTheHigherGroupsRays) {
  auto model = pair_model();
  StressVector a_high{{"A", 0.75}, {"B", 0.375}, {"C", 0.0}}, b_high{{"A", 0.375}, {"B", 0.75}, {"C", 0.0}};

  // Work A high out as in BetweenTheRaysWorkedByHand: 142 + 28.143095 = 170.143095 ps
  const double from_a[4] = {cubic(&line_of("A", "", 0), 0.75), cubic(&line_of("A", "B", 0), 0.75),
                            cubic(&line_of("A", "B", 1), 0.75), cubic(nullptr, 0.75)};
  double a_by_hand = 142 * ps + at_half(from_a).value;
  EXPECT_NEAR(a_by_hand / ps, 170.143095, 1e-6);

  // Work B high out from B alone 8.820419, B:A:1/3 16.531948, B:A:2/3 29.646936, D_all 40.695629
  //   secants: 23.134588, 39.344966, 33.146079
  //   slope at 1/3: 2 / (1 / 23.134588 + 1 / 39.344966) = 29.136878
  //   slope at 2/3: 2 / (1 / 39.344966 + 1 / 33.146079) = 35.980481
  //   value: (16.531948 + 29.646936) / 2 + (1/3) (29.136878 - 35.980481) / 8
  //        = 23.089442 - 0.285150 = 22.804292, and 142 + 22.804292 = 164.804292 ps
  const double from_b[4] = {cubic(&line_of("B", "", 0), 0.75), cubic(&line_of("B", "A", 0), 0.75),
                            cubic(&line_of("B", "A", 1), 0.75), cubic(nullptr, 0.75)};
  auto b_hand = at_half(from_b);
  EXPECT_NEAR(from_b[0] / ps, 8.820419, 1e-6);
  EXPECT_NEAR(from_b[1] / ps, 16.531948, 1e-6);
  EXPECT_NEAR(from_b[2] / ps, 29.646936, 1e-6);
  EXPECT_NEAR(b_hand.slope_third / ps, 29.136878, 1e-6);
  EXPECT_NEAR(b_hand.slope_two_thirds / ps, 35.980481, 1e-6);
  double b_by_hand = 142 * ps + b_hand.value;
  EXPECT_NEAR(b_by_hand / ps, 164.804292, 1e-6);

  // Compare in both orders of the vector and of the active list. The two hand values lie 5.3 ps
  // apart, so the rays of the wrong direction would show.
  EXPECT_GT(std::fabs(a_by_hand - b_by_hand), 5 * ps);
  for (auto active : {std::vector<std::string>{"A", "B"}, std::vector<std::string>{"B", "A"}}) {
    model.active = active;
    double a_got = model.delay(slew_s, load_f, a_high, Form::pairwise);
    double b_got = model.delay(slew_s, load_f, b_high, Form::pairwise);
    std::printf("active %s %s: A high %.6f ps (by hand %.6f), B high %.6f ps (by hand %.6f)\n", active[0].c_str(),
                active[1].c_str(), a_got / ps, a_by_hand / ps, b_got / ps, b_by_hand / ps);
    EXPECT_NEAR(a_got, a_by_hand, tolerance_s) << active[0];
    EXPECT_NEAR(b_got, b_by_hand, tolerance_s) << active[0];
  }
}

TEST(PairwiseForm, MissingRaysFailNamingTheGroups) {
  auto model = pair_model();
  model.rays.erase(model.rays.begin(), model.rays.begin() + 2);
  ASSERT_EQ(model.rays.front().group, "B");
  StressVector x{{"A", 0.75}, {"B", 0.375}, {"C", 0.0}};
  auto message = husk_test::error_of([&] { model.delay(slew_s, load_f, x, Form::pairwise); });
  std::printf("no rays from A: %s\n", message.c_str());
  EXPECT_NE(message.find("from A to B"), std::string::npos) << message;
}

TEST(PairwiseForm, MissingOneRayFailsNamingTheGroups) {
  auto model = pair_model();
  model.rays.erase(model.rays.begin() + 1);
  ASSERT_EQ(model.rays[0].group + model.rays[0].low + model.rays[1].group, "ABB");
  StressVector x{{"A", 0.75}, {"B", 0.375}, {"C", 0.0}};
  auto message = husk_test::error_of([&] { model.delay(slew_s, load_f, x, Form::pairwise); });
  std::printf("no ray A:B:2/3: %s\n", message.c_str());
  EXPECT_NE(message.find("A"), std::string::npos) << message;
  EXPECT_NE(message.find("B"), std::string::npos) << message;
}

TEST(PairwiseForm, OffTheGroupGridTheLineIsDAllPlusTheBilinearDifference) {
  auto model = pair_model();

  // Take 150 ps and 12 fF, mid-way in the whole grid's last cell and at 2/3 of the group grid's
  // last cell on each axis, with A at the knot 0.6 and B fresh, so r = 0 and the line is A alone
  // at its knot
  const double slew = 150 * ps, load = 12 * ff;
  StressVector x{{"A", 0.6}, {"B", 0.0}, {"C", 0.0}};

  // Work it out
  //   fresh: (196 + 232 + 268 + 315) / 4 = 252.75
  //   D_all at 0.6 is 0.96 times its shape: 0.96 (47 + 63 + 66 + 88) / 4 = 63.36
  //   A at 0.6 is 0.5 (0.6 + 0.5 x 0.36) = 0.39 times its shape; at 50 and 200 ps, 4 and 16 fF
  //     A: 0.39 (16, 24, 25, 37) = 6.24, 9.36, 9.75, 14.43
  //     D_all: 0.96 (31, 51, 55, 88) = 29.76, 48.96, 52.8, 84.48
  //     difference: -23.52, -39.6, -43.05, -70.05
  //   weights at t = (150 - 50) / 150 = 2/3 and u = (12 - 4) / 12 = 2/3: 1/9, 2/9, 2/9, 4/9
  //     (-23.52 - 2 x 39.6 - 2 x 43.05 - 4 x 70.05) / 9 = -469.02 / 9 = -52.113333
  //   line: 63.36 - 52.113333 = 11.246667, delay 252.75 + 11.246667 = 263.996667 ps
  const double fresh = (196 + 232 + 268 + 315) / 4.0;
  const double all = 0.96 * (47 + 63 + 66 + 88) / 4.0;
  const double difference = (1 * (0.39 * 16 - 0.96 * 31) + 2 * (0.39 * 24 - 0.96 * 51) + 2 * (0.39 * 25 - 0.96 * 55) +
                             4 * (0.39 * 37 - 0.96 * 88)) /
                            9;
  EXPECT_NEAR(fresh, 252.75, 1e-9);
  EXPECT_NEAR(all, 63.36, 1e-9);
  EXPECT_NEAR(difference, -52.113333, 1e-6);
  const double by_hand = (fresh + all + difference) * ps;
  EXPECT_NEAR(by_hand / ps, 263.996667, 1e-6);

  double got = model.delay(slew, load, x, Form::pairwise);
  std::printf("A 0.6, B 0 at 150 ps, 12 fF: by hand %.6f ps, model %.6f ps\n", by_hand / ps, got / ps);
  EXPECT_NEAR(got, by_hand, tolerance_s);

  // Check that the line alone, bilinear on the group grid, would miss: (6.24 + 2 x 9.36 + 2 x
  // 9.75 + 4 x 14.43) / 9 = 11.353333
  const double line_alone = (6.24 + 2 * 9.36 + 2 * 9.75 + 4 * 14.43) / 9;
  EXPECT_GT(std::fabs(got - (fresh + line_alone) * ps), 0.1 * ps);
}

TEST(PairwiseForm, SkippedGroupsXChangesNothing) {
  auto model = pair_model();
  const std::vector<StressVector> vectors = {{{"A", 0.75}, {"B", 0.375}},
                                             {{"A", 0.375}, {"B", 0.75}},
                                             {{"A", 0.75}, {"B", 0.25}},
                                             {{"A", 0.6}, {"B", 0.6}}};
  const double points[][2] = {{50 * ps, 4 * ff}, {150 * ps, 12 * ff}};
  for (auto& base : vectors)
    for (auto& point : points) {
      double without = model.delay(point[0], point[1], base, Form::pairwise);
      for (double c : {0.0, 0.3, 1.0}) {
        auto x = base;
        x["C"] = c;
        EXPECT_EQ(model.delay(point[0], point[1], x, Form::pairwise), without)
            << "A " << base.at("A") << ", B " << base.at("B") << ", C " << c;
      }
      std::printf("A %.3f, B %.3f at %.0f ps, %.0f fF: %.6f ps with C absent, 0, 0.3 and 1\n", base.at("A"), base.at("B"),
                  point[0] / ps, point[1] / ff, without / ps);
    }
}
