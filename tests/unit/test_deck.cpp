// Session deck tests
#include <gtest/gtest.h>

#include <algorithm>
#include <map>
#include <set>
#include <sstream>
#include <string>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "spice/deck.hpp"
#include "support.hpp"

using husk::spice::build_arc_deck;
using husk::spice::DeckPlan;
using husk::spice::fill;
using husk::spice::sections;

namespace {

std::string arc_template() { return husk::read_file(husk_test::source_dir() + "/decks/arc.sp"); }

size_t count(const std::string& text, const std::string& what) {
  size_t n = 0;
  for (size_t at = text.find(what); at != std::string::npos; at = text.find(what, at + 1)) ++n;
  return n;
}

bool has(const std::string& text, const std::string& what) { return text.find(what) != std::string::npos; }

// One arc A->Y, input fall and output rise; a fresh point on a 3x2 grid and one aged point on a
// 2x2 block; one pin capacitance.
DeckPlan small_plan() {
  DeckPlan p;
  p.cell = "nokit__inv_1";
  p.kit = "nokit";
  p.corner = "tt_025C_1v80";
  p.models = "models.lib.spice";
  p.process = "tt";
  p.netlist = "nokit__inv_1.stressed.spice";
  p.driver = "a straight ramp";
  p.temp = 25;
  p.vdd = 1.8;
  p.derate = 0.75;
  p.vin_pct_rise = p.vin_pct_fall = p.vout_pct_rise = p.vout_pct_fall = 50;
  p.slew_lo_pct_rise = p.slew_lo_pct_fall = 20;
  p.slew_hi_pct_rise = p.slew_hi_pct_fall = 80;
  // Unequal, so that the deck's choice of the input edge's factor shows.
  p.ramp_per_slew_rise = 1.25;
  p.ramp_per_slew_fall = 1.5;
  p.nodes = {"A", "0", "0", "vpwr", "vpwr", "Y"};
  p.inputs = {"A"};
  p.output = "Y";
  p.nbti_sources = {"VX1_nbti"};
  p.source_group = {{"VX1_nbti", "A"}};
  p.window_base_s = 80e-12;
  p.window_per_farad = 1e3;
  husk::spice::DeckArc a;
  a.arc = "A->Y";
  a.related = "A";
  a.output = "Y";
  a.out_edge = "rise";
  a.in_edge = "fall";
  a.sense = "negative_unate";
  a.state = "-";
  p.arcs = {a};
  p.stress = {{0, 0, 0, 0, {{{1e-11, 1e-10, 1e-9}, {1e-15, 5e-15}}}, "all", {}},
              {1, 315576000, 1, 0.0321, {{{1e-11, 1e-9}, {1e-15, 5e-15}}}, "all", {}}};
  p.caps = {{"A", "rise", "-", {}}};
  p.cap_slew_s = 1e-10;
  p.cap_load_f = 1e-15;
  return p;
}

std::string error_of_sections(const std::string& text) {
  try {
    sections(text, "arc.sp");
  } catch (const husk::Error& e) {
    return e.what();
  }
  ADD_FAILURE() << "sections accepted a template without every section";
  return "";
}

}  // namespace

TEST(Deck, FillReplacesEveryPlaceholder) {
  EXPECT_EQ(fill("xdut {nodes} {cell}", {{"nodes", "a y"}, {"cell", "inv"}}, "t"), "xdut a y inv");
}

TEST(Deck, FillPlaceholderWithoutValueFails) {
  try {
    fill("xdut {nodes} {cell}", {{"nodes", "a y"}}, "arc.sp");
    ADD_FAILURE() << "fill left {cell} unfilled";
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_TRUE(has(m, "arc.sp")) << m;
    EXPECT_TRUE(has(m, "{cell}")) << m;
  }
}

