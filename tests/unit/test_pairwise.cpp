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
// rising values. Both inner slopes take the harmonic mean of the secants either side (the widths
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

// The cubic in x through 0 and values at the knots
double cubic_through(const std::vector<double>& values, double x) {
  std::vector<double> xs{0.0}, ys{0.0};
  xs.insert(xs.end(), knots.begin(), knots.end());
  ys.insert(ys.end(), values.begin(), values.end());
  return husk::model::Pchip(xs, ys, "test interaction")(x);
}

// The interaction that a ray measures at each knot at (50 ps, 4 fF): the ray less the higher
// group's line at that knot and the lower group's cubic at the ray's ratio of it
struct Interaction {
  std::vector<double> ray, high, low, value;
};
Interaction interaction_of(const Line& ray) {
  Interaction out;
  for (double knot : knots) {
    out.ray.push_back(line_at(ray, knot, 1, 1));
    out.high.push_back(line_at(line_of(ray.group, "", 0), knot, 1, 1));
    out.low.push_back(cubic(&line_of(ray.low, "", 0), ray.ratio() * knot));
    out.value.push_back(out.ray.back() - out.high.back() - out.low.back());
  }
  return out;
}

// The pairwise form at (50 ps, 4 fF) with the higher group at top and the lower at half of it:
// fresh, both own lines, and the interaction in r at 1/2. The interaction is the cubic of each
// ray's interaction at top at r = 1/3 and 2/3, and D_all less both own lines at top at r = 1.
struct Pairwise {
  double own, lower, interaction[4];
  AtHalf in_ratio;
  double delay;
};
Pairwise pairwise_by_hand(const std::string& high, const std::string& low, double top) {
  Pairwise out;
  const Line &high_line = line_of(high, "", 0), &low_line = line_of(low, "", 0);
  out.own = cubic(&high_line, top);
  out.lower = cubic(&low_line, top / 2);
  out.interaction[0] = 0;
  for (size_t ray = 0; ray < 2; ++ray)
    out.interaction[ray + 1] = cubic_through(interaction_of(line_of(high, low, ray)).value, top);
  out.interaction[3] = cubic(nullptr, top) - out.own - cubic(&low_line, top);
  out.in_ratio = at_half(out.interaction);
  out.delay = 142 * ps + out.own + out.lower + out.in_ratio.value;
  return out;
}

void expect_knots(const std::vector<double>& got, const std::vector<double>& want_ps, const std::string& what) {
  ASSERT_EQ(got.size(), want_ps.size()) << what;
  for (size_t k = 0; k < got.size(); ++k) EXPECT_NEAR(got[k] / ps, want_ps[k], 1e-6) << what << " at " << knots[k];
}

}  // namespace

