// Pin capacitance check tests
#include <gtest/gtest.h>

#include "support.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "report/pin_cap.hpp"
#include "spice/pin_cap_deck.hpp"

using husk::report::CapDelay;
using husk::report::equivalent_cap;
using husk::report::pin_cap_bound;
using husk::report::pin_cap_multiples;
using husk::report::pin_cap_verdict;
using husk::report::PinCapVerdict;
using husk::report::read_stage_delays;
using husk::report::worst_pin_cap;

namespace {

using husk_test::error_of;

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

bool has(const std::string& text, const std::string& what) { return text.find(what) != std::string::npos; }

// hd inv_1 A rise as measured: the kit's inv_1 into 0.4 to 2.5 times 2.249 fF.
std::vector<CapDelay> inv_rise() {
  const double written = 2.249 * fF;
  const double delays[] = {75.8468, 83.798, 90.8034, 99.1277, 110.069, 118.407};
  std::vector<CapDelay> points;
  for (size_t i = 0; i < pin_cap_multiples().size(); ++i) points.push_back({written * pin_cap_multiples()[i], delays[i] * ps});
  return points;
}

// A driver of 10 ps intrinsic delay and 5 ps per fF, at 1, 2, 3 and 4 fF.
std::vector<CapDelay> straight() { return {{1 * fF, 15 * ps}, {2 * fF, 20 * ps}, {3 * fF, 25 * ps}, {4 * fF, 30 * ps}}; }

double delay_of(double cap_f) { return 10 * ps + 5 * ps * cap_f / fF; }

}  // namespace

// --- interpolation ---

TEST(PinCap, MultiplesHoldOneAndCatchAFactorOfTwo) {
  const auto& m = pin_cap_multiples();
  EXPECT_NE(std::find(m.begin(), m.end(), 1.0), m.end());
  EXPECT_LT(m.front(), 0.5);
  EXPECT_GT(m.back(), 2.0);
}

TEST(PinCap, OnAPoint) { EXPECT_NEAR(equivalent_cap(straight(), 20 * ps, "t"), 2 * fF, 1e-27); }

TEST(PinCap, BetweenPoints) {
  // 21.5 ps lies 0.3 of the way from 2 fF to 3 fF.
  EXPECT_NEAR(equivalent_cap(straight(), 21.5 * ps, "t"), 2.3 * fF, 1e-27);
}

TEST(PinCap, InTheLastInterval) { EXPECT_NEAR(equivalent_cap(straight(), 29 * ps, "t"), 3.8 * fF, 1e-27); }

TEST(PinCap, AtBothEnds) {
  EXPECT_NEAR(equivalent_cap(straight(), 15 * ps, "t"), 1 * fF, 1e-27);
  EXPECT_NEAR(equivalent_cap(straight(), 30 * ps, "t"), 4 * fF, 1e-27);
}

TEST(PinCap, BracketsByCapacitanceNotByOrderGiven) {
  auto points = straight();
  std::vector<CapDelay> reversed(points.rbegin(), points.rend());
  std::vector<CapDelay> mixed = {points[2], points[0], points[3], points[1]};
  EXPECT_NEAR(equivalent_cap(reversed, 21.5 * ps, "t"), 2.3 * fF, 1e-27);
  EXPECT_NEAR(equivalent_cap(mixed, 21.5 * ps, "t"), 2.3 * fF, 1e-27);
}

TEST(PinCap, UnevenSlopesUseTheBracketingPair) {
  // Slopes of 5, 10 and 2 ps per fF: 27 ps lies 0.7 of the way from 2 fF to 3 fF.
  std::vector<CapDelay> points = {{1 * fF, 15 * ps}, {2 * fF, 20 * ps}, {3 * fF, 30 * ps}, {4 * fF, 32 * ps}};
  EXPECT_NEAR(equivalent_cap(points, 27 * ps, "t"), 2.7 * fF, 1e-27);
  EXPECT_NEAR(equivalent_cap(points, 31 * ps, "t"), 3.5 * fF, 1e-27);
}