TEST(Deck, FillValueWithoutPlaceholderFails) {
  try {
    fill("xdut {nodes}", {{"nodes", "a y"}, {"cell", "inv"}}, "arc.sp");
    ADD_FAILURE() << "fill accepted a value with no placeholder";
  } catch (const husk::Error& e) {
    std::string m = e.what();
    EXPECT_TRUE(has(m, "arc.sp")) << m;
    EXPECT_TRUE(has(m, "cell")) << m;
  }
}

TEST(Deck, SectionsOfTheTemplate) {
  auto parts = sections(arc_template(), "arc.sp");
  EXPECT_EQ(parts.size(), 5u);
  for (auto name : {"deck", "arc", "stress", "block", "cap"}) EXPECT_EQ(parts.count(name), 1u) << name;
  EXPECT_TRUE(has(parts.at("deck"), ".control"));
  EXPECT_TRUE(has(parts.at("block"), "meas tran delay"));
  EXPECT_TRUE(has(parts.at("cap"), "meas tran charge"));
  EXPECT_FALSE(has(parts.at("deck"), "*@"));
}

TEST(Deck, SectionsMissingOneFails) {
  const auto text = arc_template();
  for (std::string name : {"arc", "stress", "block", "cap"}) {
    auto cut = text;
    auto at = cut.find("*@" + name + ":");
    ASSERT_NE(at, std::string::npos) << name;
    cut.replace(at, 2, "* ");  // the marker becomes a plain comment
    auto m = error_of_sections(cut);
    EXPECT_TRUE(has(m, "*@" + name)) << m;
    EXPECT_TRUE(has(m, "arc.sp")) << m;
  }
  // No line before the first marker: no deck section.
  auto m = error_of_sections(text.substr(text.find("*@arc:")));
  EXPECT_TRUE(has(m, "*@deck")) << m;
}

TEST(Deck, BuildArcDeck) {
  auto p = small_plan();
  ASSERT_EQ(p.expected_points(), 10u);  // 3*2 fresh + 2*2 aged
  auto deck = build_arc_deck(p, arc_template(), "decks/arc.sp");
  EXPECT_TRUE(has(deck, "One session: 10 POINT lines, 1 CAP lines.")) << deck;
  EXPECT_EQ(deck.find('{'), std::string::npos) << deck;
  EXPECT_EQ(deck.find('}'), std::string::npos) << deck;

  // One alter per stress point, at that point's dvth.
  EXPECT_EQ(count(deck, "alter @v.xdut.vx1_nbti[dc] = "), 2u) << deck;
  EXPECT_TRUE(has(deck, "alter @v.xdut.vx1_nbti[dc] = 0\n")) << deck;
  EXPECT_TRUE(has(deck, "alter @v.xdut.vx1_nbti[dc] = 0.0321\n")) << deck;

  // Fresh point on the whole grid, aged point on its own block.
  EXPECT_TRUE(has(deck, "foreach slew 1e-11 1e-10 1e-09\n")) << deck;
  EXPECT_TRUE(has(deck, "foreach slew 1e-11 1e-09\n")) << deck;
  EXPECT_EQ(count(deck, "foreach load 1e-15 5e-15\n"), 2u) << deck;

  // Input fall: the fall factor and a ramp from vdd down to 0.
  EXPECT_EQ(count(deck, "let ramp = $slew * 1.5\n"), 2u) << deck;
  EXPECT_TRUE(has(deck, "alter va pwl = [ 0 1.8 1e-11 1.8 $&t1 0 ]")) << deck;

  // 50% of 1.8 V; slew 20-80% is 0.36 V to 1.44 V, an output rise trigs at 0.36.
  EXPECT_EQ(count(deck, "meas tran delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1\n"), 2u) << deck;
  EXPECT_EQ(count(deck, "meas tran tslew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1\n"), 2u) << deck;
  EXPECT_EQ(count(deck, "if vend > 1.44\n"), 2u) << deck;
  EXPECT_EQ(count(deck, "let oslew = tslew / 0.75\n"), 2u) << deck;

  EXPECT_TRUE(has(deck, "echo \"POINT A->Y rise negative_unate - all 0 0 $slew $load")) << deck;
  EXPECT_TRUE(has(deck, "echo \"POINT A->Y rise negative_unate - all 1 3.15576e+08 $slew $load")) << deck;
  EXPECT_TRUE(has(deck, "echo \"CAP A rise - cap=$&cpin\"")) << deck;
  EXPECT_TRUE(has(deck, "xdut a 0 0 vpwr vpwr y nokit__inv_1\n")) << deck;
}

