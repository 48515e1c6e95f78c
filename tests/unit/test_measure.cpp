// ngspice log parsing tests
#include <gtest/gtest.h>

#include <string>

#include "common/error.hpp"
#include "spice/measure.hpp"

using husk::spice::parse_session;

namespace {

const std::string deck = "nokit_inv_1.sp";

// A session log as ngspice writes it: banner and notes around the echoed lines.
const std::string good_log =
    "Circuit: * nokit_inv_1: delay and slew of every arc, fresh and aged\n"
    "Note: No compatibility mode selected!\n"
    "POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=0 delay=1.234e-11 slew=2.5e-11\n"
    "POINT A->Y rise negative_unate - all 0.4 40903689.6 5e-12 5e-16 tries=1 delay=1.3e-11 slew=2.6e-11\n"
    "POINT A->Y fall negative_unate - all 0 0 5e-12 5e-16 tries=4 delay=-2e-12 slew=1.9e-11\n"
    "CAP A rise - cap=1.7e-15\n"
    "CAP A fall - cap=1.6e-15\n";

// Runs parse_session and returns the message it throws; fails the test if it does not throw.
std::string error_of(const std::string& log, size_t points, size_t caps) {
  try {
    parse_session(log, deck, points, caps);
  } catch (const husk::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "parse_session accepted:\n" << log;
  return "";
}

const std::string cap_lines = "CAP A rise - cap=1.7e-15\n";

}  // namespace

TEST(Measure, GoodLogParsesEveryField) {
  auto s = parse_session(good_log, deck, 3, 2);
  ASSERT_EQ(s.points.size(), 3u);
  ASSERT_EQ(s.caps.size(), 2u);
  const auto& p = s.points[1];
  EXPECT_EQ(p.arc, "A->Y");
  EXPECT_EQ(p.out_edge, "rise");
  EXPECT_EQ(p.sense, "negative_unate");
  EXPECT_EQ(p.state, "-");
  EXPECT_EQ(p.group, "all");
  EXPECT_EQ(p.alpha, 0.4);
  EXPECT_EQ(p.age_s, 40903689.6);
  EXPECT_EQ(p.slew_s, 5e-12);
  EXPECT_EQ(p.load_f, 5e-16);
  EXPECT_EQ(p.tries, 1);
  EXPECT_EQ(p.delay_s, 1.3e-11);
  EXPECT_EQ(p.slew_out_s, 2.6e-11);
  // A negative delay is kept: some fresh fall delays cross zero at slow inputs.
  EXPECT_EQ(s.points[2].delay_s, -2e-12);
  EXPECT_EQ(s.points[2].tries, 4);
  const auto& c = s.caps[1];
  EXPECT_EQ(c.pin, "A");
  EXPECT_EQ(c.in_edge, "fall");
  EXPECT_EQ(c.state, "-");
  EXPECT_EQ(c.cap_f, 1.6e-15);
}

TEST(Measure, EmptyDelayFailsNamingDeckAndPoint) {
  auto m = error_of("POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=0 delay= slew=2.5e-11\n" + cap_lines, 1, 1);
  EXPECT_NE(m.find(deck), std::string::npos) << m;
  EXPECT_NE(m.find("A->Y rise negative_unate - all 0 0 5e-12 5e-16"), std::string::npos) << m;
  EXPECT_NE(m.find("delay"), std::string::npos) << m;
}

TEST(Measure, ErrorWordInDelayFails) {
  auto m = error_of("POINT A->Y fall negative_unate - all 1 315576000 5e-12 5e-16 tries=0 delay=failed slew=2.5e-11\n" +
                        cap_lines,
                    1, 1);
  EXPECT_NE(m.find(deck), std::string::npos) << m;
  EXPECT_NE(m.find("A->Y fall"), std::string::npos) << m;
  EXPECT_NE(m.find("failed"), std::string::npos) << m;
}

TEST(Measure, MissingSlewFieldFails) {
  auto m = error_of("POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=0 delay=1.2e-11\n" + cap_lines, 1, 1);
  EXPECT_NE(m.find(deck), std::string::npos) << m;
  EXPECT_NE(m.find("A->Y rise negative_unate - all 0 0 5e-12 5e-16"), std::string::npos) << m;
}

TEST(Measure, FiveTriesFailsFourPasses) {
  const std::string head = "POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 ";
  EXPECT_NO_THROW(parse_session(head + "tries=4 delay=1.2e-11 slew=2.5e-11\n" + cap_lines, deck, 1, 1));
  auto m = error_of(head + "tries=5 delay=1.2e-11 slew=2.5e-11\n" + cap_lines, 1, 1);
  EXPECT_NE(m.find(deck), std::string::npos) << m;
  EXPECT_NE(m.find("A->Y rise"), std::string::npos) << m;
  EXPECT_NE(m.find("doubled 4 times"), std::string::npos) << m;
}

TEST(Measure, RepeatedPointFails) {
  // Same point, other measured values: still a repeat.
  auto m = error_of("POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=0 delay=1.2e-11 slew=2.5e-11\n"
                    "POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=1 delay=1.3e-11 slew=2.6e-11\n" +
                        cap_lines,
                    2, 1);
  EXPECT_NE(m.find(deck), std::string::npos) << m;
  EXPECT_NE(m.find("repeated"), std::string::npos) << m;
}

TEST(Measure, CountOtherThanExpectedFailsNamingDeck) {
  for (size_t points : {2u, 4u}) {
    auto m = error_of(good_log, points, 2);
    EXPECT_NE(m.find(deck), std::string::npos) << m;
    EXPECT_NE(m.find("3 POINT lines"), std::string::npos) << m;
  }
  for (size_t caps : {1u, 3u}) {
    auto m = error_of(good_log, 3, caps);
    EXPECT_NE(m.find(deck), std::string::npos) << m;
    EXPECT_NE(m.find("2 CAP lines"), std::string::npos) << m;
  }
}

TEST(Measure, NonPositiveOutputSlewFails) {
  const std::string head = "POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=0 delay=1.2e-11 ";
  for (std::string slew : {"slew=0", "slew=-1e-12"}) {
    auto m = error_of(head + slew + "\n" + cap_lines, 1, 1);
    EXPECT_NE(m.find(deck), std::string::npos) << m;
    EXPECT_NE(m.find("A->Y rise"), std::string::npos) << m;
    EXPECT_NE(m.find("not positive"), std::string::npos) << m;
  }
}

TEST(Measure, GarbledCapFails) {
  const std::string point = "POINT A->Y rise negative_unate - all 0 0 5e-12 5e-16 tries=0 delay=1.2e-11 slew=2.5e-11\n";
  for (std::string cap : {"cap=1.7e-15x", "cap=", "cap=nan"}) {
    auto m = error_of(point + "CAP A rise - " + cap + "\n", 1, 1);
    EXPECT_NE(m.find(deck), std::string::npos) << m;
    EXPECT_NE(m.find("CAP A rise"), std::string::npos) << m;
  }
}
