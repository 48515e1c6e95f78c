// Transition check tests
#include <gtest/gtest.h>

#include <string>
#include <vector>

#include "model/table.hpp"
#include "report/transition.hpp"
#include "support.hpp"

using husk::model::Table;
using husk::report::judge_transitions;
using husk::report::read_state_runs;
using husk::report::read_state_runs_record;
using husk::report::state_run_differences;
using husk::report::state_runs_text;
using husk::report::StateRun;
using husk_test::error_of;

namespace {

constexpr double ps = 1e-12;
constexpr double fF = 1e-15;

bool has(const std::string& text, const std::string& what) { return text.find(what) != std::string::npos; }

// A 3 x 3 table of one value everywhere, so that an entry's table value is known
Table flat(double value_s) {
  Table table({10 * ps, 100 * ps, 500 * ps}, {1 * fF, 5 * fF, 20 * fF});
  table.values.setConstant(value_s);
  return table;
}

// Two side states at one on-grid entry
std::vector<StateRun> two_states(double delay_a_s, double slew_a_s, double delay_b_s, double slew_b_s) {
  return {{"A1=1&A2=0", 100 * ps, 5 * fF, delay_a_s, slew_a_s}, {"A1=0&A2=1", 100 * ps, 5 * fF, delay_b_s, slew_b_s}};
}

const char* const good_log =
    "Circuit: ...\n"
    "RUN slew=9.391E-11 load=5.58E-15 delay=8.55116E-11 transition=6.1286E-11 A1=1.8 A2=0\n"
    "RUN slew=9.391E-11 load=5.58E-15 delay=8.51801E-11 transition=5.09769E-11 A1=0 A2=1.8\n"
    "RUN slew=2.121E-10 load=1.247E-14 delay=1.70545E-10 transition=1.13559E-10 A1=1.8 A2=0\n"
    "RUN slew=2.121E-10 load=1.247E-14 delay=1.70182E-10 transition=1.00284E-10 A1=0 A2=1.8\n";

}  // namespace

// --- the deck's log ---

TEST(Transition, ReadsRunsAndNamesStates) {
  auto runs = read_state_runs(good_log, 1.8, "t");
  ASSERT_EQ(runs.size(), 4u);
  EXPECT_EQ(runs[0].state, "A1=1&A2=0");
  EXPECT_EQ(runs[1].state, "A1=0&A2=1");
  EXPECT_DOUBLE_EQ(runs[0].slew_s, 93.91 * ps);
  EXPECT_DOUBLE_EQ(runs[0].load_f, 5.58 * fF);
  EXPECT_DOUBLE_EQ(runs[0].delay_s, 85.5116 * ps);
  EXPECT_DOUBLE_EQ(runs[0].transition_s, 61.286 * ps);
}

TEST(Transition, FailedMeasFails) {
  auto m = error_of([] { read_state_runs("RUN slew=1e-10 load=5e-15 delay= transition=6e-11 A1=1.8 A2=0\n", 1.8, "t"); });
  EXPECT_TRUE(has(m, "delay missing")) << m;
}

TEST(Transition, GarbledRunsFail) {
  EXPECT_TRUE(has(error_of([] { read_state_runs("RUN slew=1e-10 load=5e-15 delay=8e-11x transition=6e-11 A1=1.8\n", 1.8, "t"); }),
                  "delay"));
  EXPECT_TRUE(has(error_of([] { read_state_runs("RUN slew=1e-10 load=5e-15 delay=8e-11 A1=1.8\n", 1.8, "t"); }),
                  "no transition="));
  EXPECT_TRUE(has(error_of([] { read_state_runs("RUN slew=1e-10 load=5e-15 delay=8e-11 transition=6e-11 A1=0.9\n", 1.8, "t"); }),
                  "neither 0 nor"));
  EXPECT_TRUE(has(error_of([] { read_state_runs("RUN slew=1e-10 load=5e-15 delay=8e-11 transition=6e-11\n", 1.8, "t"); }),
                  "no side pin"));
  EXPECT_TRUE(has(error_of([] { read_state_runs("RUN slew=1e-10 load=5e-15 delay=8e-11 transition=6e-11 A1 1.8\n", 1.8, "t"); }),
                  "not NAME=VALUE"));
  EXPECT_TRUE(has(error_of([] { read_state_runs("ngspice-45 done\n", 1.8, "t"); }), "no RUN line"));
}