TEST(Deck, BuildArcDeckOutputFall) {
  auto p = small_plan();
  p.arcs[0].in_edge = "rise";
  p.arcs[0].out_edge = "fall";
  auto deck = build_arc_deck(p, arc_template(), "decks/arc.sp");
  EXPECT_EQ(count(deck, "let ramp = $slew * 1.25\n"), 2u) << deck;
  EXPECT_TRUE(has(deck, "alter va pwl = [ 0 0 1e-11 0 $&t1 1.8 ]")) << deck;
  EXPECT_EQ(count(deck, "meas tran delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n"), 2u) << deck;
  // An output fall trigs at 80% (1.44 V) and targets 20% (0.36 V).
  EXPECT_EQ(count(deck, "meas tran tslew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1\n"), 2u) << deck;
  EXPECT_EQ(count(deck, "if vend < 0.36\n"), 2u) << deck;
  EXPECT_EQ(deck.find('{'), std::string::npos) << deck;
}

TEST(Deck, BlocksOfAPointSet) {
  using husk::spice::blocks_of;
  // a whole grid is one block
  auto whole = blocks_of({{1, 10}, {1, 20}, {2, 10}, {2, 20}});
  ASSERT_EQ(whole.size(), 1u);
  EXPECT_EQ(whole[0].slews_s, (std::vector<double>{1, 2}));
  EXPECT_EQ(whole[0].loads_f, (std::vector<double>{10, 20}));

  // rows that differ make blocks of their own; repeats are dropped
  auto rows = blocks_of({{3, 30}, {1, 10}, {2, 10}, {1, 10}, {3, 40}});
  ASSERT_EQ(rows.size(), 2u);
  EXPECT_EQ(rows[0].slews_s, (std::vector<double>{1, 2}));
  EXPECT_EQ(rows[0].loads_f, (std::vector<double>{10}));
  EXPECT_EQ(rows[1].slews_s, (std::vector<double>{3}));
  EXPECT_EQ(rows[1].loads_f, (std::vector<double>{30, 40}));
  EXPECT_TRUE(blocks_of({}).empty());
}

TEST(Deck, StressPointWithoutBlockFails) {
  auto p = small_plan();
  p.stress[1].blocks.clear();
  try {
    build_arc_deck(p, arc_template(), "decks/arc.sp");
    ADD_FAILURE() << "a stress point with nothing to run was accepted";
  } catch (const husk::Error& e) {
    EXPECT_TRUE(has(e.what(), "no slew and load")) << e.what();
  }
}

namespace {

// The points a deck prints, as "arc out_edge sense state group alpha age_s slew load", found the
// way ngspice runs it: each POINT echo inside its foreach slew and foreach load.
std::vector<std::string> deck_point_keys(const std::string& deck) {
  std::vector<std::string> keys, slews, loads;
  std::istringstream in(deck);
  std::string line;
  while (std::getline(in, line)) {
    auto words = husk::split_ws(line);
    if (words.size() > 2 && words[0] == "foreach" && words[1] == "slew") slews.assign(words.begin() + 2, words.end());
    if (words.size() > 2 && words[0] == "foreach" && words[1] == "load") loads.assign(words.begin() + 2, words.end());
    auto at = line.find("echo \"POINT ");
    if (at == std::string::npos) continue;
    std::string head = line.substr(at + 12, line.find(" $slew") - at - 12);
    for (auto& slew : slews)
      for (auto& load : loads) keys.push_back(head + " " + slew + " " + load);
  }
  return keys;
}

std::vector<std::string> keys_of(const std::vector<husk::spice::Point>& points) {
  std::vector<std::string> keys;
  for (auto& point : points) keys.push_back(point.key());
  return keys;
}

}  // namespace