TEST(PinCap, MeasuredInvRise) {
  // 90.0568 ps lies between 1.5743 fF (83.798 ps) and 2.249 fF (90.8034 ps).
  double want = 1.5743 * fF + (90.0568 - 83.798) / (90.8034 - 83.798) * (2.249 - 1.5743) * fF;
  EXPECT_NEAR(equivalent_cap(inv_rise(), 90.0568 * ps, "t"), want, 1e-20);
}

TEST(PinCap, DelayBelowTheRangeFails) {
  auto m = error_of([] { equivalent_cap(straight(), 14.99 * ps, "pin_cap.sp inv_1 A rise"); });
  EXPECT_TRUE(has(m, "pin_cap.sp inv_1 A rise")) << m;
  EXPECT_TRUE(has(m, "outside the capacitor range")) << m;
}

TEST(PinCap, DelayAboveTheRangeFails) {
  auto m = error_of([] { equivalent_cap(straight(), 30.01 * ps, "t"); });
  EXPECT_TRUE(has(m, "outside the capacitor range")) << m;
}

TEST(PinCap, NanDelayFails) {
  auto m = error_of([] { equivalent_cap(straight(), std::nan(""), "t"); });
  EXPECT_TRUE(has(m, "not a number")) << m;
}

TEST(PinCap, OnePointFails) {
  auto m = error_of([] { equivalent_cap({{1 * fF, 15 * ps}}, 15 * ps, "t"); });
  EXPECT_TRUE(has(m, "fewer than two")) << m;
}

TEST(PinCap, DelayNotRisingWithCapacitanceFails) {
  std::vector<CapDelay> flat = {{1 * fF, 15 * ps}, {2 * fF, 15 * ps}, {3 * fF, 25 * ps}};
  std::vector<CapDelay> falling = {{1 * fF, 15 * ps}, {2 * fF, 14 * ps}, {3 * fF, 25 * ps}};
  EXPECT_TRUE(has(error_of([&] { equivalent_cap(flat, 20 * ps, "t"); }), "does not rise"));
  EXPECT_TRUE(has(error_of([&] { equivalent_cap(falling, 20 * ps, "t"); }), "does not rise"));
}

TEST(PinCap, SameCapacitanceTwiceFails) {
  std::vector<CapDelay> twice = {{1 * fF, 15 * ps}, {1 * fF, 16 * ps}, {3 * fF, 25 * ps}};
  EXPECT_TRUE(has(error_of([&] { equivalent_cap(twice, 20 * ps, "t"); }), "does not rise"));
}

// --- verdict ---

// The true pin is 2.5 fF (22.5 ps); the written value is off by the factor given.
PinCapVerdict judged(double factor) {
  return pin_cap_verdict(2.5 * fF * factor, straight(), delay_of(2.5 * fF), pin_cap_bound, "t");
}

TEST(PinCap, VerdictRight) {
  auto v = judged(1.0);
  EXPECT_TRUE(v.pass) << v.why;
  EXPECT_NEAR(v.equivalent_f, 2.5 * fF, 1e-27);
  EXPECT_NEAR(v.error, 0, 1e-12);
}

TEST(PinCap, WrittenTooLargeJustInside) {
  auto v = judged(1.2499);
  EXPECT_TRUE(v.pass) << v.why;
  EXPECT_NEAR(v.error, 0.2499, 1e-9);
}

TEST(PinCap, WrittenTooLargeJustPast) {
  auto v = judged(1.2501);
  EXPECT_FALSE(v.pass);
  EXPECT_NEAR(v.error, 0.2501, 1e-9);
  EXPECT_TRUE(has(v.why, "misses the equivalent")) << v.why;
}

TEST(PinCap, WrittenTooSmallJustInside) {
  auto v = judged(0.7501);
  EXPECT_TRUE(v.pass) << v.why;
  EXPECT_NEAR(v.error, -0.2499, 1e-9);
}

