// Check decision tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <limits>
#include <map>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "report/checks.hpp"

using husk::report::meets_stress;
using husk::report::parse_delay_item;
using husk::report::parse_pending;
using husk::report::ramp_verdict;
using husk::report::stress_need_s;
using husk::report::vth_within;
using husk::report::waived_accuracy_rows;

namespace {

using husk_test::error_of;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

const std::string inv_fall = "sky130_fd_sc_hd__inv_1/tt_025C_1v80_a050_y05/delay/A-Y/fall";
const std::string inv_text =
    "the table gives 51.12 ps at slew 130.2 ps (the library's driver waveform), load 2.693 fF; ngspice 51.04 ps";

}  // namespace

// --- the stress case ---

TEST(Checks, StressNeedFivePercent) { EXPECT_NEAR(stress_need_s(100 * ps), 10 * ps, 1e-24); }

TEST(Checks, StressNeedTwoPsFloor) { EXPECT_NEAR(stress_need_s(20 * ps), 4 * ps, 1e-24); }

TEST(Checks, StressNeedNegativeFreshUsesMagnitude) {
  // inv_1 falls at slow input with a negative delay: the bound is 5% of 62.5 ps, doubled.
  EXPECT_NEAR(stress_need_s(-62.5 * ps), 6.25 * ps, 1e-24);
  EXPECT_EQ(stress_need_s(-62.5 * ps), stress_need_s(62.5 * ps));
}

TEST(Checks, StressNeedEitherSideOfTheFloor) {
  // 5% of 40 ps is the 2 ps floor; 39 ps takes the floor, 41 ps the 5%.
  EXPECT_NEAR(stress_need_s(39 * ps), 4 * ps, 1e-24);
  EXPECT_NEAR(stress_need_s(41 * ps), 4.1 * ps, 1e-24);
  EXPECT_NEAR(stress_need_s(40 * ps), 4 * ps, 1e-24);
}

TEST(Checks, MeetsStressFivePercentLimit) {
  // Fresh 100 ps needs 10 ps: aged 110 ps is on the limit and passes; 1 fs short fails.
  EXPECT_TRUE(meets_stress(100 * ps, 110 * ps));
  EXPECT_FALSE(meets_stress(100 * ps, 110 * ps - 1e-15));
  EXPECT_TRUE(meets_stress(100 * ps, 110 * ps + 1e-15));
}

TEST(Checks, MeetsStressTwoPsLimit) {
  // Fresh 20 ps needs the 4 ps floor: aged 24 ps passes; 1 fs short fails.
  EXPECT_TRUE(meets_stress(20 * ps, 24 * ps));
  EXPECT_FALSE(meets_stress(20 * ps, 24 * ps - 1e-15));
  EXPECT_TRUE(meets_stress(20 * ps, 24 * ps + 1e-15));
}

TEST(Checks, MeetsStressNegativeFresh) {
  // Fresh -62.5 ps needs 6.25 ps: aged -56.25 ps passes; 1 fs short fails; aging the wrong way fails.
  EXPECT_TRUE(meets_stress(-62.5 * ps, -56.25 * ps));
  EXPECT_FALSE(meets_stress(-62.5 * ps, -56.25 * ps - 1e-15));
  EXPECT_FALSE(meets_stress(-62.5 * ps, -68.75 * ps));
}

TEST(Checks, MeetsStressFasterAgedFails) {
  EXPECT_FALSE(meets_stress(100 * ps, 90 * ps));
  EXPECT_FALSE(meets_stress(100 * ps, 100 * ps));
}

TEST(Checks, MeetsStressNanAgedFails) {
  EXPECT_FALSE(meets_stress(100 * ps, std::numeric_limits<double>::quiet_NaN()));
}

// --- delay items of signoff's arcs check ---

TEST(Checks, DelayItemInvFall) {
  const auto d = parse_delay_item(inv_fall, inv_text, "arcs.json");
  ASSERT_TRUE(d.has_value());
  EXPECT_EQ(d->cell, "sky130_fd_sc_hd__inv_1");
  EXPECT_EQ(d->corner, "tt_025C_1v80_a050_y05");
  EXPECT_EQ(d->related, "A");
  EXPECT_EQ(d->pin, "Y");
  EXPECT_EQ(d->edge, "fall");
  EXPECT_EQ(d->suffix, "");
  EXPECT_NEAR(d->slew_s, 130.2e-12, 1e-24);
  EXPECT_NEAR(d->load_f, 2.693e-15, 1e-27);
}

TEST(Checks, DelayItemBetweenSuffixKept) {
  const auto d = parse_delay_item(inv_fall + "/between", inv_text, "arcs.json");
  ASSERT_TRUE(d.has_value());
  EXPECT_EQ(d->suffix, "between");
  EXPECT_EQ(d->edge, "fall");
  EXPECT_NEAR(d->slew_s, 130.2 * ps, 1e-24);
}

