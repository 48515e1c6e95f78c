// Held-out entry worked by hand
#include <gtest/gtest.h>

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
// grid's slew 3 and load 2, which the group sub-grid also holds. tests/cases/model/heldout-o21ai_2
// says which run the points come from.
const std::string folder = std::string(HUSK_SOURCE_DIR) + "/tests/cases/model/heldout-o21ai_2";
constexpr double slew_s = 5.762e-11, load_f = 2.497e-15;
constexpr double tolerance_ps = 0.01;

// Delays of the fixture in ps, fresh first, then each line at x = 0.4, 0.6, 0.8 and 1.0, the knots
// that x in [0.6, 0.8] needs
constexpr double fresh = 124.614;
const std::vector<double> a2_delay{150.477, 171.446, 202.255, 250.383};
const std::vector<double> a2_third_delay{156.633, 181.367, 216.748, 270.789};      // A2:A1:1/3
const std::vector<double> a2_two_thirds_delay{163.780, 194.039, 237.512, 304.250};  // A2:A1:2/3
const std::vector<double> all_delay{172.332, 211.531, 271.747, 372.328};
const std::vector<double> a1_delay{145.987, 163.474, 191.670, 240.668};
const std::vector<double> a1_third_delay{152.953, 174.205, 205.846, 258.856};      // A1:A2:1/3
const std::vector<double> a1_two_thirds_delay{161.579, 189.485, 229.858, 293.720};  // A1:A2:2/3

// Weighted harmonic mean of the secants either side of an inner knot (Fritsch-Butland, as
// scipy's PchipInterpolator); every secant used here is positive.
double inner_slope(double h_before, double h_after, double d_before, double d_after) {
  double w1 = 2 * h_after + h_before, w2 = h_after + 2 * h_before;
  return (w1 + w2) / (w1 / d_before + w2 / d_after);
}

// Cubic Hermite on [x0, x1] through (x0, y0) and (x1, y1) with slopes m0 and m1
double hermite(double x0, double x1, double y0, double y1, double m0, double m1, double x) {
  double h = x1 - x0, t = (x - x0) / h;
  double h00 = 2 * t * t * t - 3 * t * t + 1, h10 = t * t * t - 2 * t * t + t;
  double h01 = -2 * t * t * t + 3 * t * t, h11 = t * t * t - t * t;
  return h00 * y0 + h10 * h * m0 + h01 * y1 + h11 * h * m1;
}

// One line at x in [0.6, 0.8]: D at the knots as aged minus fresh, the secants of [0.4, 0.6],
// [0.6, 0.8] and [0.8, 1.0], the slopes at 0.6 and 0.8 (h 0.2 either side, so w1 = w2 = 0.6),
// and the Hermite value
struct LineAt {
  double secant[3], slope_60, slope_80, value;
};
LineAt line_at(const std::vector<double>& delay, double x) {
  const double d40 = delay[0] - fresh, d60 = delay[1] - fresh, d80 = delay[2] - fresh, d100 = delay[3] - fresh;
  LineAt out;
  out.secant[0] = (d60 - d40) / 0.2;
  out.secant[1] = (d80 - d60) / 0.2;
  out.secant[2] = (d100 - d80) / 0.2;
  out.slope_60 = inner_slope(0.2, 0.2, out.secant[0], out.secant[1]);
  out.slope_80 = inner_slope(0.2, 0.2, out.secant[1], out.secant[2]);
  out.value = hermite(0.6, 0.8, d60, d80, out.slope_60, out.slope_80, x);
  return out;
}

