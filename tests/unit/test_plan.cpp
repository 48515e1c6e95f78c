// Characterisation plan tests
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "model/characterise.hpp"
#include "model/plan.hpp"

using husk::model::Arc;
using husk::model::Function;
using husk::model::Sense;
using husk::model::sensitising_arcs;

namespace {

// "A1->Y A2=0&B1=1 negative_unate", one line per arc, to compare whole plans in order.
std::vector<std::string> lines(const std::vector<Arc>& arcs) {
  std::vector<std::string> out;
  for (const auto& a : arcs) out.push_back(a.name() + " " + a.state.name() + " " + sense_name(a.sense));
  return out;
}

std::vector<std::string> plan(const std::string& function, const std::vector<std::string>& inputs) {
  return lines(sensitising_arcs(Function::parse(function, "test"), inputs, "Y"));
}

}  // namespace

TEST(Plan, Inverter) {
  EXPECT_EQ(plan("(!A)", {"A"}), (std::vector<std::string>{"A->Y - negative_unate"}));
}

TEST(Plan, Nand2) {
  EXPECT_EQ(plan("(!(A&B))", {"A", "B"}),
            (std::vector<std::string>{"A->Y B=1 negative_unate", "B->Y A=1 negative_unate"}));
}

TEST(Plan, O21ai) {
  EXPECT_EQ(plan("(!((A1|A2)&B1))", {"A1", "A2", "B1"}), (std::vector<std::string>{
                                                             "A1->Y A2=0&B1=1 negative_unate",
                                                             "A2->Y A1=0&B1=1 negative_unate",
                                                             "B1->Y A1=0&A2=1 negative_unate",
                                                             "B1->Y A1=1&A2=0 negative_unate",
                                                             "B1->Y A1=1&A2=1 negative_unate",
                                                         }));
}

TEST(Plan, Xnor2BothSenses) {
  EXPECT_EQ(plan("(!(A^B))", {"A", "B"}), (std::vector<std::string>{
                                              "A->Y B=0 negative_unate",
                                              "A->Y B=1 positive_unate",
                                              "B->Y A=0 negative_unate",
                                              "B->Y A=1 positive_unate",
                                          }));
}

TEST(Plan, AndIsPositiveUnate) {
  const auto arcs = sensitising_arcs(Function::parse("(A&B)", "test"), {"A", "B"}, "X");
  ASSERT_EQ(arcs.size(), 2u);
  EXPECT_EQ(arcs[0].sense, Sense::positive_unate);
  EXPECT_EQ(arcs[0].related_pin, "A");
  EXPECT_EQ(arcs[0].pin, "X");
  EXPECT_EQ(arcs[0].name(), "A->X");
  EXPECT_EQ(arcs[0].state.values, (std::map<std::string, bool>{{"B", true}}));
}

TEST(Plan, SideStateFollowsInputOrder) {
  // Inputs listed B1 first: the side state names B1 first, and B1 is the most significant bit.
  EXPECT_EQ(plan("(!((A1|A2)&B1))", {"B1", "A1", "A2"}), (std::vector<std::string>{
                                                             "B1->Y A1=0&A2=1 negative_unate",
                                                             "B1->Y A1=1&A2=0 negative_unate",
                                                             "B1->Y A1=1&A2=1 negative_unate",
                                                             "A1->Y B1=1&A2=0 negative_unate",
                                                             "A2->Y B1=1&A1=0 negative_unate",
                                                         }));
}

TEST(Plan, UnusedInputGivesNoArc) {
  // C is a cell input the function ignores: no arc from it (it still takes a side value).
  const auto got = plan("(!A)", {"A", "C"});
  EXPECT_EQ(got, (std::vector<std::string>{"A->Y C=0 negative_unate", "A->Y C=1 negative_unate"}));
  for (const auto& line : got) EXPECT_NE(line.rfind("C->", 0), 0u) << line;
}

TEST(Plan, FunctionPinNotAnInputFails) {
  EXPECT_THROW(sensitising_arcs(Function::parse("(!(A&B))", "test"), {"A"}, "Y"), husk::Error);
  EXPECT_THROW(sensitising_arcs(Function::parse("(!A)", "test"), {"A", "A"}, "Y"), husk::Error);
}

TEST(Plan, SideStateNames) {
  husk::model::SideState s;
  EXPECT_EQ(s.name(), "-");
  s.values = {{"B1", true}, {"A2", false}};
  EXPECT_EQ(s.name(), "A2=0&B1=1");  // no order given: name order
  s.order = {"B1", "A2"};
  EXPECT_EQ(s.name(), "B1=1&A2=0");
  s.order = {"B1", "C"};
  EXPECT_THROW(s.name(), husk::Error);
  EXPECT_STREQ(sense_name(Sense::positive_unate), "positive_unate");
  EXPECT_STREQ(sense_name(Sense::negative_unate), "negative_unate");
}

TEST(Plan, ChosenCellsKeepTheListOrder) {
  husk::model::CellsConfig c;
  c.source = "nokit.toml";
  c.cells = {"inv_1", "nand2_1", "o21ai_2"};
  EXPECT_EQ(c.chosen({}), c.cells);
  EXPECT_EQ(c.chosen({"o21ai_2"}), (std::vector<std::string>{"o21ai_2"}));
  EXPECT_EQ(c.chosen({"o21ai_2", "inv_1"}), (std::vector<std::string>{"inv_1", "o21ai_2"}));

  std::string m;
  try {
    c.chosen({"nor4_1"});
  } catch (const husk::Error& e) {
    m = e.what();
  }
  EXPECT_NE(m.find("nor4_1"), std::string::npos) << m;
  EXPECT_NE(m.find("nokit.toml"), std::string::npos) << m;
  EXPECT_THROW(c.chosen({"inv_1", "inv_1"}), husk::Error);
}