TEST(PinCap, WrittenTooSmallJustPast) {
  auto v = judged(0.7499);
  EXPECT_FALSE(v.pass);
  EXPECT_NEAR(v.error, -0.2501, 1e-9);
}

TEST(PinCap, FactorOfTwoCaught) {
  auto v = judged(2.0);
  EXPECT_FALSE(v.pass);
  EXPECT_NEAR(v.error, 1.0, 1e-9);
}

TEST(PinCap, FactorOfHalfCaught) {
  auto v = judged(0.5);
  EXPECT_FALSE(v.pass);
  EXPECT_NEAR(v.error, -0.5, 1e-9);
}

TEST(PinCap, FactorsOfTwoCaughtOnMeasuredPoints) {
  // Capacitors at the multiples of a written value twice or half the true 2.2 fF: the pin's
  // delay still lies inside their range, so the error is measured, not refused.
  for (double factor : {2.0, 0.5}) {
    double written = 2.2 * fF * factor;
    std::vector<CapDelay> points;
    for (double m : pin_cap_multiples()) points.push_back({written * m, delay_of(written * m)});
    auto v = pin_cap_verdict(written, points, delay_of(2.2 * fF), pin_cap_bound, "t");
    EXPECT_FALSE(v.pass) << factor;
    EXPECT_NEAR(v.error, factor - 1, 1e-9) << factor;
  }
}

TEST(PinCap, PinDelayOutsideTheRangeFailsWithoutAValue) {
  for (double delay : {14 * ps, 31 * ps}) {
    auto v = pin_cap_verdict(2.5 * fF, straight(), delay, pin_cap_bound, "t");
    EXPECT_FALSE(v.pass);
    EXPECT_TRUE(std::isnan(v.equivalent_f));
    EXPECT_TRUE(has(v.why, "outside the capacitor range")) << v.why;
  }
}

TEST(PinCap, VerdictBadWrittenValueThrows) {
  EXPECT_TRUE(has(error_of([] { pin_cap_verdict(0, straight(), 20 * ps, pin_cap_bound, "t"); }), "written"));
  EXPECT_TRUE(has(error_of([] { pin_cap_verdict(std::nan(""), straight(), 20 * ps, pin_cap_bound, "t"); }), "written"));
}

TEST(PinCap, VerdictNanPinDelayThrows) {
  EXPECT_TRUE(has(error_of([] { pin_cap_verdict(2 * fF, straight(), std::nan(""), pin_cap_bound, "t"); }), "not a number"));
}

// --- the worst pin ---

PinCapVerdict with_error(double error) {
  PinCapVerdict v;
  v.error = error;
  v.equivalent_f = 1 * fF;
  return v;
}

TEST(PinCap, WorstEitherOrder) {
  EXPECT_EQ(worst_pin_cap({with_error(0.03), with_error(0.16)}, "t"), 1u);
  EXPECT_EQ(worst_pin_cap({with_error(0.16), with_error(0.03)}, "t"), 0u);
}

TEST(PinCap, WorstByMagnitudeEitherOrder) {
  EXPECT_EQ(worst_pin_cap({with_error(0.1), with_error(-0.2)}, "t"), 1u);
  EXPECT_EQ(worst_pin_cap({with_error(-0.2), with_error(0.1)}, "t"), 0u);
}

TEST(PinCap, WorstOutsideTheRangeEitherOrder) {
  PinCapVerdict outside;
  outside.error = std::nan("");
  outside.equivalent_f = std::nan("");
  EXPECT_EQ(worst_pin_cap({with_error(0.9), outside}, "t"), 1u);
  EXPECT_EQ(worst_pin_cap({outside, with_error(0.9)}, "t"), 0u);
}

TEST(PinCap, WorstOfNoneThrows) { EXPECT_TRUE(has(error_of([] { worst_pin_cap({}, "t"); }), "no pin")); }

// --- the session log ---

