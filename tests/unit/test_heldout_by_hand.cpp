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
#include "model/heldout.hpp"
#include "model/store.hpp"
#include "stress/spec.hpp"

using husk::model::StateModel;
using husk::model::StressVector;
using husk::model::Table;

namespace {

// sky130hd o21ai_2 A1->Y rise, side state A2=0&B1=1 (A1 and A2 active, B1 skipped), at the base
// grid's slew 3 and load 2, which the group sub-grid also holds. tests/cases/model/heldout-o21ai_2
// says which run the points come from.
const std::string folder = std::string(HUSK_SOURCE_DIR) + "/tests/cases/model/heldout-o21ai_2";
constexpr double slew_s = 5.762e-11, load_f = 2.497e-15;
constexpr double tolerance_ps = 0.01;

// Delays of the fixture in ps, fresh first, then at x = 0.24, 0.4, 0.6, 0.8 and 1.0
constexpr double fresh = 124.614;
const std::vector<double> all_delay{149.740, 172.332, 211.531, 271.747, 372.328};
const std::vector<double> a1_delay{136.030, 145.987, 163.474, 191.670, 240.668};
const std::vector<double> a2_delay{138.172, 150.477, 171.446, 202.255, 250.383};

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

// The fixture read by the product's reader into a one-point StateModel
StateModel fixture_model(const husk::stress::Spec& spec) {
  auto points = husk::model::read_points_csv(folder + "/points.csv", "sky130hd", "o21ai_2");
  auto stress = husk::model::stress_points(spec);
  Table point(std::vector<double>{slew_s}, std::vector<double>{load_f});
  auto find = [&](const std::string& group, size_t k) {
    for (auto& p : points)
      if (p.group == group && p.alpha == stress[k].alpha && p.age_s == stress[k].age_s) return p.delay_s;
    ADD_FAILURE() << "the fixture has no point of group " << group << " at stress point " << k;
    return 0.0;
  };

  StateModel model;
  model.state = "A2=0&B1=1";
  model.fresh_delay = model.fresh_slew = point;
  model.fresh_delay.values(0, 0) = find("all", 0);
  model.active = {"A1", "A2"};
  model.skipped = {"B1"};
  model.groups = {{"A1", {}, {}, "", 0.0}, {"A2", {}, {}, "", 0.0}};
  for (size_t k = 1; k < stress.size(); ++k) {
    model.xs.push_back(stress[k].x);
    Table all = point, a1 = point, a2 = point;
    all.values(0, 0) = find("all", k) - model.fresh_delay.values(0, 0);
    a1.values(0, 0) = find("A1", k) - model.fresh_delay.values(0, 0);
    a2.values(0, 0) = find("A2", k) - model.fresh_delay.values(0, 0);
    model.aged_delay.push_back(all);
    model.aged_slew.push_back(point);
    model.groups[0].delay.push_back(a1);
    model.groups[0].slew.push_back(point);
    model.groups[1].delay.push_back(a2);
    model.groups[1].slew.push_back(point);
  }
  return model;
}

}  // namespace

