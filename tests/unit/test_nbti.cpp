// NBTI model and stress spec tests
#include <gtest/gtest.h>

#include <cmath>
#include <string>

#include "common/error.hpp"
#include "stress/nbti.hpp"
#include "stress/spec.hpp"

using husk::stress::parse_spec;
using husk::stress::seconds_per_year;
using husk::stress::Spec;

namespace {

const double horizon_s = 10 * 365.25 * 86400;

// A whole spec with the K line given.
std::string spec_text(const std::string& k_lines) {
  return "name = \"nokit-test\"\n"
         "supply_v = 1.8\n"
         "temperature_c = 25\n"
         "horizon_years = 10\n" +
         k_lines +
         "ages_of_horizon = [0.5, 1.0]\n"
         "output_alpha = 0.5\n";
}

Spec spec_of(double dvth_horizon_v) {
  return parse_spec(spec_text("dvth_horizon_v = " + std::to_string(dvth_horizon_v) + "\n"), "nokit.toml");
}

std::string error_of(const std::string& text) {
  try {
    parse_spec(text, "nokit.toml");
  } catch (const husk::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "parse_spec accepted:\n" << text;
  return "";
}

bool has(const std::string& text, const std::string& what) { return text.find(what) != std::string::npos; }

}  // namespace

TEST(Nbti, KFromHorizonShift) {
  auto s = spec_of(0.05);
  EXPECT_DOUBLE_EQ(s.horizon_s, horizon_s);
  EXPECT_DOUBLE_EQ(s.k_v_per_s_quarter, 0.05 / std::pow(horizon_s, 0.25));
  EXPECT_NEAR(s.dvth(1, horizon_s), 0.05, 1e-12);
  EXPECT_NEAR(s.dvth_horizon_v(), 0.05, 1e-12);
  EXPECT_EQ(s.name, "nokit-test");
  EXPECT_EQ(s.output_alpha, 0.5);
}

TEST(Nbti, XIsAlphaTimesQuarterPowerOfAge) {
  auto s = spec_of(0.05);
  for (double alpha : {0.0, 0.3, 0.4, 1.0})
    for (double t : {0.0, 0.1296, 0.5, 1.0})
      EXPECT_NEAR(s.x(alpha, t * horizon_s), alpha * std::pow(t, 0.25), 1e-12) << alpha << " " << t;
  EXPECT_NEAR(s.x(0.4, 0.1296 * horizon_s), 0.24, 1e-12);
}

TEST(Nbti, HorizonShiftRange) {
  EXPECT_NO_THROW(spec_of(0.5));
  auto m = error_of(spec_text("dvth_horizon_v = 0.5000001\n"));
  EXPECT_TRUE(has(m, "K = ")) << m;
  EXPECT_TRUE(has(m, "nokit.toml")) << m;
  for (std::string v : {"0.0", "-0.05"}) {
    m = error_of(spec_text("dvth_horizon_v = " + v + "\n"));
    EXPECT_TRUE(has(m, "K = ")) << m;
  }
}

TEST(Nbti, AlphaAndAgeOutOfRangeFail) {
  auto s = spec_of(0.05);
  EXPECT_NO_THROW(s.dvth(0, horizon_s));
  EXPECT_NO_THROW(s.dvth(1, 0));
  EXPECT_THROW(s.dvth(-1e-9, horizon_s), husk::Error);
  EXPECT_THROW(s.dvth(1 + 1e-9, horizon_s), husk::Error);
  EXPECT_THROW(s.dvth(0.5, -1), husk::Error);
  EXPECT_THROW(s.dvth(0.5, horizon_s * (1 + 1e-9)), husk::Error);
  EXPECT_THROW(s.x(1 + 1e-9, horizon_s), husk::Error);
  EXPECT_THROW(s.x(0.5, horizon_s * (1 + 1e-9)), husk::Error);
}

TEST(Nbti, SpecUnknownKeyFails) {
  auto m = error_of(spec_text("dvth_horizon_v = 0.05\nhorizon_hours = 3\n"));
  EXPECT_TRUE(has(m, "horizon_hours")) << m;
  EXPECT_TRUE(has(m, "nokit.toml")) << m;
}

TEST(Nbti, OldAgesKeyNamesItsSuccessor) {
  std::string text = spec_text("dvth_horizon_v = 0.05\n");
  text.replace(text.find("ages_of_horizon"), 15, "ages_h");
  auto m = error_of(text);
  EXPECT_TRUE(has(m, "ages_h")) << m;
  EXPECT_TRUE(has(m, "ages_of_horizon")) << m;
  EXPECT_TRUE(has(m, "nokit.toml")) << m;
}

TEST(Nbti, AgesOfHorizonRead) {
  auto s = spec_of(0.05);
  ASSERT_EQ(s.ages_of_horizon.size(), 2u);
  EXPECT_EQ(s.ages_of_horizon[0], 0.5);
  EXPECT_EQ(s.ages_of_horizon[1], 1.0);

  std::string text = spec_text("dvth_horizon_v = 0.05\n");
  text.replace(text.find("[0.5, 1.0]"), 10, "[0.5, 1.5]");
  auto m = error_of(text);
  EXPECT_TRUE(has(m, "ages_of_horizon")) << m;
}

TEST(Nbti, SpecNeedsExactlyOneOfShiftAndK) {
  auto m = error_of(spec_text("dvth_horizon_v = 0.05\nk_v_per_s_quarter = 3.75e-4\n"));
  EXPECT_TRUE(has(m, "exactly one")) << m;
  m = error_of(spec_text(""));
  EXPECT_TRUE(has(m, "exactly one")) << m;
}

TEST(Nbti, KGivenInSeconds) {
  // K in V/s^(1/4) with t in seconds reaches about 50 mV at 10 years. Read with t in years, it
  // would give 0.67 mV.
  auto s = parse_spec(spec_text("k_v_per_s_quarter = 3.75e-4\n"), "nokit.toml");
  EXPECT_EQ(s.k_v_per_s_quarter, 3.75e-4);
  EXPECT_DOUBLE_EQ(s.dvth_horizon_v(), 3.75e-4 * std::pow(horizon_s, 0.25));
  EXPECT_NEAR(s.dvth_horizon_v(), 0.05, 0.001);
}

TEST(Nbti, GarbledTomlFailsNamingFileAndLine) {
  std::string text = spec_text("dvth_horizon_v = 0.05\n");
  text.replace(text.find("horizon_years = 10"), 18, "horizon_years = = 10");  // line 4
  auto m = error_of(text);
  EXPECT_TRUE(has(m, "nokit.toml:4")) << m;
}

TEST(Nbti, AgedCornerName) {
  auto s = spec_of(0.05);
  EXPECT_EQ(s.aged_corner("tt_025C_1v80", 0.5), "tt_025C_1v80_a050_y05");
  EXPECT_EQ(s.aged_corner("tt_025C_1v80", 1.0), "tt_025C_1v80_a050_y10");
}

TEST(Nbti, AgeingGrid) {
  auto g = husk::stress::ageing_grid();
  const double want[] = {0.24, 0.4, 0.6, 0.8, 1.0};
  ASSERT_EQ(g.size(), 5u);
  for (size_t k = 0; k < g.size(); ++k) EXPECT_NEAR(g[k].x(), want[k], 1e-12) << k;
  EXPECT_EQ(seconds_per_year, 365.25 * 86400);
}