const std::string good_log =
    "Note: no compatibility mode selected!\n"
    "ds0_pin             =  9.005680e-11 targ=  2.085568e-10 trig=  1.185000e-10\n"
    "PINCAP s0 pin=9.00568E-11 c0=7.58468E-11 c1=8.3798E-11 c2=9.08034E-11\n"
    "PINCAP s1 pin=4.54636E-11 c0=3.66141E-11 c1=4.26163E-11 c2=4.79107E-11\n";

TEST(PinCap, ReadsTheStageLine) {
  auto d = read_stage_delays(good_log, "s1", 3, "pin_cap.sp");
  EXPECT_DOUBLE_EQ(d.pin_s, 4.54636e-11);
  ASSERT_EQ(d.caps_s.size(), 3u);
  EXPECT_DOUBLE_EQ(d.caps_s[0], 3.66141e-11);
  EXPECT_DOUBLE_EQ(d.caps_s[2], 4.79107e-11);
}

TEST(PinCap, MissingStageFails) {
  auto m = error_of([] { read_stage_delays(good_log, "s2", 3, "pin_cap.sp"); });
  EXPECT_TRUE(has(m, "pin_cap.sp, stage s2")) << m;
  EXPECT_TRUE(has(m, "0 PINCAP lines")) << m;
}

TEST(PinCap, StageTwiceFails) {
  auto m = error_of([] { read_stage_delays(good_log + good_log, "s0", 3, "pin_cap.sp"); });
  EXPECT_TRUE(has(m, "2 PINCAP lines")) << m;
}

TEST(PinCap, FailedMeasFails) {
  // A failed meas leaves its variable undefined, and echo prints nothing after the '='.
  std::string log = "PINCAP s0 pin=9.00568E-11 c0= c1=8.3798E-11 c2=9.08034E-11\n";
  auto m = error_of([&] { read_stage_delays(log, "s0", 3, "pin_cap.sp"); });
  EXPECT_TRUE(has(m, "stage s0")) << m;
  EXPECT_TRUE(has(m, "c0 missing")) << m;
}

TEST(PinCap, FailedPinMeasFails) {
  std::string log = "PINCAP s0 pin= c0=7.58468E-11 c1=8.3798E-11 c2=9.08034E-11\n";
  EXPECT_TRUE(has(error_of([&] { read_stage_delays(log, "s0", 3, "t"); }), "pin missing"));
}

TEST(PinCap, MissingCapacitorFails) {
  EXPECT_TRUE(has(error_of([] { read_stage_delays(good_log, "s0", 4, "t"); }), "c3 missing"));
}

TEST(PinCap, GarbledValueFails) {
  std::string log = "PINCAP s0 pin=9.00568E-11 c0=7.58x68E-11 c1=8.3798E-11 c2=9.08034E-11\n";
  auto m = error_of([&] { read_stage_delays(log, "s0", 3, "pin_cap.sp"); });
  EXPECT_TRUE(has(m, "stage s0, c0")) << m;
}

TEST(PinCap, NanValueFails) {
  std::string log = "PINCAP s0 pin=nan c0=7.58468E-11 c1=8.3798E-11 c2=9.08034E-11\n";
  EXPECT_TRUE(has(error_of([&] { read_stage_delays(log, "s0", 3, "t"); }), "stage s0, pin"));
}

// --- the deck ---

husk::spice::PinCapDeck small_deck() {
  husk::spice::PinCapDeck d;
  d.kit = "nokit";
  d.corner = "tt_025C_1v80";
  d.models = "models.lib.spice";
  d.process = "tt";
  d.driver = "nokit__inv_1";
  d.driver_ports = {"in", "0", "0", "vpwr", "vpwr", "out"};
  d.netlists = {"inv_1.spice", "nand2_1.spice", "inv_1.spice"};
  d.temp = 25;
  d.vdd = 1.8;
  d.slew_s = 130.2 * ps;
  d.ramp_rise_s = 217 * ps;
  d.ramp_fall_s = 217 * ps;
  d.vin_pct_rise = d.vin_pct_fall = d.vout_pct_rise = d.vout_pct_fall = 50;
  d.multiples = {0.5, 1, 2};
  husk::spice::PinCapStage s;
  s.tag = "s0";
  s.cell = "nokit__nand2_1";
  s.pin = "A";
  s.edge = "rise";
  s.state = "B=1";
  s.written_f = 2 * fF;
  s.load_f = 0.5 * fF;
  s.dut_ports = {"pin", "vpwr", "0", "0", "vpwr", "vpwr", "out"};
  d.stages = {s};
  return d;
}