TEST(PairwiseForm, OnEachMeasuredLineTheModelMeetsItsKnots) {
  auto model = pair_model();

  // Put the higher group at each knot and the lower one at 0, 1/3 or 2/3 of it, at every point of
  // the group grid: the model is fresh plus the line's measured value there
  const size_t whole_index[3] = {0, 1, 3};
  size_t compared = 0;
  for (auto& line : lines) {
    std::string other = line.group == "A" ? "B" : "A";
    for (double top : knots)
      for (size_t i = 0; i < group_slews.size(); ++i)
        for (size_t j = 0; j < group_loads.size(); ++j) {
          StressVector x{{line.group, top}, {other, line.ratio() * top}, {"C", 0.0}};
          double want = fresh_ps[whole_index[i]][whole_index[j]] * ps + line_at(line, top, i, j);
          EXPECT_NEAR(model.delay(group_slews[i], group_loads[j], x, Form::pairwise), want, tolerance_s)
              << line.label() << " at " << top << ", " << group_slews[i] / ps << " ps, " << group_loads[j] / ff << " fF";
          ++compared;
        }
  }
  std::printf("%zu knots at group grid points on the six lines compared\n", compared);

  // Put the higher group at 0.75, between the knots. A group alone is its own cubic there. On a
  // ray the model is the form's sum of both own lines and the ray's interaction cubic, which lies
  // within 0.001 ps of the ray's own cubic for these smooth lines.
  const double fresh = 142 * ps, top = 0.75;
  for (auto& line : lines) {
    std::string other = line.group == "A" ? "B" : "A";
    StressVector x{{line.group, top}, {other, line.ratio() * top}, {"C", 0.0}};
    double own_cubic = fresh + cubic(&line, top), want = own_cubic;
    if (!line.low.empty())
      want = fresh + cubic(&line_of(line.group, "", 0), top) + cubic(&line_of(line.low, "", 0), line.ratio() * top) +
             cubic_through(interaction_of(line).value, top);
    double got = model.delay(slew_s, load_f, x, Form::pairwise);
    std::printf("line %s at x %.2f: model %.6f ps, form by hand %.6f ps, the line's cubic %.6f ps\n", line.label().c_str(), top,
                got / ps, want / ps, own_cubic / ps);
    EXPECT_NEAR(got, want, tolerance_s) << line.label();
    EXPECT_LT(std::fabs(got - own_cubic), 0.001 * ps) << line.label();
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
  auto hand = pairwise_by_hand("A", "B", 0.75);

  // Take the own lines (ps): A at 0.75 8.250781, B at 0.375 4.004362
  EXPECT_NEAR(hand.own / ps, 8.250781, 1e-6);
  EXPECT_NEAR(hand.lower / ps, 4.004362, 1e-6);

  // Take each ray less A at the knot and less B's cubic at the ray's share of the knot (ps, at the
  // knots 0.24, 0.4, 0.6, 0.8 and 1.0)
  //   A:B:1/3     5.157888   9.420800  15.676800  22.963200  31.280000
  //   A           2.150400   3.840000   6.240000   8.960000  12.000000
  //   B at x/3    0.788340   1.334733   2.038181   2.762754   3.517898
  //   less both   2.219148   4.246067   7.398619  11.240446  15.762102, cubic at 0.75 10.218328
  //   A:B:2/3     7.938048  14.796800  25.132800  37.427200  51.680000
  //   B at 2x/3   1.613543   2.762754   4.300800   5.940190   7.679593
  //   less both   4.174105   8.194046  14.592000  22.527010  32.000407, cubic at 0.75 20.404760
  // At r = 1 take D_all less both own lines at 0.75: 40.695629 - 8.250781 - 8.820419 = 23.624430
  auto third = interaction_of(line_of("A", "B", 0)), two_thirds = interaction_of(line_of("A", "B", 1));
  expect_knots(third.ray, {5.157888, 9.420800, 15.676800, 22.963200, 31.280000}, "A:B:1/3");
  expect_knots(third.high, {2.150400, 3.840000, 6.240000, 8.960000, 12.000000}, "A");
  expect_knots(third.low, {0.788340, 1.334733, 2.038181, 2.762754, 3.517898}, "B at x/3");
  expect_knots(third.value, {2.219148, 4.246067, 7.398619, 11.240446, 15.762102}, "A:B:1/3 less both");
  expect_knots(two_thirds.ray, {7.938048, 14.796800, 25.132800, 37.427200, 51.680000}, "A:B:2/3");
  expect_knots(two_thirds.low, {1.613543, 2.762754, 4.300800, 5.940190, 7.679593}, "B at 2x/3");
  expect_knots(two_thirds.value, {4.174105, 8.194046, 14.592000, 22.527010, 32.000407}, "A:B:2/3 less both");
  EXPECT_NEAR(hand.interaction[1] / ps, 10.218328, 1e-6);
  EXPECT_NEAR(hand.interaction[2] / ps, 20.404760, 1e-6);
  EXPECT_NEAR(cubic(nullptr, 0.75) / ps, 40.695629, 1e-6);
  EXPECT_NEAR(hand.interaction[3] / ps, 23.624430, 1e-6);

  // Run the PCHIP in r
  //   secants: 3 (10.218328) = 30.654983, 3 (20.404760 - 10.218328) = 30.559298,
  //            3 (23.624430 - 20.404760) = 9.659007
  //   slope at 1/3: 2 / (1 / 30.654983 + 1 / 30.559298) = 30.607066
  //   slope at 2/3: 2 / (1 / 30.559298 + 1 / 9.659007) = 14.678514
  //   value: (10.218328 + 20.404760) / 2 + (1/3) (30.607066 - 14.678514) / 8
  //        = 15.311544 + 0.663690 = 15.975234
  EXPECT_NEAR(hand.in_ratio.secant[0] / ps, 30.654983, 1e-6);
  EXPECT_NEAR(hand.in_ratio.secant[1] / ps, 30.559298, 1e-6);
  EXPECT_NEAR(hand.in_ratio.secant[2] / ps, 9.659007, 1e-6);
  EXPECT_NEAR(hand.in_ratio.slope_third / ps, 30.607066, 1e-6);
  EXPECT_NEAR(hand.in_ratio.slope_two_thirds / ps, 14.678514, 1e-6);
  EXPECT_NEAR(hand.in_ratio.value / ps, 15.975234, 1e-6);

  // Add fresh and the own lines: 142 + 8.250781 + 4.004362 + 15.975234 = 170.230377 ps
  EXPECT_NEAR(hand.delay / ps, 170.230377, 1e-6);
  double got = model.delay(slew_s, load_f, x, Form::pairwise);
  std::printf("A 0.75, B 0.375: by hand %.6f ps, model %.6f ps\n", hand.delay / ps, got / ps);
  EXPECT_NEAR(got, hand.delay, tolerance_s);

  // Check that the sum without the interaction (154.255143 ps), with twice it (186.205610 ps) and
  // with a straight line in r between the rays (169.566687 ps) would each miss
  const double own_lines = 142 * ps + hand.own + hand.lower;
  EXPECT_NEAR(own_lines / ps, 154.255143, 1e-6);
  for (double wrong : {own_lines, own_lines + 2 * hand.in_ratio.value, own_lines + hand.in_ratio.mid})
    EXPECT_GT(std::fabs(got - wrong), 0.5 * ps) << wrong / ps;
}

TEST(PairwiseForm, BothOrdersTakeTheHigherGroupsRays) {
  auto model = pair_model();
  StressVector a_high{{"A", 0.75}, {"B", 0.375}, {"C", 0.0}}, b_high{{"A", 0.375}, {"B", 0.75}, {"C", 0.0}};

  // Work A high out as in BetweenTheRaysWorkedByHand: 170.230377 ps
  auto from_a = pairwise_by_hand("A", "B", 0.75);
  EXPECT_NEAR(from_a.delay / ps, 170.230377, 1e-6);

  // Work B high out the same way (ps, at the knots 0.24 to 1.0)
  //   own lines: B at 0.75 8.820419, A at 0.375 3.561798
  //   B:A:1/3 less both  1.034761   2.094950   3.841614   6.059041   8.731852, cubic at 0.75 5.463303
  //   B:A:2/3 less both  2.571282   5.598241  10.828800  17.685162  26.169712, cubic at 0.75 15.825510
  //   r = 1: 40.695629 - 8.820419 - 8.250781 = 23.624430, as for A high
  //   secants: 16.389909, 31.086621, 23.396759
  //   slope at 1/3: 2 / (1 / 16.389909 + 1 / 31.086621) = 21.463527
  //   slope at 2/3: 2 / (1 / 31.086621 + 1 / 23.396759) = 26.699011
  //   value: (5.463303 + 15.825510) / 2 + (1/3) (21.463527 - 26.699011) / 8
  //        = 10.644406 - 0.218145 = 10.426261
  //   delay: 142 + 8.820419 + 3.561798 + 10.426261 = 164.808478 ps
  auto from_b = pairwise_by_hand("B", "A", 0.75);
  EXPECT_NEAR(from_b.own / ps, 8.820419, 1e-6);
  EXPECT_NEAR(from_b.lower / ps, 3.561798, 1e-6);
  expect_knots(interaction_of(line_of("B", "A", 0)).value, {1.034761, 2.094950, 3.841614, 6.059041, 8.731852},
               "B:A:1/3 less both");
  expect_knots(interaction_of(line_of("B", "A", 1)).value, {2.571282, 5.598241, 10.828800, 17.685162, 26.169712},
               "B:A:2/3 less both");
  EXPECT_NEAR(from_b.interaction[1] / ps, 5.463303, 1e-6);
  EXPECT_NEAR(from_b.interaction[2] / ps, 15.825510, 1e-6);
  EXPECT_NEAR(from_b.interaction[3] / ps, 23.624430, 1e-6);
  EXPECT_NEAR(from_b.in_ratio.slope_third / ps, 21.463527, 1e-6);
  EXPECT_NEAR(from_b.in_ratio.slope_two_thirds / ps, 26.699011, 1e-6);
  EXPECT_NEAR(from_b.in_ratio.value / ps, 10.426261, 1e-6);
  EXPECT_NEAR(from_b.delay / ps, 164.808478, 1e-6);

  // Take A high with B's rays in place of A's: the interaction runs 0, 5.463303, 15.825510 and
  // 23.624430 ps, and the delay lands at 164.681404 ps
  double rays_of_b[4] = {0, from_b.interaction[1], from_b.interaction[2], from_b.interaction[3]};
  double a_with_b_rays = 142 * ps + from_a.own + from_a.lower + at_half(rays_of_b).value;
  EXPECT_NEAR(a_with_b_rays / ps, 164.681404, 1e-6);

  // Compare in both orders of the vector and of the active list. The two hand values lie 5.4 ps
  // apart, and A high with B's rays 5.5 ps from A's own, so the rays of the wrong direction would
  // show.
  EXPECT_GT(std::fabs(from_a.delay - from_b.delay), 5 * ps);
  EXPECT_GT(std::fabs(from_a.delay - a_with_b_rays), 5 * ps);
  for (auto active : {std::vector<std::string>{"A", "B"}, std::vector<std::string>{"B", "A"}}) {
    model.active = active;
    double a_got = model.delay(slew_s, load_f, a_high, Form::pairwise);
    double b_got = model.delay(slew_s, load_f, b_high, Form::pairwise);
    std::printf("active %s %s: A high %.6f ps (by hand %.6f), B high %.6f ps (by hand %.6f)\n", active[0].c_str(),
                active[1].c_str(), a_got / ps, from_a.delay / ps, b_got / ps, from_b.delay / ps);
    EXPECT_NEAR(a_got, from_a.delay, tolerance_s) << active[0];
    EXPECT_NEAR(b_got, from_b.delay, tolerance_s) << active[0];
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

TEST(PairwiseForm, OffTheGroupGridLinesFollowDAllAndTheInteractionIsBilinear) {
  auto model = pair_model();

  // Take 150 ps and 12 fF, mid-way in the whole grid's last cell and at 2/3 of the group grid's
  // last cell on each axis (t = (150 - 50) / 150, u = (12 - 4) / 12), with A at the knot 0.6 and
  // B fresh, so r = 0 and the line is A alone at its knot
  const double slew = 150 * ps, load = 12 * ff;
  StressVector x{{"A", 0.6}, {"B", 0.0}, {"C", 0.0}};

  // Work it out
  //   fresh: (196 + 232 + 268 + 315) / 4 = 252.75
  //   A at 0.6 is 0.5 (0.6 + 0.5 x 0.36) = 0.39 times its shape. Along load A's shape follows D_all's
  //   shape as an affine function through the cell's corners at 4 and 16 fF, D_all at 12 fF lying
  //   mid-way between 8 and 16 fF on the whole grid:
  //     50 ps: D_all 31, (39 + 55) / 2 = 47, 55, share 16 / 24; A 16 + (25 - 16) (16 / 24) = 22
  //     200 ps: D_all 51, (63 + 88) / 2 = 75.5, 88, share 24.5 / 37; A 24 + 13 (24.5 / 37) = 32.608108
  //     in slew: 22 + (32.608108 - 22) (2/3) = 29.072072, and 0.39 x 29.072072 = 11.338108
  //   delay: 252.75 + 11.338108 = 264.088108 ps
  const double fresh = (196 + 232 + 268 + 315) / 4.0;
  const double row_50 = 16 + (25 - 16) * (47.0 - 31) / (55 - 31), row_200 = 24 + (37 - 24) * (75.5 - 51) / (88 - 51);
  const double shape = row_50 + (row_200 - row_50) * 2 / 3;
  EXPECT_NEAR(fresh, 252.75, 1e-9);
  EXPECT_NEAR(row_50, 22, 1e-9);
  EXPECT_NEAR(row_200, 32.608108, 1e-6);
  EXPECT_NEAR(shape, 29.072072, 1e-6);
  const double by_hand = (fresh + 0.39 * shape) * ps;
  EXPECT_NEAR(by_hand / ps, 264.088108, 1e-6);

  double got = model.delay(slew, load, x, Form::pairwise);
  std::printf("A 0.6, B 0 at 150 ps, 12 fF: by hand %.6f ps, model %.6f ps\n", by_hand / ps, got / ps);
  EXPECT_NEAR(got, by_hand, tolerance_s);

  // Check that A's line bilinear on the group grid, 0.39 (16 + 2 x 24 + 2 x 25 + 4 x 37) / 9 =
  // 11.353333, would miss, and so would D_all plus A's bilinear difference from it, 263.996667 ps
  //   D_all at 0.6 is 0.96 times its shape: 0.96 (47 + 63 + 66 + 88) / 4 = 63.36
  //   A less D_all at 50 and 200 ps, 4 and 16 fF: -23.52, -39.6, -43.05, -70.05, blended
  //     (-23.52 - 2 x 39.6 - 2 x 43.05 - 4 x 70.05) / 9 = -52.113333
  const double bilinear_shape = (16 + 2 * 24 + 2 * 25 + 4 * 37) / 9.0;
  const double all = 0.96 * (47 + 63 + 66 + 88) / 4.0;
  const double difference = (1 * (0.39 * 16 - 0.96 * 31) + 2 * (0.39 * 24 - 0.96 * 51) + 2 * (0.39 * 25 - 0.96 * 55) +
                             4 * (0.39 * 37 - 0.96 * 88)) /
                            9;
  EXPECT_NEAR(0.39 * bilinear_shape, 11.353333, 1e-6);
  EXPECT_NEAR(fresh + all + difference, 263.996667, 1e-6);
  EXPECT_GT(std::fabs(got - (fresh + 0.39 * bilinear_shape) * ps), 0.01 * ps);
  EXPECT_GT(std::fabs(got - (fresh + all + difference) * ps), 0.05 * ps);

  // Put B at 0.2, so r = 1/3 with A at the knot 0.6. B's line follows D_all as A's does, and the
  // interaction is A:B:1/3 less A less B's cubic at 0.2 at each corner of the cell, blended
  // bilinearly.
  //   B's cubic at 0.2 at (50 ps, 4 fF) is 2.038181 ps over the shape 16, so 0.127386 times the
  //   shape, and B adds 0.127386 x 29.072072 = 3.703383
  //   A:B:1/3 at 0.6 is 1.15 (0.6 + 0.7 x 0.36) = 0.9798 times its shape, so the interaction is
  //   0.9798 - 0.39 - 0.127386 = 0.462414 times the shape at every corner
  //   weights 1/9, 2/9, 2/9 and 4/9 at 16, 24, 25 and 37: 262 / 9 = 29.111111, 0.462414 x 29.111111 = 13.461377
  //   delay: 264.088108 + 3.703383 + 13.461377 = 281.252868 ps
  StressVector with_b{{"A", 0.6}, {"B", 0.2}, {"C", 0.0}};
  const double b_share = cubic(&line_of("B", "", 0), 0.2) / (16 * ps);
  const double interaction_share = 1.15 * (0.6 + 0.7 * 0.36) - 0.39 - b_share;
  EXPECT_NEAR(b_share * 16, 2.038181, 1e-6);
  EXPECT_NEAR(b_share, 0.127386, 1e-6);
  EXPECT_NEAR(interaction_share, 0.462414, 1e-6);
  EXPECT_NEAR(bilinear_shape, 29.111111, 1e-6);
  const double with_b_by_hand = by_hand + (b_share * shape + interaction_share * bilinear_shape) * ps;
  EXPECT_NEAR(with_b_by_hand / ps, 281.252868, 1e-6);

  got = model.delay(slew, load, with_b, Form::pairwise);
  std::printf("A 0.6, B 0.2 at 150 ps, 12 fF: by hand %.6f ps, model %.6f ps\n", with_b_by_hand / ps, got / ps);
  EXPECT_NEAR(got, with_b_by_hand, tolerance_s);

  // Check that an interaction following D_all as the lines do, 0.462414 x 29.072072, would miss by 0.018 ps
  EXPECT_GT(std::fabs(got - by_hand - (b_share + interaction_share) * shape * ps), 0.01 * ps);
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
