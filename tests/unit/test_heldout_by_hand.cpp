// Held-out entry worked by hand
#include <gtest/gtest.h>

#include "support.hpp"

#include <cmath>
#include <iomanip>
#include <iostream>
#include <map>
#include <string>
#include <vector>

#include "model/aged.hpp"
#include "model/characterise.hpp"
#include "model/groups.hpp"
#include "model/heldout.hpp"
#include "model/store.hpp"
#include "stress/spec.hpp"

using husk::model::StressVector;

namespace {

// sky130hd o21ai_2 A1->Y rise, side state A2=0&B1=1 (A1 and A2 active, B1 skipped), at the base
// grid's slew 3 and load 2, a point of the group grid as well. tests/cases/model/heldout-o21ai_2
// says which run the points come from.
const std::string folder = husk_test::source_dir() + "/tests/cases/model/heldout-o21ai_2";
constexpr double slew_s = 5.762e-11, load_f = 2.497e-15;
constexpr double tolerance_ps = 0.01;

// Delays of the fixture in ps, fresh first, then each line at the knots x = 0.24, 0.4, 0.6, 0.8
// and 1.0
constexpr double fresh = 124.614;
const std::vector<double> knots{0.24, 0.4, 0.6, 0.8, 1.0};
const std::vector<double> a1_delay{136.030, 145.987, 163.474, 191.670, 240.668};
const std::vector<double> a2_delay{138.172, 150.477, 171.446, 202.255, 250.383};
const std::vector<double> a1_third_delay{140.056, 152.953, 174.205, 205.846, 258.856};       // A1:A2:1/3
const std::vector<double> a1_two_thirds_delay{144.601, 161.579, 189.485, 229.858, 293.720};  // A1:A2:2/3
const std::vector<double> a2_third_delay{141.703, 156.633, 181.367, 216.748, 270.789};       // A2:A1:1/3
const std::vector<double> a2_two_thirds_delay{145.533, 163.780, 194.039, 237.512, 304.250};  // A2:A1:2/3
const std::vector<double> all_delay{149.740, 172.332, 211.531, 271.747, 372.328};

int sign(double value) { return (value > 0) - (value < 0); }

// A monotone cubic through the points, by the rules of scipy's PchipInterpolator. An inner slope
// is 0 where the secants either side differ in sign or one is 0, and otherwise their weighted
// harmonic mean. An end slope is the one-sided three-point estimate, set to 0 where its sign
// differs from the end secant's and held to 3 times that secant where the secants differ in sign
// and it is steeper.
struct Cubic {
  std::vector<double> x, y, secant, slope;

  double at(double at_x) const {
    size_t k = 0;
    while (k + 2 < x.size() && at_x >= x[k + 1]) ++k;
    double h = x[k + 1] - x[k], t = (at_x - x[k]) / h;
    double h00 = 2 * t * t * t - 3 * t * t + 1, h10 = t * t * t - 2 * t * t + t;
    double h01 = -2 * t * t * t + 3 * t * t, h11 = t * t * t - t * t;
    return h00 * y[k] + h10 * h * slope[k] + h01 * y[k + 1] + h11 * h * slope[k + 1];
  }
};

double end_slope(double h0, double h1, double d0, double d1) {
  double slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1);
  if (sign(slope) != sign(d0)) return 0;
  if (sign(d0) != sign(d1) && std::fabs(slope) > 3 * std::fabs(d0)) return 3 * d0;
  return slope;
}

Cubic cubic_of(const std::vector<double>& x, const std::vector<double>& y) {
  Cubic out{x, y, {}, std::vector<double>(x.size(), 0.0)};
  size_t n = x.size();
  for (size_t k = 0; k + 1 < n; ++k) out.secant.push_back((y[k + 1] - y[k]) / (x[k + 1] - x[k]));
  for (size_t k = 1; k + 1 < n; ++k) {
    double before = out.secant[k - 1], after = out.secant[k];
    if (before == 0 || after == 0 || sign(before) != sign(after)) continue;
    double h_before = x[k] - x[k - 1], h_after = x[k + 1] - x[k];
    double w1 = 2 * h_after + h_before, w2 = h_after + 2 * h_before;
    out.slope[k] = (w1 + w2) / (w1 / before + w2 / after);
  }
  out.slope[0] = end_slope(x[1] - x[0], x[2] - x[1], out.secant[0], out.secant[1]);
  out.slope[n - 1] = end_slope(x[n - 1] - x[n - 2], x[n - 2] - x[n - 3], out.secant[n - 2], out.secant[n - 3]);
  return out;
}