TEST(Deck, PlannedPointsAreTheDecksInItsOrder) {
  auto p = small_plan();
  auto planned = husk::spice::planned_points(p);
  ASSERT_EQ(planned.size(), 10u);
  EXPECT_EQ(keys_of(planned), deck_point_keys(build_arc_deck(p, arc_template(), "decks/arc.sp")));
  EXPECT_EQ(planned[0].key(), "A->Y rise negative_unate - all 0 0 1e-11 1e-15");
  EXPECT_EQ(planned[9].key(), "A->Y rise negative_unate - all 1 3.15576e+08 1e-09 5e-15");
  auto caps = husk::spice::planned_caps(p);
  ASSERT_EQ(caps.size(), 1u);
  EXPECT_EQ(husk::spice::cap_key(caps[0]), "A rise -");
}

// Four of the ten points done: the rest deck holds the other six and the pin capacitance, and
// the fresh point runs only its missing slews and loads.
TEST(Deck, RestDeckHoldsOnlyTheMissingPoints) {
  auto p = small_plan();
  auto planned = husk::spice::planned_points(p);
  std::set<std::string> done;
  for (size_t index = 0; index < 4; ++index) done.insert(planned[index].key());
  auto deck = husk::spice::build_rest_deck(p, done, {}, arc_template(), "decks/arc.sp");
  auto keys = deck_point_keys(deck);
  EXPECT_EQ(keys.size(), 6u) << deck;
  EXPECT_EQ(std::set<std::string>(keys.begin(), keys.end()).size(), 6u) << deck;
  for (size_t index = 0; index < planned.size(); ++index)
    EXPECT_EQ(std::count(keys.begin(), keys.end(), planned[index].key()), index < 4 ? 0 : 1) << planned[index].key();
  EXPECT_TRUE(has(deck, "One session: 6 POINT lines, 1 CAP lines.")) << deck;
  EXPECT_TRUE(has(deck, "foreach slew 1e-09\n  foreach load 1e-15 5e-15\n")) << deck;
  EXPECT_EQ(count(deck, "echo \"CAP A rise - cap=$&cpin\""), 1u) << deck;
  EXPECT_EQ(deck.find('{'), std::string::npos) << deck;
}

// A stress point with nothing missing is left out, and so is a pin capacitance that is done.
TEST(Deck, RestDeckLeavesOutWhatIsDone) {
  auto p = small_plan();
  auto planned = husk::spice::planned_points(p);
  std::set<std::string> fresh_done, caps_done = {"A rise -"};
  for (size_t index = 0; index < 6; ++index) fresh_done.insert(planned[index].key());
  auto deck = husk::spice::build_rest_deck(p, fresh_done, caps_done, arc_template(), "decks/arc.sp");
  EXPECT_EQ(deck_point_keys(deck).size(), 4u) << deck;
  EXPECT_FALSE(has(deck, "alter @v.xdut.vx1_nbti[dc] = 0\n")) << deck;
  EXPECT_TRUE(has(deck, "alter @v.xdut.vx1_nbti[dc] = 0.0321\n")) << deck;
  EXPECT_FALSE(has(deck, "echo \"CAP")) << deck;
  EXPECT_TRUE(has(deck, "One session: 4 POINT lines, 0 CAP lines.")) << deck;

  // Only the pin capacitance left
  std::set<std::string> all_done;
  for (auto& point : planned) all_done.insert(point.key());
  deck = husk::spice::build_rest_deck(p, all_done, {}, arc_template(), "decks/arc.sp");
  EXPECT_TRUE(deck_point_keys(deck).empty()) << deck;
  EXPECT_FALSE(has(deck, "foreach")) << deck;
  EXPECT_TRUE(has(deck, "One session: 0 POINT lines, 1 CAP lines.")) << deck;
}