// The PCHIP in r over 0, 1/3, 2/3 and 1 at r = 1/2. The widths are all 1/3, so each inner slope
// is 2 / (1 / d_before + 1 / d_after), and at t = 1/2 of [1/3, 2/3] the Hermite basis is
// h00 = h01 = 1/2, h10 = 1/8 and h11 = -1/8.
struct RatioAt {
  double secant[3], slope_third, slope_two_thirds, mid, slope_term, value;
};
RatioAt ratio_at_half(const double line[4]) {
  RatioAt out;
  for (size_t k = 0; k < 3; ++k) out.secant[k] = 3 * (line[k + 1] - line[k]);
  out.slope_third = inner_slope(1.0 / 3, 1.0 / 3, out.secant[0], out.secant[1]);
  out.slope_two_thirds = inner_slope(1.0 / 3, 1.0 / 3, out.secant[1], out.secant[2]);
  out.mid = (line[1] + line[2]) / 2;
  out.slope_term = (1.0 / 3) * (out.slope_third - out.slope_two_thirds) / 8;
  out.value = out.mid + out.slope_term;
  return out;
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
  for (std::string name : {"A1", "A2", "B1", "Y"}) {
    husk::liberty::Pin pin;
    pin.name = name;
    pin.direction = name == "Y" ? "output" : "input";
    plan.kit_cell.pins.push_back(pin);
  }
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
  auto spec = husk::stress::read_spec(std::string(HUSK_SOURCE_DIR) + "/config/ci-stress.toml");

  // Place h1: t/H 0.3, alpha A1 0.5, A2 1.0 (B1 0.7, skipped here). A2 is higher, r = 1/2.
  const double root = std::pow(0.3, 0.25);  // 0.7400828045
  const double x_a1 = 0.5 * root;            // 0.3700414022
  const double x_a2 = 1.0 * root;            // 0.7400828045, between the knots 0.6 and 0.8
  auto listed = husk::model::held_out_x(husk::model::read_held_out(std::string(HUSK_SOURCE_DIR) + "/tests/cases/heldout.toml"),
                                        "h1", "o21ai_2", spec);
  EXPECT_NEAR(listed.at("A1"), x_a1, 1e-12);
  EXPECT_NEAR(listed.at("A2"), x_a2, 1e-12);
  EXPECT_NEAR(listed.at("B1"), 0.7 * root, 1e-12);
  EXPECT_EQ(x_a1 / x_a2, 0.5);

  // Take D at 0.4, 0.6, 0.8 and 1.0 as aged minus fresh (ps), and the secants (ps per unit x)
  //   A2:         25.863,  46.832,  77.641, 125.769   secants 104.8450, 154.0450, 240.6400
  //   A2:A1:1/3:  32.019,  56.753,  92.134, 146.175   secants 123.6700, 176.9050, 270.2050
  //   A2:A1:2/3:  39.166,  69.425, 112.898, 179.636   secants 151.2950, 217.3650, 333.6900
  //   D_all:      47.718,  86.917, 147.133, 247.714   secants 195.9950, 301.0800, 502.9050
  // Take the slopes at 0.6 and 0.8, for example for A2 at 0.6:
  // 1.2 / (0.6 / 104.845 + 0.6 / 154.045) = 124.7700
  //   A2: 124.7700, 187.8429   A2:A1:1/3: 145.5733, 213.8204
  //   A2:A1:2/3: 178.4096, 263.2497   D_all: 237.4297, 376.6604
  // Evaluate each cubic at x_A2, t = (0.7400828 - 0.6) / 0.2 = 0.7004140, where h00 = 0.215479,
  // h10 = 0.062863, h01 = 0.784521 and h11 = -0.146971 (h = 0.2 scales the slope terms):
  //   A2:        0.215479 x 46.832 + 0.2 x 0.062863 x 124.7700 + 0.784521 x 77.641
  //              - 0.2 x 0.146971 x 187.8429 = 10.0913 + 1.5687 + 60.9110 - 5.5215 = 67.0495
  //   A2:A1:1/3: 12.2291 + 1.8302 + 72.2811 - 6.2851 = 80.0553
  //   A2:A1:2/3: 14.9596 + 2.2431 + 88.5709 - 7.7380 = 98.0356
  //   D_all:     18.7287 + 2.9851 + 115.4290 - 11.0716 = 126.0713
  auto a2 = line_at(a2_delay, x_a2);
  auto a2_third = line_at(a2_third_delay, x_a2);
  auto a2_two_thirds = line_at(a2_two_thirds_delay, x_a2);
  auto all = line_at(all_delay, x_a2);
  EXPECT_NEAR(a2.secant[0], 104.8450, 1e-4);
  EXPECT_NEAR(all.secant[2], 502.9050, 1e-4);
  EXPECT_NEAR(a2.slope_60, 124.7700, 1e-4);
  EXPECT_NEAR(a2_third.slope_80, 213.8204, 1e-4);
  EXPECT_NEAR(a2_two_thirds.slope_60, 178.4096, 1e-4);
  EXPECT_NEAR(all.slope_80, 376.6604, 1e-4);
  EXPECT_NEAR(a2.value, 67.0495, 1e-4);
  EXPECT_NEAR(a2_third.value, 80.0553, 1e-4);
  EXPECT_NEAR(a2_two_thirds.value, 98.0356, 1e-4);
  EXPECT_NEAR(all.value, 126.0713, 1e-4);

  // Run the PCHIP in r from the four lines
  //   secants: 3 (80.0553 - 67.0495) = 39.0174, 3 (98.0356 - 80.0553) = 53.9408,
  //            3 (126.0713 - 98.0356) = 84.1070
  //   slope at 1/3: 2 / (1 / 39.0174 + 1 / 53.9408) = 45.2812
  //   slope at 2/3: 2 / (1 / 53.9408 + 1 / 84.1070) = 65.7279
  //   value: (80.0553 + 98.0356) / 2 + (1/3) (45.2812 - 65.7279) / 8 = 89.0455 - 0.8519 = 88.1935
  const double lines[4] = {a2.value, a2_third.value, a2_two_thirds.value, all.value};
  auto in_ratio = ratio_at_half(lines);
  EXPECT_NEAR(in_ratio.secant[0], 39.0174, 1e-4);
  EXPECT_NEAR(in_ratio.secant[2], 84.1070, 1e-4);
  EXPECT_NEAR(in_ratio.slope_third, 45.2812, 1e-4);
  EXPECT_NEAR(in_ratio.slope_two_thirds, 65.7279, 1e-4);
  EXPECT_NEAR(in_ratio.value, 88.1935, 1e-4);

  // Add the fresh delay: 124.614 + 88.1935 = 212.8075 ps
  const double by_hand = fresh + in_ratio.value;
  EXPECT_NEAR(by_hand, 212.8075, 1e-4);
  std::cout << "    by hand " << by_hand << " ps: fresh " << fresh << ", lines " << a2.value << ", " << a2_third.value << ", "
            << a2_two_thirds.value << ", " << all.value << ", at r = 1/2 " << in_ratio.value << "\n";

  // Compare with the product's model, built from the fixture. The arithmetic above is the pairwise form.
  ASSERT_EQ(husk::model::library_form, husk::model::Form::pairwise);
  auto model = fixture_model(spec);
  ASSERT_EQ(model.xs.size(), 5u);
  ASSERT_EQ(model.groups.size(), 2u);
  ASSERT_EQ(model.rays.size(), 4u);
  EXPECT_EQ(model.fresh_delay(slew_s, load_f), fresh * 1e-12);
  const double product = model.delay(slew_s, load_f, listed, husk::model::library_form) * 1e12;
  std::cout << "    model " << std::setprecision(10) << product << " ps, " << std::setprecision(3) << product - by_hand
            << " ps from the hand value\n";
  EXPECT_NEAR(product, by_hand, tolerance_ps);

  // Check that the comparison has teeth: twice the slope term in r, or twice D_all, lies more than
  // the tolerance away (211.9556 and 211.5208 ps)
  EXPECT_GT(std::fabs(by_hand + in_ratio.slope_term - product), tolerance_ps);
  const double doubled_all[4] = {a2.value, a2_third.value, a2_two_thirds.value, 2 * all.value};
  EXPECT_GT(std::fabs(fresh + ratio_at_half(doubled_all).value - product), tolerance_ps);

  // Take the A1-high lines instead (A1 alone, A1:A2:1/3, A1:A2:2/3 and D_all at x_A2)
  //   lines: 57.0767, 70.1882, 91.3483, 126.0713
  //   secants 39.3347, 63.4802, 104.1689, slopes 48.5722 and 78.8870
  //   value: 80.7682 - 1.2631 = 79.5051, delay 124.614 + 79.5051 = 204.1191 ps
  const double a1_lines[4] = {line_at(a1_delay, x_a2).value, line_at(a1_third_delay, x_a2).value,
                              line_at(a1_two_thirds_delay, x_a2).value, all.value};
  const double a1_high = fresh + ratio_at_half(a1_lines).value;
  EXPECT_NEAR(a1_high, 204.1191, 1e-4);
  EXPECT_GT(std::fabs(a1_high - product), tolerance_ps);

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