TEST(Checks, DelayItemRise) {
  const auto d = parse_delay_item("sky130_fd_sc_hd__inv_1/tt_025C_1v80_a050_y05/delay/A-Y/rise", inv_text, "arcs.json");
  ASSERT_TRUE(d.has_value());
  EXPECT_EQ(d->edge, "rise");
}

TEST(Checks, SlewItemGivesNothing) {
  EXPECT_FALSE(parse_delay_item("sky130_fd_sc_hd__inv_1/tt_025C_1v80_a050_y05/slew/A-Y/fall", inv_text, "arcs.json")
                   .has_value());
}

TEST(Checks, CapacitanceItemGivesNothing) {
  EXPECT_FALSE(parse_delay_item("sky130_fd_sc_hd__inv_1/tt_025C_1v80_a050_y05/capacitance/A",
                                "the table gives 2.38 fF; ngspice 2.36 fF", "arcs.json")
                   .has_value());
}

TEST(Checks, DelayItemWithoutSlewThrowsNamingWhere) {
  const auto msg = error_of([] { parse_delay_item(inv_fall, "the table gives 51.12 ps, load 2.693 fF", "arcs.json"); });
  EXPECT_NE(msg.find("arcs.json"), std::string::npos) << msg;
}

TEST(Checks, DelayItemWithoutLoadThrowsNamingWhere) {
  const auto msg = error_of([] { parse_delay_item(inv_fall, "the table gives 51.12 ps at slew 130.2 ps", "arcs.json"); });
  EXPECT_NE(msg.find("arcs.json"), std::string::npos) << msg;
}

TEST(Checks, DelayItemSignOnlyNumberThrows) {
  const auto msg = error_of([] { parse_delay_item(inv_fall, "at slew - ps, load 2.693 fF", "arcs.json"); });
  EXPECT_NE(msg.find("arcs.json"), std::string::npos) << msg;
}

TEST(Checks, DelayItemGarbledNumberThrows) {
  // Two decimal points: the number is garbled, not 130.2 ps.
  const auto msg = error_of([] { parse_delay_item(inv_fall, "at slew 130.2.5 ps, load 2.693 fF", "arcs.json"); });
  EXPECT_NE(msg.find("arcs.json"), std::string::npos) << msg;
}

TEST(Checks, DelayItemGarbledLoadThrows) {
  const auto msg = error_of([] { parse_delay_item(inv_fall, "at slew 130.2 ps, load 2..693 fF", "arcs.json"); });
  EXPECT_NE(msg.find("arcs.json"), std::string::npos) << msg;
}

TEST(Checks, DelayItemPinsWithDigits) {
  const auto a1 = parse_delay_item("sky130_fd_sc_hd__o21ai_2/tt_025C_1v80_a050_y05/delay/A1-Y/rise", inv_text, "arcs.json");
  ASSERT_TRUE(a1.has_value());
  EXPECT_EQ(a1->related, "A1");
  EXPECT_EQ(a1->pin, "Y");
  const auto b1 = parse_delay_item("sky130_fd_sc_hd__o21ai_2/tt_025C_1v80_a050_y05/delay/B1-Y/fall", inv_text, "arcs.json");
  ASSERT_TRUE(b1.has_value());
  EXPECT_EQ(b1->related, "B1");
  EXPECT_EQ(b1->pin, "Y");
}

// --- the threshold check ---

TEST(Checks, VthWithinPositiveSide) {
  // expected 20 mV, tolerance 2 mV: 21.9 mV is in, 22.1 mV is out.
  EXPECT_TRUE(vth_within(0.0219, 0.020, 0.002));
  EXPECT_FALSE(vth_within(0.0221, 0.020, 0.002));
}

TEST(Checks, VthWithinNegativeSide) {
  EXPECT_TRUE(vth_within(0.0181, 0.020, 0.002));
  EXPECT_FALSE(vth_within(0.0179, 0.020, 0.002));
}

TEST(Checks, VthWithinNegativeShifts) {
  // Negative shift and expected: the same bound either side of the expected.
  EXPECT_TRUE(vth_within(-0.0219, -0.020, 0.002));
  EXPECT_FALSE(vth_within(-0.0221, -0.020, 0.002));
  EXPECT_TRUE(vth_within(-0.0181, -0.020, 0.002));
  EXPECT_FALSE(vth_within(-0.0179, -0.020, 0.002));
}

TEST(Checks, VthWithinNanFails) {
  EXPECT_FALSE(vth_within(std::numeric_limits<double>::quiet_NaN(), 0.020, 0.002));
}

// --- the ramp check ---
// Right ramp 100 ps, tolerance 2%: wrong derates must lie more than 6 ps from it.