// A line's cubic in x through D(0) = 0 and D at the knots
Cubic line_cubic(const std::vector<double>& delta) {
  std::vector<double> x{0.0}, y{0.0};
  x.insert(x.end(), knots.begin(), knots.end());
  y.insert(y.end(), delta.begin(), delta.end());
  return cubic_of(x, y);
}

// D of a line at the knots, aged less fresh
std::vector<double> delta_of(const std::vector<double>& delay) {
  std::vector<double> out;
  for (double value : delay) out.push_back(value - fresh);
  return out;
}

// The interaction that a ray measures at each knot: the ray less the higher group's line there
// and less the lower group's cubic at ratio times the knot
std::vector<double> interaction_of(const std::vector<double>& ray, const std::vector<double>& high, const Cubic& low,
                                   double ratio) {
  std::vector<double> out;
  for (size_t k = 0; k < knots.size(); ++k) out.push_back(ray[k] - fresh - (high[k] - fresh) - low.at(ratio * knots[k]));
  return out;
}

// The interaction in r over 0, 1/3, 2/3 and 1
Cubic in_ratio(double third, double two_thirds, double one) {
  return cubic_of({0, 1.0 / 3, 2.0 / 3, 1}, {0, third, two_thirds, one});
}

void expect_values(const std::vector<double>& got, const std::vector<double>& want, const std::string& what) {
  ASSERT_EQ(got.size(), want.size()) << what;
  for (size_t k = 0; k < got.size(); ++k) EXPECT_NEAR(got[k], want[k], 1e-4) << what << " " << k;
}

// The fixture read by the product's readers and built by build_model, on a plan of the one arc
// edge at the fixture's one slew and load
husk::model::StateModel fixture_model(const husk::stress::Spec& spec) {
  husk::model::CellPlan plan;
  plan.kit = "sky130hd";
  plan.cell = "o21ai_2";
  plan.full_name = "sky130_fd_sc_hd__o21ai_2";
  plan.output = "Y";
  plan.kit_cell.name = plan.full_name;
  husk_test::add_pins(plan.kit_cell, {"A1", "A2", "B1"}, "Y");
  plan.grid.slews_s = {slew_s};
  plan.grid.loads_f = {load_f};

  husk::model::ArcEdge edge;
  edge.arc.related_pin = "A1";
  edge.arc.pin = "Y";
  edge.arc.sense = husk::model::Sense::negative_unate;
  edge.arc.state.values = {{"A2", false}, {"B1", true}};
  edge.out_edge = "rise";
  edge.in_edge = "fall";
  edge.pmos_driven = true;
  plan.arcs.push_back(edge);

  husk::model::read_groups_csv(plan, folder + "/groups.csv");
  auto model = husk::model::build_model(plan, husk::model::read_points_csv(folder + "/points.csv", "sky130hd", "o21ai_2"),
                                        husk::model::read_caps_csv(folder + "/caps.csv", "sky130hd", "o21ai_2"), spec);
  return model.arc("A1", "rise", "negative_unate").states.at(0);
}

}  // namespace

