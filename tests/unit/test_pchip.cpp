// Monotone cubic tests
#include <gtest/gtest.h>

#include <algorithm>
#include <cmath>
#include <limits>

#include "common/error.hpp"
#include "model/pchip.hpp"

using husk::model::Pchip;

namespace {

// D(0) = 0 then rising deltas at the stress coordinates; secants 2.5, 2, 1.5, 1.
const std::vector<double> kXs{0.0, 0.24, 0.4, 0.6, 1.0};
const std::vector<double> kRising{0.0, 0.6, 0.92, 1.22, 1.62};

}  // namespace

TEST(Pchip, RisingExactAtKnots) {
  const Pchip p(kXs, kRising, "test");
  for (std::size_t k = 0; k < kXs.size(); ++k) EXPECT_EQ(p(kXs[k]), kRising[k]) << "knot " << k;
  const double at0 = p(0.0);
  EXPECT_EQ(std::signbit(at0), false);
  EXPECT_EQ(at0, 0.0);
}

TEST(Pchip, RisingMonotoneBetweenKnots) {
  const Pchip p(kXs, kRising, "test");
  double last = p(0.0);
  for (int s = 1; s <= 10000; ++s) {
    const double x = std::min(1.0, s * 1e-4);
    const double y = p(x);
    ASSERT_GE(y, last) << "at x = " << x;
    last = y;
  }
}

TEST(Pchip, RisingHermiteByHand) {
  const Pchip p(kXs, kRising, "test");
  // Slope at x = 0.24 (h0 = 0.24, h1 = 0.16, d0 = 2.5, d1 = 2):
  //   w1 = 2*0.16 + 0.24 = 0.56, w2 = 0.16 + 2*0.24 = 0.64,
  //   m1 = (0.56 + 0.64) / (0.56/2.5 + 0.64/2) = 1.2 / 0.544 = 2.2058823529...
  // Slope at x = 0.4 (h1 = 0.16, h2 = 0.2, d1 = 2, d2 = 1.5):
  //   w1 = 2*0.2 + 0.16 = 0.56, w2 = 0.2 + 2*0.16 = 0.52,
  //   m2 = 1.08 / (0.56/2 + 0.52/1.5) = 1.08 / 0.62666... = 1.7234042553...
  // At x = 0.32, t = 0.5 on [0.24, 0.4], h = 0.16: h00 = h01 = 0.5, h10 = 0.125, h11 = -0.125,
  //   y = 0.5*0.6 + 0.125*0.16*m1 + 0.5*0.92 - 0.125*0.16*m2
  //     = 0.3 + 0.04411764706 + 0.46 - 0.03446808511 = 0.76964956195
  const double m1 = 1.2 / 0.544, m2 = 1.08 / (0.28 + 0.52 / 1.5);
  EXPECT_NEAR(p(0.32), 0.3 + 0.125 * 0.16 * m1 + 0.46 - 0.125 * 0.16 * m2, 1e-12);
  EXPECT_NEAR(p(0.32), 0.76964956195, 1e-10);
  // First end slope, scipy's three-point rule: ((2*0.24 + 0.16)*2.5 - 0.24*2) / 0.4 = 1.12/0.4 = 2.8,
  // same sign as d0 and no turn, so kept. At x = 0.12, t = 0.5, h = 0.24:
  //   y = 0.5*0 + 0.125*0.24*2.8 + 0.5*0.6 - 0.125*0.24*m1 = 0.084 + 0.3 - 0.06617647059 = 0.31782352941
  EXPECT_NEAR(p(0.12), 0.084 + 0.3 - 0.125 * 0.24 * m1, 1e-12);
}

TEST(Pchip, SignChangeNoOvershoot) {
  // Rises, falls twice (negative secants), rises again.
  const std::vector<double> ys{0.0, 1.0, 0.7, 0.2, 0.5};
  const Pchip p(kXs, ys, "test");
  for (std::size_t k = 0; k < kXs.size(); ++k) EXPECT_EQ(p(kXs[k]), ys[k]) << "knot " << k;
  // Every interval stays within its two knot values: flat tangents at the turns, harmonic-mean
  // tangents where both sides fall, limited end slopes.
  for (std::size_t k = 0; k + 1 < kXs.size(); ++k) {
    const double lo = std::min(ys[k], ys[k + 1]), hi = std::max(ys[k], ys[k + 1]);
    for (int s = 1; s < 1000; ++s) {
      const double x = kXs[k] + (kXs[k + 1] - kXs[k]) * s / 1000.0;
      const double y = p(x);
      ASSERT_GE(y, lo - 1e-15) << "interval " << k << " x = " << x;
      ASSERT_LE(y, hi + 1e-15) << "interval " << k << " x = " << x;
    }
  }
}

TEST(Pchip, EndSlopeKeepsTheFirstSecantsSign) {
  // A small first rise before a steep one: the three-point end slope is
  // ((2*1 + 1)*0.1 - 1*1.9) / 2 = -0.8, against the first secant's sign, so it is set to 0.
  // Left at -0.8 the curve would dip below D(0) = 0 just after x = 0.
  const Pchip p({0.0, 1.0, 2.0}, {0.0, 0.1, 2.0}, "test");
  double last = 0.0;
  for (int s = 1; s <= 2000; ++s) {
    const double y = p(s * 1e-3);
    ASSERT_GE(y, last) << "at x = " << s * 1e-3;
    last = y;
  }
}

TEST(Pchip, TwoPointsIsTheSecant) {
  const Pchip p({0.0, 2.0}, {1.0, 0.0}, "test");
  EXPECT_NEAR(p(0.5), 0.75, 1e-15);
  EXPECT_NEAR(p(1.5), 0.25, 1e-15);
}

TEST(Pchip, OutsideRangeThrows) {
  const Pchip p(kXs, kRising, "aged nand2 A->Y");
  try {
    p(1.0 + 1e-6);
    ADD_FAILURE() << "x beyond the last knot did not throw";
  } catch (const husk::Error& e) {
    const std::string what = e.what();
    EXPECT_NE(what.find("aged nand2 A->Y"), std::string::npos) << what;
    EXPECT_NE(what.find("1.000001"), std::string::npos) << what;
  }
  EXPECT_THROW(p(-1e-6), husk::Error);
  EXPECT_THROW(p(std::numeric_limits<double>::quiet_NaN()), husk::Error);
  // Within the 1e-12 relative slack at the ends: the end values.
  EXPECT_EQ(p(1.0 + 1e-14), 1.62);
  EXPECT_EQ(p(-1e-14), 0.0);
}

TEST(Pchip, BadConstructionThrows) {
  EXPECT_THROW(Pchip({0.0, 0.4, 0.3}, {0.0, 1.0, 2.0}, "test"), husk::Error);  // falls
  EXPECT_THROW(Pchip({0.0, 0.4, 0.4}, {0.0, 1.0, 2.0}, "test"), husk::Error);  // repeats
  EXPECT_THROW(Pchip({0.0, 0.4}, {0.0, 1.0, 2.0}, "test"), husk::Error);       // sizes differ
  EXPECT_THROW(Pchip({0.0}, {0.0}, "test"), husk::Error);                      // one point
  EXPECT_THROW(Pchip({}, {}, "test"), husk::Error);                            // none
  EXPECT_THROW(Pchip({0.0, 0.4}, {0.0, std::nan("")}, "test"), husk::Error);   // NaN value
  EXPECT_THROW(Pchip({0.0, INFINITY}, {0.0, 1.0}, "test"), husk::Error);       // infinite x
}