TEST(Checks, RampPasses) {
  const auto v = ramp_verdict(101.5 * ps, 100 * ps, 90 * ps, 112 * ps, 0.02);
  EXPECT_TRUE(v.pass) << v.why;
  EXPECT_NEAR(v.error, 0.015, 1e-12);
  EXPECT_NEAR(v.power, 0.10, 1e-12);
}

TEST(Checks, RampListedJustInside) {
  EXPECT_TRUE(ramp_verdict(101.9 * ps, 100 * ps, 90 * ps, 112 * ps, 0.02).pass);
  EXPECT_TRUE(ramp_verdict(98.1 * ps, 100 * ps, 90 * ps, 112 * ps, 0.02).pass);
}

TEST(Checks, RampListedJustPastAbove) {
  const auto v = ramp_verdict(102.1 * ps, 100 * ps, 90 * ps, 112 * ps, 0.02);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.why.find("misses the hand deck"), std::string::npos) << v.why;
}

TEST(Checks, RampListedJustPastBelow) {
  const auto v = ramp_verdict(97.9 * ps, 100 * ps, 90 * ps, 112 * ps, 0.02);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.why.find("misses the hand deck"), std::string::npos) << v.why;
}

TEST(Checks, RampLeftOutDerateTooClose) {
  // Left out 5.9 ps away (within 3 x 2%), twice far: the entry cannot tell them apart.
  const auto v = ramp_verdict(100 * ps, 100 * ps, 94.1 * ps, 112 * ps, 0.02);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.why.find("cannot tell them apart"), std::string::npos) << v.why;
}

TEST(Checks, RampTwiceDerateTooClose) {
  const auto v = ramp_verdict(100 * ps, 100 * ps, 88 * ps, 105.9 * ps, 0.02);
  EXPECT_FALSE(v.pass);
  EXPECT_NE(v.why.find("cannot tell them apart"), std::string::npos) << v.why;
}

TEST(Checks, RampCloseDerateEitherOrder) {
  // The close value in the left-out slot, then in the twice slot: the nearer one decides both ways.
  EXPECT_FALSE(ramp_verdict(100 * ps, 100 * ps, 105 * ps, 120 * ps, 0.02).pass);
  EXPECT_FALSE(ramp_verdict(100 * ps, 100 * ps, 120 * ps, 105 * ps, 0.02).pass);
  EXPECT_NEAR(ramp_verdict(100 * ps, 100 * ps, 105 * ps, 120 * ps, 0.02).power, 0.05, 1e-12);
  EXPECT_NEAR(ramp_verdict(100 * ps, 100 * ps, 120 * ps, 105 * ps, 0.02).power, 0.05, 1e-12);
}

TEST(Checks, RampDeratesJustPastThreeTolerances) {
  // 6.1 ps away passes, 5.9 ps fails, for each derate.
  EXPECT_TRUE(ramp_verdict(100 * ps, 100 * ps, 93.9 * ps, 112 * ps, 0.02).pass);
  EXPECT_FALSE(ramp_verdict(100 * ps, 100 * ps, 94.1 * ps, 112 * ps, 0.02).pass);
  EXPECT_TRUE(ramp_verdict(100 * ps, 100 * ps, 88 * ps, 106.1 * ps, 0.02).pass);
  EXPECT_FALSE(ramp_verdict(100 * ps, 100 * ps, 88 * ps, 105.9 * ps, 0.02).pass);
}

TEST(Checks, RampZeroRightFails) {
  const auto v = ramp_verdict(0, 0, 90 * ps, 112 * ps, 0.02);
  EXPECT_FALSE(v.pass);
  EXPECT_FALSE(v.why.empty());
}

TEST(Checks, RampNanListedFails) {
  // A listed value that could not be read must not pass.
  EXPECT_FALSE(ramp_verdict(std::numeric_limits<double>::quiet_NaN(), 100 * ps, 90 * ps, 112 * ps, 0.02).pass);
}

TEST(Checks, RampNanDerateFails) {
  const double nan = std::numeric_limits<double>::quiet_NaN();
  EXPECT_FALSE(ramp_verdict(100 * ps, 100 * ps, nan, 112 * ps, 0.02).pass);
  EXPECT_FALSE(ramp_verdict(100 * ps, 100 * ps, 90 * ps, nan, 0.02).pass);
}

// --- signoff/pending ---

TEST(Checks, PendingSkipsCommentsAndBlankLines) {
  const auto rows = parse_pending(
      "# signoff/pending\n"
      "\n"
      "   \n"
      "  # indented comment\n"
      "plan:gate:held_out   the held-out gate is not built yet\n",
      "pending");
  ASSERT_EQ(rows.size(), 1u);
  EXPECT_EQ(rows.at("plan:gate:held_out"), "the held-out gate is not built yet");
}