TEST(Transition, RunGivenTwiceFails) {
  std::string log = "RUN slew=1e-10 load=5e-15 delay=8e-11 transition=6e-11 A1=1.8 A2=0\n"
                    "RUN slew=1e-10 load=5e-15 delay=8.1e-11 transition=6e-11 A2=0 A1=1.8\n";
  EXPECT_TRUE(has(error_of([&] { read_state_runs(log, 1.8, "t"); }), "given twice"));
}

// --- picking the slowest state ---

TEST(Transition, SlowestStateDecidesInEitherOrder) {
  // The slower state has the longer edge: the table at the longer edge passes
  auto verdicts = judge_transitions(two_states(86 * ps, 61 * ps, 85 * ps, 51 * ps), flat(61 * ps), "t");
  ASSERT_EQ(verdicts.size(), 1u);
  EXPECT_EQ(verdicts[0].slowest, "A1=1&A2=0");
  EXPECT_TRUE(verdicts[0].pass);

  // Swap the delays: the same table now misses the slower state's 51 ps by 19.6%
  verdicts = judge_transitions(two_states(85 * ps, 61 * ps, 86 * ps, 51 * ps), flat(61 * ps), "t");
  EXPECT_EQ(verdicts[0].slowest, "A1=0&A2=1");
  EXPECT_NEAR(verdicts[0].error, 10.0 / 51, 1e-12);
  EXPECT_NEAR(verdicts[0].of_bound, 10 / 2.55, 1e-9);
  EXPECT_FALSE(verdicts[0].pass);

  // And the other table, in the other order of states
  verdicts = judge_transitions(two_states(86 * ps, 61 * ps, 85 * ps, 51 * ps), flat(51 * ps), "t");
  EXPECT_FALSE(verdicts[0].pass);
}

TEST(Transition, ExactTieKeepsTheLargerMiss) {
  auto verdicts = judge_transitions(two_states(86 * ps, 51 * ps, 86 * ps, 61 * ps), flat(61 * ps), "t");
  EXPECT_EQ(verdicts[0].slowest, "A1=1&A2=0");
  EXPECT_FALSE(verdicts[0].pass);
  verdicts = judge_transitions(two_states(86 * ps, 61 * ps, 86 * ps, 51 * ps), flat(61 * ps), "t");
  EXPECT_EQ(verdicts[0].slowest, "A1=0&A2=1");
  EXPECT_FALSE(verdicts[0].pass);
}

// --- the bound, max(5%, 2 ps) ---

TEST(Transition, FivePercentJustPast) {
  auto judge = [](double table_s) { return judge_transitions(two_states(90 * ps, 100 * ps, 80 * ps, 10 * ps), flat(table_s), "t")[0]; };
  EXPECT_TRUE(judge(104.9 * ps).pass);
  EXPECT_FALSE(judge(105.1 * ps).pass);
  EXPECT_TRUE(judge(95.1 * ps).pass);
  EXPECT_FALSE(judge(94.9 * ps).pass);
}

TEST(Transition, TwoPicosecondsJustPast) {
  auto judge = [](double table_s) { return judge_transitions(two_states(90 * ps, 20 * ps, 80 * ps, 40 * ps), flat(table_s), "t")[0]; };
  EXPECT_TRUE(judge(21.9 * ps).pass);
  EXPECT_FALSE(judge(22.1 * ps).pass);
  EXPECT_TRUE(judge(18.1 * ps).pass);
  EXPECT_FALSE(judge(17.9 * ps).pass);
}

// --- the table between its points ---

TEST(Transition, OffGridInBothAxesInTheLastInterval) {
  // Corners of the last cell: 40, 70 at 100 ps and 55, 100 at 500 ps, for 5 and 20 fF
  Table table({10 * ps, 100 * ps, 500 * ps}, {1 * fF, 5 * fF, 20 * fF});
  table.values << 10, 20, 30, 35, 40, 70, 45, 55, 100;
  table.values *= ps;

  // A quarter of the way in slew, a third in load: by hand 43.75 + (77.5 - 43.75) / 3 = 55 ps
  double slew = 200 * ps, load = 10 * fF;
  double by_hand = (0.75 * 40 + 0.25 * 55 + (0.75 * 70 + 0.25 * 100 - 0.75 * 40 - 0.25 * 55) / 3) * ps;
  std::vector<StateRun> runs{{"A1=1", slew, load, 90 * ps, 55 * ps}, {"A1=0", slew, load, 80 * ps, 30 * ps}};
  auto verdict = judge_transitions(runs, table, "t")[0];
  EXPECT_NEAR(verdict.table_s, by_hand, 1e-6 * ps);
  EXPECT_NEAR(by_hand, 55 * ps, 1e-9 * ps);
  EXPECT_TRUE(verdict.pass);
  EXPECT_LT(verdict.of_bound, 0.01);
}