TEST(HeldOutByHand, O21aiA1RiseAtH1) {
  auto spec = husk::stress::read_spec(husk_test::source_dir() + "/config/ci-stress.toml");

  // Place h1: t/H 0.3, alpha A1 0.5, A2 1.0 (B1 0.7, skipped here). A2 is higher, r = 1/2.
  const double root = std::pow(0.3, 0.25);  // 0.7400828045
  const double x_a1 = 0.5 * root;            // 0.3700414022, between the knots 0.24 and 0.4
  const double x_a2 = 1.0 * root;            // 0.7400828045, between the knots 0.6 and 0.8
  auto listed = husk::model::held_out_x(husk::model::read_held_out(husk_test::source_dir() + "/tests/cases/heldout.toml"),
                                        "h1", "o21ai_2", spec);
  EXPECT_NEAR(listed.at("A1"), x_a1, 1e-12);
  EXPECT_NEAR(listed.at("A2"), x_a2, 1e-12);
  EXPECT_NEAR(listed.at("B1"), 0.7 * root, 1e-12);
  EXPECT_EQ(x_a1 / x_a2, 0.5);

  // Take D at the knots 0.24, 0.4, 0.6, 0.8 and 1.0 as aged minus fresh (ps)
  //   A1:         11.416  21.373  38.860   67.056  116.054
  //   A2:         13.558  25.863  46.832   77.641  125.769
  //   A1:A2:1/3:  15.442  28.339  49.591   81.232  134.242
  //   A1:A2:2/3:  19.987  36.965  64.871  105.244  169.106
  //   A2:A1:1/3:  17.089  32.019  56.753   92.134  146.175
  //   A2:A1:2/3:  20.919  39.166  69.425  112.898  179.636
  //   D_all:      25.126  47.718  86.917  147.133  247.714
  const auto a1 = line_cubic(delta_of(a1_delay)), a2 = line_cubic(delta_of(a2_delay)), all = line_cubic(delta_of(all_delay));
  expect_values(delta_of(a1_delay), {11.416, 21.373, 38.860, 67.056, 116.054}, "A1");
  expect_values(delta_of(a2_two_thirds_delay), {20.919, 39.166, 69.425, 112.898, 179.636}, "A2:A1:2/3");

  // Take A2's own line at x_A2. Secants 56.4917, 76.9063, 104.8450, 154.0450 and 240.6400; the
  // slope at 0.6 is 1.2 / (0.6 / 104.845 + 0.6 / 154.045) = 124.7700 and at 0.8 187.8429. At
  // t = (0.7400828 - 0.6) / 0.2 = 0.7004140 the basis is h00 = 0.215479, h10 = 0.062863,
  // h01 = 0.784521 and h11 = -0.146971 (h = 0.2 scales the slope terms):
  //   0.215479 x 46.832 + 0.2 x 0.062863 x 124.7700 + 0.784521 x 77.641 - 0.2 x 0.146971 x 187.8429
  //   = 10.0913 + 1.5687 + 60.9110 - 5.5215 = 67.0495
  EXPECT_NEAR(a2.secant[2], 104.8450, 1e-4);
  EXPECT_NEAR(a2.slope[3], 124.7700, 1e-4);
  EXPECT_NEAR(a2.slope[4], 187.8429, 1e-4);
  const double a2_own = a2.at(x_a2);
  EXPECT_NEAR(a2_own, 67.0495, 1e-4);

  // Take A1's own line at x_A1, in [0.24, 0.4]. Secants 47.5667, 62.2312 and 87.4350; slopes
  // 1.2 / (0.56 / 47.5667 + 0.64 / 62.2312) = 54.4041 at 0.24 and 1.08 / (0.56 / 62.2312 +
  // 0.52 / 87.4350) = 72.2603 at 0.4. At t = (0.3700414 - 0.24) / 0.16 = 0.8127588 the basis is
  // 0.092049, 0.028495, 0.907951 and -0.123687 (h = 0.16):
  //   0.092049 x 11.416 + 0.16 x 0.028495 x 54.4041 + 0.907951 x 21.373 - 0.16 x 0.123687 x 72.2603
  //   = 1.0508 + 0.2480 + 19.4056 - 1.4300 = 19.2745
  EXPECT_NEAR(a1.slope[1], 54.4041, 1e-4);
  EXPECT_NEAR(a1.slope[2], 72.2603, 1e-4);
  const double a1_lower = a1.at(x_a1);
  EXPECT_NEAR(a1_lower, 19.2745, 1e-4);

  // Take the interaction of A2's rays at each knot: the ray less A2 less A1's cubic at 1/3 or 2/3
  // of the knot, the cubic's slopes at 0 and 0.24 being 38.7679 and 54.4041 (ps)
  //   A1 at x/3:         3.3709   5.8854   9.2745  12.8934  16.8699
  //   A2:A1:1/3 less:    0.1601   0.2706   0.6465   1.5996   3.5361
  //   A1 at 2x/3:        7.2111  12.8934  21.3730  32.1989  46.7166
  //   A2:A1:2/3 less:    0.1499   0.4096   1.2200   3.0581   7.1504
  // Their cubics at x_A2 take the slopes 2.6956 and 6.3874, and 5.6244 and 12.6839, at 0.6 and
  // 0.8, and give 1.2404 at r = 1/3 and 2.3599 at r = 2/3. At r = 1 the interaction is D_all
  // less both own lines at x_A2: 126.0713 - 67.0495 - 57.0767 = 1.9451.
  EXPECT_NEAR(a1.slope[0], 38.7679, 1e-4);
  const auto a2_third = interaction_of(a2_third_delay, a2_delay, a1, 1.0 / 3);
  const auto a2_two_thirds = interaction_of(a2_two_thirds_delay, a2_delay, a1, 2.0 / 3);
  expect_values({a1.at(0.4 / 3), a1.at(0.6 / 3), a1.at(0.8 / 3), a1.at(1.0 / 3)}, {5.8854, 9.2745, 12.8934, 16.8699},
                "A1 at x/3");
  expect_values({a1.at(0.8 / 3), a1.at(1.2 / 3), a1.at(1.6 / 3), a1.at(2.0 / 3)}, {12.8934, 21.3730, 32.1989, 46.7166},
                "A1 at 2x/3");
  expect_values(a2_third, {0.1601, 0.2706, 0.6465, 1.5996, 3.5361}, "A2:A1:1/3 less both");
  expect_values(a2_two_thirds, {0.1499, 0.4096, 1.2200, 3.0581, 7.1504}, "A2:A1:2/3 less both");
  const auto third_cubic = line_cubic(a2_third), two_thirds_cubic = line_cubic(a2_two_thirds);
  EXPECT_NEAR(third_cubic.slope[3], 2.6956, 1e-4);
  EXPECT_NEAR(two_thirds_cubic.slope[4], 12.6839, 1e-4);
  EXPECT_NEAR(all.at(x_a2), 126.0713, 1e-4);
  EXPECT_NEAR(a1.at(x_a2), 57.0767, 1e-4);
  const auto ratio = in_ratio(third_cubic.at(x_a2), two_thirds_cubic.at(x_a2), all.at(x_a2) - a2_own - a1.at(x_a2));
  EXPECT_NEAR(ratio.y[1], 1.2404, 1e-4);
  EXPECT_NEAR(ratio.y[2], 2.3599, 1e-4);
  EXPECT_NEAR(ratio.y[3], 1.9451, 1e-4);

  // Run the PCHIP in r
  //   secants: 3 x 1.2404 = 3.7211, 3 (2.3599 - 1.2404) = 3.3587, 3 (1.9451 - 2.3599) = -1.2446
  //   slope at 1/3: 2 / (1 / 3.7211 + 1 / 3.3587) = 3.5306; at 2/3 0, the secants differing in sign
  //   at r = 1/2: (1.2404 + 2.3599) / 2 + (1/3) (3.5306 - 0) / 8 = 1.8001 + 0.1471 = 1.9472
  EXPECT_NEAR(ratio.secant[2], -1.2446, 1e-4);
  EXPECT_NEAR(ratio.slope[1], 3.5306, 1e-4);
  EXPECT_EQ(ratio.slope[2], 0);
  const double interaction = ratio.at(0.5);
  EXPECT_NEAR(interaction, 1.9472, 1e-4);

  // Add fresh and both own lines: 124.614 + 67.0495 + 19.2745 + 1.9472 = 212.8853 ps
  const double by_hand = fresh + a2_own + a1_lower + interaction;
  EXPECT_NEAR(by_hand, 212.8853, 1e-4);
  std::cout << std::setprecision(7) << "    by hand " << by_hand << " ps: fresh " << fresh << ", A2 " << a2_own << ", A1 "
            << a1_lower << ", interaction at r = 1/2 " << interaction << "\n";

  // Compare with the product's model, built from the fixture. The arithmetic above is the pairwise form.
  ASSERT_EQ(husk::model::library_form, husk::model::Form::pairwise);
  auto model = fixture_model(spec);
  ASSERT_EQ(model.xs.size(), knots.size());
  for (size_t k = 0; k < knots.size(); ++k) EXPECT_NEAR(model.xs[k], knots[k], 1e-12);
  ASSERT_EQ(model.groups.size(), 2u);
  ASSERT_EQ(model.rays.size(), 4u);
  EXPECT_EQ(model.fresh_delay(slew_s, load_f), fresh * 1e-12);
  const double product = model.delay(slew_s, load_f, listed, husk::model::library_form) * 1e12;
  std::cout << "    model " << std::setprecision(10) << product << " ps, " << std::setprecision(3) << product - by_hand
            << " ps from the hand value\n";
  EXPECT_NEAR(product, by_hand, tolerance_ps);

  // Check that the comparison has teeth. Each of these lies more than the tolerance away:
  //   no interaction, 210.9380 ps, and twice it, 214.8325 ps
  //   twice D_all, which makes the interaction 128.0164 at r = 1, 212.6078 ps
  //   A1's rays (the interaction -0.8732 and -0.4322 worked out below) in place of A2's, 210.1923 ps
  const double own_lines = fresh + a2_own + a1_lower;
  const double doubled_all = in_ratio(ratio.y[1], ratio.y[2], 2 * all.at(x_a2) - a2_own - a1.at(x_a2)).at(0.5);
  for (double wrong : {own_lines, own_lines + 2 * interaction, own_lines + doubled_all})
    EXPECT_GT(std::fabs(wrong - product), tolerance_ps) << wrong;
  EXPECT_NEAR(own_lines + doubled_all, 212.6078, 1e-4);

  // Take A1 as the higher group instead, with x_A1 and x_A2 swapped
  //   own lines: A1 at 0.7400828 57.0767 (slopes 107.9315 and 178.9709 at 0.6 and 0.8), A2 at
  //   0.3700414 23.2844
  //   A2 at x/3:         6.9029  10.9715  15.3614  20.2993   (at 0.4 to 1.0)
  //   A1:A2:1/3 less:    0.0631  -0.2405  -1.1854  -2.1113, cubic at 0.7400828 -0.8732
  //   A2 at 2x/3:       15.3614  25.8630  39.0058  55.7335
  //   A1:A2:2/3 less:    0.2306   0.1480  -0.8178  -2.6815, cubic at 0.7400828 -0.4322
  //   r = 1: 126.0713 - 57.0767 - 67.0495 = 1.9451
  //   in r: secants -2.6196, 1.3229, 7.1319; slope 0 at 1/3, the secants differing in sign, and
  //   2 / (1 / 1.3229 + 1 / 7.1319) = 2.2318 at 2/3; at r = 1/2
  //   (-0.8732 - 0.4322) / 2 + (1/3) (0 - 2.2318) / 8 = -0.6527 - 0.0930 = -0.7457
  //   delay: 124.614 + 57.0767 + 23.2844 - 0.7457 = 204.2293 ps
  const auto a1_third = interaction_of(a1_third_delay, a1_delay, a2, 1.0 / 3);
  const auto a1_two_thirds = interaction_of(a1_two_thirds_delay, a1_delay, a2, 2.0 / 3);
  expect_values({a2.at(0.4 / 3), a2.at(0.6 / 3), a2.at(0.8 / 3), a2.at(1.0 / 3)}, {6.9029, 10.9715, 15.3614, 20.2993},
                "A2 at x/3");
  expect_values({a2.at(0.8 / 3), a2.at(1.2 / 3), a2.at(1.6 / 3), a2.at(2.0 / 3)}, {15.3614, 25.8630, 39.0058, 55.7335},
                "A2 at 2x/3");
  expect_values({a1_third[1], a1_third[2], a1_third[3], a1_third[4]}, {0.0631, -0.2405, -1.1854, -2.1113}, "A1:A2:1/3 less both");
  expect_values({a1_two_thirds[1], a1_two_thirds[2], a1_two_thirds[3], a1_two_thirds[4]}, {0.2306, 0.1480, -0.8178, -2.6815},
                "A1:A2:2/3 less both");
  EXPECT_NEAR(a1.slope[3], 107.9315, 1e-4);
  EXPECT_NEAR(a1.slope[4], 178.9709, 1e-4);
  EXPECT_NEAR(a2.at(x_a1), 23.2844, 1e-4);
  const auto a1_ratio = in_ratio(line_cubic(a1_third).at(x_a2), line_cubic(a1_two_thirds).at(x_a2),
                                 all.at(x_a2) - a1.at(x_a2) - a2_own);
  EXPECT_NEAR(a1_ratio.y[1], -0.8732, 1e-4);
  EXPECT_NEAR(a1_ratio.y[2], -0.4322, 1e-4);
  EXPECT_EQ(a1_ratio.slope[1], 0);
  EXPECT_NEAR(a1_ratio.slope[2], 2.2318, 1e-4);
  EXPECT_NEAR(a1_ratio.at(0.5), -0.7457, 1e-4);
  const double a1_high = fresh + a1.at(x_a2) + a2.at(x_a1) + a1_ratio.at(0.5);
  EXPECT_NEAR(a1_high, 204.2293, 1e-4);
  EXPECT_GT(std::fabs(a1_high - product), tolerance_ps);

  // Check A2 high with A1's rays misses
  const double with_a1_rays = own_lines + in_ratio(a1_ratio.y[1], a1_ratio.y[2], ratio.y[3]).at(0.5);
  EXPECT_NEAR(with_a1_rays, 210.1923, 1e-4);
  EXPECT_GT(std::fabs(with_a1_rays - product), tolerance_ps);

  // Swap x_A1 and x_A2, which makes A1 the higher group: the model lands on the A1-high value and
  // away from the hand value
  StressVector swapped = listed;
  std::swap(swapped.at("A1"), swapped.at("A2"));
  const double swapped_ps = model.delay(slew_s, load_f, swapped, husk::model::library_form) * 1e12;
  std::cout << "    model with x_A1 and x_A2 swapped " << std::setprecision(10) << swapped_ps << " ps, A1-high by hand "
            << a1_high << " ps\n";
  EXPECT_NEAR(swapped_ps, a1_high, tolerance_ps);
  EXPECT_GT(std::fabs(swapped_ps - by_hand), tolerance_ps);
}