TEST(Checks, PendingKeepsReasonText) {
  const auto rows = parse_pending(
      "husk:nmos_fall:sky130hd/inv_1/A-Y   output fall through nMOS alone ages faster (signed delta kept)\n"
      "plan:part:paths three word reason\n",
      "pending");
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows.at("husk:nmos_fall:sky130hd/inv_1/A-Y"), "output fall through nMOS alone ages faster (signed delta kept)");
  EXPECT_EQ(rows.at("plan:part:paths"), "three word reason");
}

TEST(Checks, PendingTwoWordReasonFailsNamingLine) {
  const auto msg = error_of([] { parse_pending("# head\n\nplan:gate:held_out not built\n", "signoff/pending"); });
  EXPECT_NE(msg.find("signoff/pending:3"), std::string::npos) << msg;
}

TEST(Checks, PendingKeyWithoutColonFails) {
  const auto msg = error_of([] { parse_pending("plan the held-out gate is not built\n", "signoff/pending"); });
  EXPECT_NE(msg.find("signoff/pending:1"), std::string::npos) << msg;
}

TEST(Checks, PendingKeyTwiceFails) {
  const auto msg = error_of([] {
    parse_pending(
        "plan:gate:held_out the gate is not built\n"
        "plan:gate:held_out the gate is still not built\n",
        "signoff/pending");
  });
  EXPECT_NE(msg.find("signoff/pending:2"), std::string::npos) << msg;
  EXPECT_NE(msg.find("plan:gate:held_out"), std::string::npos) << msg;
}

// --- rows that would waive an accuracy check ---

TEST(Checks, WaivedAccuracyRows) {
  const std::vector<std::string> waived = {
      "nokit:arcs",      "nokit:arcs:inv_1/A-Y", "nokit:reference", "nokit:reference:x",
      "nokit:held-out",  "nokit:held-out:x",     "nokit:held_out",  "nokit:held_out:x",
      "sky130hd:paths",  "sky130hd:paths:x",     "husk:path",       "husk:path:x",
  };
  const std::vector<std::string> kept = {
      "plan:gate:held_out",
      "plan:part:paths",
      "husk:nmos_fall:sky130hd/inv_1/A-Y",
      "sky130hd:liberty:x",
  };
  std::map<std::string, std::string> rows;
  for (const auto& k : waived) rows[k] = "reason in three words";
  for (const auto& k : kept) rows[k] = "reason in three words";
  auto got = waived_accuracy_rows(rows);
  std::sort(got.begin(), got.end());
  auto want = waived;
  std::sort(want.begin(), want.end());
  EXPECT_EQ(got, want);
}

TEST(Checks, WaivedAccuracyRowsNoneForPlanRowsAlone) {
  const std::map<std::string, std::string> rows = {
      {"plan:gate:held_out", "the gate is not built"},
      {"plan:part:paths", "the part is not built"},
  };
  EXPECT_TRUE(waived_accuracy_rows(rows).empty());
}

// --- listings beside a verdict ---

// inv_1 A->Y fall at a 1.125 ns input: -32.6 ps fresh; a share of it read -193.6%
TEST(Checks, OfFreshIsLeftOutWhereTheFreshDelayIsNotPositive) {
  using husk::report::of_fresh_text;
  EXPECT_EQ(of_fresh_text(-63.1 * ps, -32.6 * ps), "-");
  EXPECT_EQ(of_fresh_text(-1 * ps, 0.0), "-");
  EXPECT_EQ(of_fresh_text(-1 * ps, std::numeric_limits<double>::quiet_NaN()), "-");
  EXPECT_EQ(of_fresh_text(std::numeric_limits<double>::quiet_NaN(), 10 * ps), "-");
}

TEST(Checks, OfFreshIsTheShareOfAPositiveFreshDelay) {
  using husk::report::of_fresh_text;
  EXPECT_EQ(of_fresh_text(-5 * ps, 71.8 * ps), "-7.0%");
  EXPECT_EQ(of_fresh_text(-13.3 * ps, 71.8 * ps), "-18.5%");
  EXPECT_EQ(of_fresh_text(2 * ps, 40 * ps), "5.0%");
}

TEST(Checks, ListingOfAFailedCheckSaysSoInItsFirstLine) {
  using husk::report::listing_title;
  EXPECT_EQ(listing_title("Stress case, nokit, ci-stress", 0), "# Stress case, nokit, ci-stress");
  EXPECT_EQ(listing_title("Stress case, nokit, ci-stress", 1), "# FAILED CHECK (1 failure): Stress case, nokit, ci-stress");
  EXPECT_EQ(listing_title("Stress case, nokit, ci-stress", 3), "# FAILED CHECK (3 failures): Stress case, nokit, ci-stress");
}