std::string pin_cap_template() { return husk::read_file(husk_test::source_dir() + "/decks/pin_cap.sp"); }

TEST(PinCap, BuildDeck) {
  auto deck = husk::spice::build_pin_cap_deck(small_deck(), pin_cap_template(), "decks/pin_cap.sp");
  EXPECT_EQ(deck.find('{'), std::string::npos) << deck;
  EXPECT_TRUE(has(deck, "One session: 1 PINCAP lines.")) << deck;
  EXPECT_TRUE(has(deck, "* 217 ps (rise) and 217 ps (fall) from 0 to 100%")) << deck;
  EXPECT_TRUE(has(deck, "slew of 130.2 ps.")) << deck;
  EXPECT_TRUE(has(deck, ".lib \"models.lib.spice\" tt\n.include \"inv_1.spice\"\n.include \"nand2_1.spice\"\n.temp"))
      << deck;

  // A rising pin: its driver input falls, and the delay runs from that fall to the rise.
  EXPECT_TRUE(has(deck, "xs0_pin in_fall 0 0 vpwr vpwr s0_pin nokit__inv_1\n")) << deck;
  EXPECT_TRUE(has(deck, "xs0_dut s0_pin vpwr 0 0 vpwr vpwr s0_out nokit__nand2_1\n")) << deck;
  EXPECT_TRUE(has(deck, "cs0_out s0_out 0 5e-16\n")) << deck;
  EXPECT_TRUE(has(deck, "xs0_c2 in_fall 0 0 vpwr vpwr s0_c2 nokit__inv_1\ncs0_c2 s0_c2 0 4e-15\n"))
      << deck;
  EXPECT_TRUE(has(deck, "meas tran ds0_pin trig v(in_fall) val=0.9 fall=1 targ v(s0_pin) val=0.9 rise=1\n")) << deck;
  EXPECT_TRUE(has(deck, "meas tran ds0_c1 trig v(in_fall) val=0.9 fall=1 targ v(s0_c1) val=0.9 rise=1\n")) << deck;
  EXPECT_TRUE(has(deck, "echo \"PINCAP s0 pin=$&ds0_pin c0=$&ds0_c0 c1=$&ds0_c1 c2=$&ds0_c2\"")) << deck;
  EXPECT_TRUE(has(deck, "set num_threads=1\ntran ")) << deck;
}

TEST(PinCap, BuildDeckFallingPin) {
  auto d = small_deck();
  d.stages[0].edge = "fall";
  auto deck = husk::spice::build_pin_cap_deck(d, pin_cap_template(), "decks/pin_cap.sp");
  EXPECT_TRUE(has(deck, "xs0_pin in_rise 0 0 vpwr vpwr s0_pin nokit__inv_1\n")) << deck;
  EXPECT_TRUE(has(deck, "meas tran ds0_pin trig v(in_rise) val=0.9 rise=1 targ v(s0_pin) val=0.9 fall=1\n")) << deck;
}

TEST(PinCap, BuildDeckWithoutTheWrittenValueFails) {
  auto d = small_deck();
  d.multiples = {0.5, 2};
  EXPECT_TRUE(has(error_of([&] { husk::spice::build_pin_cap_deck(d, pin_cap_template(), "pin_cap.sp"); }), "hold 1"));
}

TEST(PinCap, BuildDeckPinNotOnAPortFails) {
  auto d = small_deck();
  d.stages[0].dut_ports[0] = "vpwr";
  auto m = error_of([&] { husk::spice::build_pin_cap_deck(d, pin_cap_template(), "pin_cap.sp"); });
  EXPECT_TRUE(has(m, "nokit__nand2_1 A")) << m;
}
