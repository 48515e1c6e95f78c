// Cell function tests
#include <gtest/gtest.h>

#include "common/error.hpp"
#include "model/function.hpp"

using husk::model::Function;

namespace {

bool eval(const std::string& text, const std::map<std::string, bool>& values) {
  return Function::parse(text, "test").eval(values);
}

// Parses text and expects a husk::Error naming where and the text.
void expect_garbled(const std::string& text) {
  try {
    Function::parse(text, "cells.lib:42");
    ADD_FAILURE() << "parsed garbled function \"" << text << "\"";
  } catch (const husk::Error& e) {
    std::string what = e.what();
    EXPECT_NE(what.find("cells.lib:42"), std::string::npos) << what;
    EXPECT_NE(what.find("\"" + text + "\""), std::string::npos) << what;
  }
}

}  // namespace

TEST(Function, Not) {
  EXPECT_FALSE(eval("!A", {{"A", true}}));
  EXPECT_TRUE(eval("!A", {{"A", false}}));
  EXPECT_TRUE(eval("!!A", {{"A", true}}));
}

TEST(Function, PostfixNot) {
  EXPECT_FALSE(eval("A'", {{"A", true}}));
  EXPECT_TRUE(eval("A'", {{"A", false}}));
  EXPECT_TRUE(eval("(A&B)'", {{"A", true}, {"B", false}}));
  EXPECT_FALSE(eval("(A&B)'", {{"A", true}, {"B", true}}));
  // ' binds tighter than and: A' B is (!A)&B. At A=1,B=0 that is 0, where (A B)' would be 1.
  EXPECT_TRUE(eval("A' B", {{"A", false}, {"B", true}}));
  EXPECT_FALSE(eval("A' B", {{"A", true}, {"B", false}}));
}

TEST(Function, AndOrXorTruthTables) {
  for (int a = 0; a < 2; ++a)
    for (int b = 0; b < 2; ++b) {
      const std::map<std::string, bool> v{{"A", a == 1}, {"B", b == 1}};
      for (const char* t : {"A&B", "A*B", "A B", "A  \t B", "(A)(B)"}) EXPECT_EQ(eval(t, v), a && b) << t;
      for (const char* t : {"A|B", "A+B"}) EXPECT_EQ(eval(t, v), a || b) << t;
      EXPECT_EQ(eval("A^B", v), a != b);
    }
}

TEST(Function, Precedence) {
  // Liberty's order: not > xor > and > or. Each case picks values where the two groupings disagree.
  EXPECT_FALSE(eval("!A & B", {{"A", true}, {"B", false}}));               // (!A)&B = 0; !(A&B) = 1
  EXPECT_TRUE(eval("A | B & C", {{"A", true}, {"B", false}, {"C", false}}));  // A|(B&C) = 1; (A|B)&C = 0
  EXPECT_FALSE(eval("A ^ B & C", {{"A", true}, {"B", false}, {"C", false}}));  // (A^B)&C = 0; A^(B&C) = 1
  EXPECT_TRUE(eval("A | B ^ C", {{"A", true}, {"B", false}, {"C", true}}));   // A|(B^C) = 1; (A|B)^C = 0
  EXPECT_TRUE(eval("A + B * C", {{"A", true}, {"B", false}, {"C", false}}));  // same for + and *
  // Juxtaposition is and, at and's level.
  EXPECT_TRUE(eval("A B | C", {{"A", false}, {"B", false}, {"C", true}}));  // (A&B)|C = 1; A&(B|C) = 0
  EXPECT_FALSE(eval("A ^ B C", {{"A", true}, {"B", true}, {"C", false}}));  // (A^B)&C = 0; A^(B&C) = 1
  // Parentheses override.
  EXPECT_FALSE(eval("(A | B) & C", {{"A", true}, {"B", false}, {"C", false}}));
}

TEST(Function, Sky130Forms) {
  const Function o21ai = Function::parse("\"(!((A1|A2)&B1))\"", "test");
  EXPECT_EQ(o21ai.text(), "(!((A1|A2)&B1))");
  EXPECT_FALSE(o21ai.eval({{"A1", true}, {"A2", false}, {"B1", true}}));
  EXPECT_TRUE(o21ai.eval({{"A1", false}, {"A2", false}, {"B1", true}}));
  EXPECT_TRUE(o21ai.eval({{"A1", true}, {"A2", true}, {"B1", false}}));
}

TEST(Function, Constants) {
  EXPECT_TRUE(eval("1", {}));
  EXPECT_FALSE(eval("0", {}));
  EXPECT_TRUE(eval("A | 1", {{"A", false}}));
  EXPECT_FALSE(eval("A & 0", {{"A", true}}));
  EXPECT_TRUE(eval("!0", {}));
  EXPECT_TRUE(Function::parse("1", "test").pins().empty());
}

TEST(Function, PinsInOrderOfFirstUse) {
  const Function f = Function::parse("B2 & (A1 | B2) ^ !C_1 | D[3]", "test");
  EXPECT_EQ(f.pins(), (std::vector<std::string>{"B2", "A1", "C_1", "D[3]"}));
  EXPECT_TRUE(f.eval({{"B2", false}, {"A1", false}, {"C_1", true}, {"D[3]", true}}));
}

TEST(Function, GarbledFails) {
  expect_garbled("(A & B");     // unbalanced (
  expect_garbled("A & B)");     // unbalanced )
  expect_garbled("((A)");       // unbalanced (
  expect_garbled("A &");        // dangling and
  expect_garbled("| A");        // dangling or
  expect_garbled("A ^");        // dangling xor
  expect_garbled("!");          // dangling not
  expect_garbled("A | | B");    // two operators
  expect_garbled("()");         // empty parentheses
  expect_garbled("");           // empty
  expect_garbled("   ");        // blank
  expect_garbled("\"\"");       // empty between quotes
  expect_garbled("\"(!A)");     // unbalanced quote
  expect_garbled("A $ B");      // not an operator
  expect_garbled("2");          // not a constant
  expect_garbled("D[");         // bad bus bit
}

TEST(Function, PinWithoutValueFails) {
  const Function f = Function::parse("(!(A&B))", "test");
  EXPECT_THROW(f.eval({{"A", true}}), husk::Error);
  try {
    f.eval({{"A", true}});
  } catch (const husk::Error& e) {
    EXPECT_NE(std::string(e.what()).find("pin B"), std::string::npos) << e.what();
  }
}