// An arc with every point done is left out; the other arc runs whole.
TEST(Deck, RestDeckLeavesOutAFinishedArc) {
  auto p = small_plan();
  auto fall = p.arcs[0];
  fall.out_edge = "fall";
  fall.in_edge = "rise";
  p.arcs.push_back(fall);
  auto planned = husk::spice::planned_points(p);
  ASSERT_EQ(planned.size(), 20u);
  std::set<std::string> done;
  for (size_t index = 0; index < 10; ++index) done.insert(planned[index].key());
  auto deck = husk::spice::build_rest_deck(p, done, {}, arc_template(), "decks/arc.sp");
  EXPECT_FALSE(has(deck, "* A->Y rise:")) << deck;
  EXPECT_TRUE(has(deck, "* A->Y fall:")) << deck;
  auto keys = deck_point_keys(deck);
  std::vector<std::string> expected;
  for (size_t index = 10; index < 20; ++index) expected.push_back(planned[index].key());
  EXPECT_EQ(keys, expected);
}

TEST(Deck, RestDeckWithNothingMissingFails) {
  auto p = small_plan();
  std::set<std::string> done;
  for (auto& point : husk::spice::planned_points(p)) done.insert(point.key());
  try {
    husk::spice::build_rest_deck(p, done, {"A rise -"}, arc_template(), "decks/arc.sp");
    ADD_FAILURE() << "a rest deck with nothing to run was written";
  } catch (const husk::Error& e) {
    EXPECT_TRUE(has(e.what(), "decks/arc.sp")) << e.what();
    EXPECT_TRUE(has(e.what(), "nothing to run")) << e.what();
  }
}

// Two stress groups: the arc's own single-group point shifts B alone, at the end of its stress list
TEST(Deck, SingleGroupPointsAlterEachGroup) {
  auto p = small_plan();
  p.nbti_sources = {"VX1_nbti", "VX2_nbti"};
  p.source_group = {{"VX1_nbti", "A"}, {"VX2_nbti", "B"}};
  husk::spice::DeckStress alone{1, 315576000, 1, 0.5, {{{1e-11}, {1e-15}}}, "B", {}};
  p.arcs[0].group_stress = {alone};
  ASSERT_EQ(p.expected_points(), 11u);
  auto deck = build_arc_deck(p, arc_template(), "decks/arc.sp");
  EXPECT_TRUE(has(deck, "dvth 0.5 V on stress group B alone, every other pMOS fresh")) << deck;
  EXPECT_TRUE(has(deck, "alter @v.xdut.vx1_nbti[dc] = 0\nalter @v.xdut.vx2_nbti[dc] = 0.5\n")) << deck;
  EXPECT_TRUE(has(deck, "alter @v.xdut.vx1_nbti[dc] = 0.0321\nalter @v.xdut.vx2_nbti[dc] = 0.0321\n")) << deck;
  EXPECT_TRUE(has(deck, "echo \"POINT A->Y rise negative_unate - B 1 3.15576e+08 $slew $load")) << deck;
  auto planned = husk::spice::planned_points(p);
  ASSERT_EQ(planned.size(), 11u);
  EXPECT_EQ(planned.back().key(), "A->Y rise negative_unate - B 1 3.15576e+08 1e-11 1e-15");
  EXPECT_EQ(keys_of(planned), deck_point_keys(deck));

  // A source with no group fails
  p.source_group.erase("VX2_nbti");
  EXPECT_NE(husk_test::error_of([&] { build_arc_deck(p, arc_template(), "decks/arc.sp"); }).find("VX2_nbti"), std::string::npos);
}