TEST(HeldOutByHand, O21aiA1RiseAtH1) {
  auto spec = husk::stress::read_spec(std::string(HUSK_SOURCE_DIR) + "/config/ci-stress.toml");

  // Place h1: t/H 0.3, alpha A1 0.5, A2 1.0 (B1 0.75, skipped here)
  const double root = std::pow(0.3, 0.25);  // 0.7400828045
  const double x_a1 = 0.5 * root;            // 0.3700414022, between the knots 0.24 and 0.4
  const double x_a2 = 1.0 * root;            // 0.7400828045, between 0.6 and 0.8
  const double x_mean = (x_a1 + x_a2) / 2;   // 0.5550621034, between 0.4 and 0.6
  auto listed = husk::model::held_out_x(husk::model::read_held_out(std::string(HUSK_SOURCE_DIR) + "/tests/cases/heldout.toml"),
                                        "h1", "o21ai_2", spec);
  EXPECT_NEAR(listed.at("A1"), x_a1, 1e-12);
  EXPECT_NEAR(listed.at("A2"), x_a2, 1e-12);
  EXPECT_NEAR(listed.at("B1"), 0.75 * root, 1e-12);

  // Take D at the knots as aged minus fresh
  //   D_all: 25.126, 47.718, 86.917, 147.133, 247.714
  //   D_A1:  11.416, 21.373, 38.860,  67.056, 116.054
  //   D_A2:  13.558, 25.863, 46.832,  77.641, 125.769
  const double all_24 = all_delay[0] - fresh, all_40 = all_delay[1] - fresh, all_60 = all_delay[2] - fresh,
               all_80 = all_delay[3] - fresh;
  const double a1_24 = a1_delay[0] - fresh, a1_40 = a1_delay[1] - fresh, a1_60 = a1_delay[2] - fresh,
               a1_80 = a1_delay[3] - fresh;
  const double a2_24 = a2_delay[0] - fresh, a2_40 = a2_delay[1] - fresh, a2_60 = a2_delay[2] - fresh,
               a2_80 = a2_delay[3] - fresh, a2_100 = a2_delay[4] - fresh;

  // Take the secants that the slopes need (ps per unit x), from [0, 0.24] on
  //   D_all:           141.2000, 195.9950, 301.0800
  //   D_A1:   47.5667,  62.2313,  87.4350, 140.9800
  //   D_A2:             76.9063, 104.8450, 154.0450, 240.6400
  const double all_d1 = (all_40 - all_24) / 0.16, all_d2 = (all_60 - all_40) / 0.2, all_d3 = (all_80 - all_60) / 0.2;
  const double a1_d0 = a1_24 / 0.24, a1_d1 = (a1_40 - a1_24) / 0.16, a1_d2 = (a1_60 - a1_40) / 0.2,
               a1_d3 = (a1_80 - a1_60) / 0.2;
  const double a2_d1 = (a2_40 - a2_24) / 0.16, a2_d2 = (a2_60 - a2_40) / 0.2, a2_d3 = (a2_80 - a2_60) / 0.2,
               a2_d4 = (a2_100 - a2_80) / 0.2;

  // Take the knot slopes. At 0.4: h 0.16 before and 0.2 after, w1 = 0.56, w2 = 0.52; at 0.6 and
  // at 0.8: h 0.2 either side, w1 = w2 = 0.6; at 0.24: h 0.24 before and 0.16 after, w1 = 0.56,
  // w2 = 0.64.
  //   D_all at 0.4: 1.08 / (0.56 / 141.2 + 0.52 / 195.995) = 163.1633
  //   D_all at 0.6: 1.2 / (0.6 / 195.995 + 0.6 / 301.08)  = 237.4297
  //   D_A1 at 0.24: 1.2 / (0.56 / 47.5667 + 0.64 / 62.2313) = 54.4041
  //   D_A1 at 0.4: 72.2603, at 0.6: 107.9315
  //   D_A2 at 0.4: 88.2260, at 0.6: 124.7700, at 0.8: 187.8429
  const double all_m40 = inner_slope(0.16, 0.2, all_d1, all_d2), all_m60 = inner_slope(0.2, 0.2, all_d2, all_d3);
  const double a1_m24 = inner_slope(0.24, 0.16, a1_d0, a1_d1), a1_m40 = inner_slope(0.16, 0.2, a1_d1, a1_d2),
               a1_m60 = inner_slope(0.2, 0.2, a1_d2, a1_d3);
  const double a2_m40 = inner_slope(0.16, 0.2, a2_d1, a2_d2), a2_m60 = inner_slope(0.2, 0.2, a2_d2, a2_d3),
               a2_m80 = inner_slope(0.2, 0.2, a2_d3, a2_d4);
  EXPECT_NEAR(all_m40, 163.1633, 1e-4);
  EXPECT_NEAR(a1_m24, 54.4041, 1e-4);
  EXPECT_NEAR(a2_m80, 187.8429, 1e-4);

  // Evaluate the cubics
  //   D_all(x_mean) = 76.7331 (t = 0.7753 on [0.4, 0.6])
  //   D_A1(x_A1)    = 19.2745 (t = 0.8128 on [0.24, 0.4]), D_A1(x_mean) = 34.2584
  //   D_A2(x_A2)    = 67.0495 (t = 0.7004 on [0.6, 0.8]),  D_A2(x_mean) = 41.4522
  const double all_at_mean = hermite(0.4, 0.6, all_40, all_60, all_m40, all_m60, x_mean);
  const double a1_at_a1 = hermite(0.24, 0.4, a1_24, a1_40, a1_m24, a1_m40, x_a1);
  const double a1_at_mean = hermite(0.4, 0.6, a1_40, a1_60, a1_m40, a1_m60, x_mean);
  const double a2_at_a2 = hermite(0.6, 0.8, a2_60, a2_80, a2_m60, a2_m80, x_a2);
  const double a2_at_mean = hermite(0.4, 0.6, a2_40, a2_60, a2_m40, a2_m60, x_mean);
  EXPECT_NEAR(all_at_mean, 76.7331, 1e-4);
  EXPECT_NEAR(a1_at_a1, 19.2745, 1e-4);
  EXPECT_NEAR(a2_at_a2, 67.0495, 1e-4);

  // Add them: 124.614 + 76.7331 + (19.2745 - 34.2584) + (67.0495 - 41.4522) = 211.9606 ps
  const double a1_term = a1_at_a1 - a1_at_mean, a2_term = a2_at_a2 - a2_at_mean;
  const double by_hand = fresh + all_at_mean + a1_term + a2_term;
  EXPECT_NEAR(by_hand, 211.9606, 1e-4);
  std::cout << "    by hand " << by_hand << " ps: fresh " << fresh << ", D_all(x_mean) " << all_at_mean << ", A1 term "
            << a1_term << ", A2 term " << a2_term << "\n";

  // Compare with the product's model, read from the fixture. The arithmetic above is the anchored form.
  ASSERT_EQ(husk::model::library_form, husk::model::Form::anchored);
  auto model = fixture_model(spec);
  ASSERT_EQ(model.xs.size(), 5u);
  EXPECT_EQ(model.fresh_delay.values(0, 0), fresh * 1e-12);
  const double product = model.delay(slew_s, load_f, listed, husk::model::library_form) * 1e12;
  std::cout << "    model " << std::setprecision(10) << product << " ps, " << std::setprecision(3) << product - by_hand
            << " ps from the hand value\n";
  EXPECT_NEAR(product, by_hand, tolerance_ps);

  // Check that the comparison has teeth: a doubled term or swapped x lie more than the tolerance away
  EXPECT_GT(std::fabs(by_hand + a1_term - product), tolerance_ps);
  EXPECT_GT(std::fabs(by_hand + a2_term - product), tolerance_ps);
  StressVector swapped = listed;
  std::swap(swapped.at("A1"), swapped.at("A2"));
  const double swapped_ps = model.delay(slew_s, load_f, swapped, husk::model::library_form) * 1e12;
  std::cout << "    model with x_A1 and x_A2 swapped " << std::setprecision(10) << swapped_ps << " ps\n";
  EXPECT_GT(std::fabs(swapped_ps - by_hand), tolerance_ps);
}