TEST(Transition, EntryOutsideTheTableFails) {
  std::vector<StateRun> runs{{"A1=1", 600 * ps, 5 * fF, 90 * ps, 60 * ps}, {"A1=0", 600 * ps, 5 * fF, 80 * ps, 50 * ps}};
  EXPECT_TRUE(has(error_of([&] { judge_transitions(runs, flat(60 * ps), "t"); }), "outside"));
}

// --- the states of each entry ---

TEST(Transition, MissingStateFails) {
  auto runs = two_states(86 * ps, 61 * ps, 85 * ps, 51 * ps);
  runs.push_back({"A1=1&A2=0", 10 * ps, 1 * fF, 30 * ps, 20 * ps});
  EXPECT_TRUE(has(error_of([&] { judge_transitions(runs, flat(61 * ps), "t"); }), "not those of the first entry"));
}

TEST(Transition, OneStateFails) {
  std::vector<StateRun> runs{{"A1=1", 100 * ps, 5 * fF, 90 * ps, 60 * ps}};
  EXPECT_TRUE(has(error_of([&] { judge_transitions(runs, flat(60 * ps), "t"); }), "fewer than two"));
  EXPECT_TRUE(has(error_of([&] { judge_transitions({}, flat(60 * ps), "t"); }), "no runs"));
}

// --- the committed record ---

TEST(Transition, RecordRoundTrips) {
  auto runs = read_state_runs(good_log, 1.8, "t");
  auto back = read_state_runs_record(state_runs_text(runs, "deck.sp", "make transition-values"), "record.toml");
  ASSERT_EQ(back.size(), runs.size());
  for (size_t i = 0; i < runs.size(); ++i) {
    EXPECT_EQ(back[i].state, runs[i].state);
    EXPECT_EQ(back[i].slew_s, runs[i].slew_s);
    EXPECT_EQ(back[i].load_f, runs[i].load_f);
    EXPECT_EQ(back[i].delay_s, runs[i].delay_s);
    EXPECT_EQ(back[i].transition_s, runs[i].transition_s);
  }
  EXPECT_TRUE(state_run_differences(runs, back, 0.05 * ps).empty());
}

TEST(Transition, RecordDifferencesJustPastTolerance) {
  auto runs = read_state_runs(good_log, 1.8, "t");
  auto moved = runs;
  moved[1].delay_s += 0.04 * ps;
  EXPECT_TRUE(state_run_differences(runs, moved, 0.05 * ps).empty());
  moved[1].delay_s += 0.02 * ps;
  moved[2].transition_s -= 0.06 * ps;
  auto lines = state_run_differences(runs, moved, 0.05 * ps);
  ASSERT_EQ(lines.size(), 2u);
  EXPECT_TRUE(has(lines[0], "delay")) << lines[0];
  EXPECT_TRUE(has(lines[1], "transition")) << lines[1];
}

TEST(Transition, RecordMissingRunEitherWay) {
  auto runs = read_state_runs(good_log, 1.8, "t");
  auto fewer = runs;
  fewer.pop_back();
  auto lines = state_run_differences(runs, fewer, 0.05 * ps);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_TRUE(has(lines[0], "not in this run")) << lines[0];
  lines = state_run_differences(fewer, runs, 0.05 * ps);
  ASSERT_EQ(lines.size(), 1u);
  EXPECT_TRUE(has(lines[0], "not in the record")) << lines[0];
}

TEST(Transition, GarbledRecordFails) {
  EXPECT_TRUE(has(error_of([] { read_state_runs_record("deck = \"d.sp\"\n", "r.toml"); }), "no [[run]]"));
  EXPECT_TRUE(has(error_of([] {
                    read_state_runs_record("[[run]]\nstate = \"A1=1\"\nslew_s = 1e-10\nload_f = 5e-15\ntransition_s = 6e-11\n",
                                           "r.toml");
                  }),
                  "no number delay_s"));
  EXPECT_TRUE(has(error_of([] {
                    read_state_runs_record("[[run]]\nstate = \"A1=1\"\nslew_s = 1e-10\nload_f = 5e-15\ndelay_s = \"8e-11\"\n"
                                           "transition_s = 6e-11\n",
                                           "r.toml");
                  }),
                  "no number delay_s"));
  EXPECT_TRUE(has(error_of([] { read_state_runs_record("[[run]\n", "r.toml"); }), "r.toml"));
}
