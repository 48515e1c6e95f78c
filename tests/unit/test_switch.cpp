// Switch-level cell model tests
#include <gtest/gtest.h>

#include <algorithm>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "common/text.hpp"
#include "spice/subckt.hpp"
#include "support.hpp"
#include "switch/cell.hpp"

using husk::spice::find_subckt;
using husk::spice::read_subckts;
using husk::spice::Subckt;
using husk::switch_level::Cell;
using husk::switch_level::Settled;
using husk::switch_level::State;
using husk::switch_level::Value;
using husk_test::error_of;

namespace {

using Words = std::vector<std::string>;

// Far more passes than any cell here needs, for the events that must settle
const int kPasses = 16;

const Value v0 = Value::zero, v1 = Value::one, vx = Value::x;

const std::string inverter_spice =
    ".subckt nokit_inv A Y VGND VPWR\n"
    "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "C0 Y VGND 1.5e-15\n"
    ".ends\n";

// The kit's nand2_1 cards, with the series nMOS stack through a_113_47#
const std::string nand2_spice =
    ".subckt nokit_nand2 A B VGND VNB VPB VPWR Y\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X2 VGND B a_113_47# VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X3 a_113_47# A Y VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

// D passes to m while CLK is 1; Q is fed back to m while CLK is 0.
const std::string latch_spice =
    ".subckt nokit_latch D CLK CLKB Q VGND VNB VPB VPWR\n"
    "X0 D CLK m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "X1 D CLKB m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
    "X2 qb m VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
    "X3 qb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "X4 Q qb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
    "X5 Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "X6 Q CLKB m VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n"
    "X7 Q CLK m VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n"
    ".ends\n";

// Two cross-coupled nand2, the Q side first in the netlist
const std::string sr_latch_spice =
    ".subckt nokit_srlatch SB RB Q QB VGND VNB VPB VPWR\n"
    "X0 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X2 Q QB sq VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X3 sq SB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X4 QB RB VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X5 QB Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X6 QB Q sqb VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X7 sqb RB VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

// Three inverting stages in a loop: a nand2 of EN and Y, then two inverters
const std::string ring_spice =
    ".subckt nokit_ring EN Y VGND VNB VPB VPWR\n"
    "X0 n0 EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 n0 Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X2 n0 Y s0 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X3 s0 EN VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X4 n1 n0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X5 n1 n0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X6 Y n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X7 Y n1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

// Y pulled up under A and down under B
const std::string fight_spice =
    ".subckt nokit_fight A B Y VGND VNB VPB VPWR\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

// Y is pulled up under A, and down under R or through k under n. n = nor(B, Y) follows Y in the
// netlist.
const std::string passing_fight_spice =
    ".subckt nokit_passing A B R Y VGND VNB VPB VPWR\n"
    "X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X1 Y n k VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X2 k n VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X3 VPWR B nb VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X4 nb Y n VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
    "X5 n B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X6 n Y VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    "X7 Y R VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
    ".ends\n";

Subckt only(const std::string& text, const std::string& source) {
  auto all = read_subckts(text, source);
  if (all.size() != 1) throw std::runtime_error(source + " holds " + std::to_string(all.size()) + " subcircuits");
  return all.begin()->second;
}

Subckt dfrtp(const std::string& kit) {
  auto path = husk_test::source_dir() + "/tests/fixtures/cells/" + kit + "/dfrtp_1.extracted.spice";
  return find_subckt(read_subckts(husk::read_file(path), path), "sky130_fd_sc_" + kit.substr(6) + "__dfrtp_1", path);
}

std::string outcome(const Settled& settled) { return settled.outcome_name(); }

// One instance, driven and read by port name
class Bench {
 public:
  explicit Bench(const Cell& cell) : cell_(cell), state_(cell) {}

  Settled set(const std::vector<std::pair<std::string, Value>>& ports, int passes = kPasses) {
    std::vector<std::pair<int, Value>> changes;
    for (auto& [name, value] : ports) changes.emplace_back(node(name), value);
    return state_.apply(changes, passes);
  }

  // Settle, failing the test on a fight or an unsettled event
  void settle(const std::vector<std::pair<std::string, Value>>& ports) {
    auto settled = set(ports);
    EXPECT_EQ(outcome(settled), "settled") << "node " << name(settled.node);
  }

  char at(const std::string& name) const { return letter(state_.value(node(name))); }
  std::string name(int node) const { return node < 0 ? "(none)" : cell_.nodes().at(node); }

 private:
  int node(const std::string& name) const {
    int found = cell_.node(name);
    if (found < 0) throw std::runtime_error("no node " + name + " in " + cell_.name());
    return found;
  }

  const Cell& cell_;
  State state_;
};

Words names(const Cell& cell, const std::vector<int>& nodes) {
  Words out;
  for (int node : nodes) out.push_back(cell.nodes().at(node));
  return out;
}

std::vector<std::pair<std::string, Words>> stress_of(const Cell& cell) {
  std::vector<std::pair<std::string, Words>> out;
  for (auto& group : cell.stress_groups()) {
    EXPECT_EQ(group.node, cell.node(group.net)) << "stress group " << group.net;
    out.emplace_back(group.net, group.devices);
  }
  return out;
}

const husk::switch_level::ChannelGroup& group(const Cell& cell, const std::string& net) {
  int node = cell.node(net);
  if (node < 0) throw std::runtime_error("no node " + net + " in " + cell.name());
  int found = cell.group_of(node);
  if (found < 0) throw std::runtime_error(net + " is in no channel group");
  return cell.groups().at(found);
}

int rank_of(const Cell& cell, const std::string& net) { return group(cell, net).rank; }

// Reset the flop, clock q in and leave CLK at clock, D at q and RESET_B released
void load(Bench& flop, Value q, Value clock) {
  flop.settle({{"CLK", v0}, {"D", q}, {"RESET_B", v0}});
  flop.settle({{"RESET_B", v1}});
  flop.settle({{"CLK", v1}});
  if (clock == v0) flop.settle({{"CLK", v0}});
  ASSERT_EQ(flop.at("Q"), letter(q)) << "Q after loading";
}

}  // namespace

TEST(SwitchCell, InverterFollowsItsInput) {
  Cell cell(only(inverter_spice, "nokit_inv.spice"));
  EXPECT_EQ(cell.nodes().size(), 4u) << "the capacitor adds no node";
  EXPECT_EQ(cell.devices().size(), 2u) << "the capacitor is no device";
  EXPECT_EQ(names(cell, cell.inputs()), Words{"A"});
  EXPECT_EQ(names(cell, cell.outputs()), Words{"Y"});
  EXPECT_EQ(cell.nodes().at(cell.vpwr()), "VPWR");
  EXPECT_EQ(cell.nodes().at(cell.vgnd()), "VGND");
  EXPECT_EQ(stress_of(cell), (std::vector<std::pair<std::string, Words>>{{"A", {"X1"}}})) << "one group on A, the pMOS alone";

  // Drive A through 0, 1 and x
  Bench inverter(cell);
  auto settled = inverter.set({{"A", v0}});
  EXPECT_EQ(outcome(settled), "settled");
  EXPECT_EQ(inverter.at("Y"), '1') << "A = 0";
  auto changed = names(cell, settled.changed);
  std::sort(changed.begin(), changed.end());
  EXPECT_EQ(changed, (Words{"A", "Y"})) << "both leave x";
  inverter.settle({{"A", v1}});
  EXPECT_EQ(inverter.at("Y"), '0') << "A = 1";
  inverter.settle({{"A", vx}});
  EXPECT_EQ(inverter.at("Y"), 'x') << "A = x";
}

TEST(SwitchCell, Nand2StackNodeKeepsItsCharge) {
  Cell cell(only(nand2_spice, "nokit_nand2.spice"));
  EXPECT_EQ(names(cell, cell.inputs()), (Words{"A", "B"}));
  EXPECT_EQ(names(cell, cell.outputs()), Words{"Y"});
  EXPECT_EQ(stress_of(cell), (std::vector<std::pair<std::string, Words>>{{"A", {"X0"}}, {"B", {"X1"}}}));

  // Discharge the stack, then open both of its devices
  Bench nand(cell);
  nand.settle({{"A", v1}, {"B", v1}});
  EXPECT_EQ(nand.at("Y"), '0') << "A = 1, B = 1";
  EXPECT_EQ(nand.at("a_113_47#"), '0');
  nand.settle({{"A", v0}, {"B", v0}});
  EXPECT_EQ(nand.at("Y"), '1') << "A = 0, B = 0";
  EXPECT_EQ(nand.at("a_113_47#"), '0') << "stack node holds 0 with both nMOS off";

  // Charge the stack from Y, then open both devices again
  nand.settle({{"A", v1}});
  EXPECT_EQ(nand.at("Y"), '1') << "A = 1, B = 0";
  EXPECT_EQ(nand.at("a_113_47#"), '1');
  nand.settle({{"A", v0}});
  EXPECT_EQ(nand.at("a_113_47#"), '1') << "stack node holds 1 with both nMOS off";

  nand.settle({{"B", v1}});
  EXPECT_EQ(nand.at("Y"), '1') << "A = 0, B = 1";
  EXPECT_EQ(nand.at("a_113_47#"), '0');
}

TEST(SwitchCell, TransmissionGateLatch) {
  Cell cell(only(latch_spice, "nokit_latch.spice"), {"D", "CLK", "CLKB"});
  EXPECT_EQ(names(cell, cell.inputs()), (Words{"D", "CLK", "CLKB"}));
  EXPECT_EQ(names(cell, cell.outputs()), Words{"Q"});

  // Hold while nothing was written
  Bench latch(cell);
  latch.settle({{"CLK", v0}, {"CLKB", v1}, {"D", v1}});
  EXPECT_EQ(latch.at("Q"), 'x') << "closed before the first write";
  latch.settle({{"D", v0}});
  EXPECT_EQ(latch.at("Q"), 'x') << "D ignored while closed";

  // Pass D, then hold each value against a changing D
  latch.settle({{"CLK", v1}, {"CLKB", v0}});
  EXPECT_EQ(latch.at("Q"), '0') << "open with D = 0";
  latch.settle({{"D", v1}});
  EXPECT_EQ(latch.at("Q"), '1') << "open, D rises";
  latch.settle({{"CLK", v0}, {"CLKB", v1}});
  latch.settle({{"D", v0}});
  EXPECT_EQ(latch.at("Q"), '1') << "closed, holding 1";
  latch.settle({{"CLK", v1}, {"CLKB", v0}});
  EXPECT_EQ(latch.at("Q"), '0') << "open again with D = 0";
  latch.settle({{"CLK", v0}, {"CLKB", v1}});
  latch.settle({{"D", v1}});
  EXPECT_EQ(latch.at("Q"), '0') << "closed, holding 0";
}

TEST(SwitchCell, DfrtpStressGroupsOnHd) {
  Cell cell(dfrtp("sky130hd"));
  EXPECT_EQ(names(cell, cell.inputs()), (Words{"CLK", "D", "RESET_B"}));
  EXPECT_EQ(names(cell, cell.outputs()), Words{"Q"});
  EXPECT_EQ(stress_of(cell), (std::vector<std::pair<std::string, Words>>{
                                 {"a_27_47_h", {"X3", "X11", "X19"}},
                                 {"a_1283_21_h", {"X6", "X16"}},
                                 {"CLK", {"X7"}},
                                 {"D", {"X8"}},
                                 {"a_193_47_h", {"X14", "X18"}},
                                 {"a_1108_47_h", {"X17"}},
                                 {"RESET_B", {"X20", "X25"}},
                                 {"a_761_289_h", {"X21"}},
                                 {"a_543_47_h", {"X27"}},
                             }));
}

TEST(SwitchCell, DfrtpStressGroupsOnHdll) {
  Cell cell(dfrtp("sky130hdll"));
  EXPECT_EQ(names(cell, cell.inputs()), (Words{"CLK", "D", "RESET_B"}));
  EXPECT_EQ(names(cell, cell.outputs()), Words{"Q"});
  EXPECT_EQ(stress_of(cell), (std::vector<std::pair<std::string, Words>>{
                                 {"D", {"X1"}},
                                 {"a_27_47_h", {"X3", "X20", "X23"}},
                                 {"a_211_363_h", {"X5", "X14"}},
                                 {"RESET_B", {"X7", "X9"}},
                                 {"a_1128_47_h", {"X8"}},
                                 {"a_751_289_h", {"X13"}},
                                 {"CLK", {"X18"}},
                                 {"a_1323_21_h", {"X21", "X26"}},
                                 {"a_534_47_h", {"X25"}},
                             }));
}

// A latch group ranked with or below a clock phase would let it settle on a half-switched clock.
TEST(SwitchCell, DfrtpClockPhasesRankBelowTheLatches) {
  struct Kit {
    std::string name;
    Words phases, latches;
  };
  const std::vector<Kit> kits{
      {"sky130hd", {"a_27_47_h", "a_193_47_h"}, {"a_543_47_h", "a_761_289_h", "a_1108_47_h", "a_1283_21_h"}},
      {"sky130hdll", {"a_27_47_h", "a_211_363_h"}, {"a_534_47_h", "a_751_289_h", "a_1128_47_h", "a_1323_21_h"}},
  };
  for (auto& kit : kits) {
    Cell cell(dfrtp(kit.name));
    for (auto& phase : kit.phases)
      for (auto& latch : kit.latches) {
        EXPECT_LT(rank_of(cell, phase), rank_of(cell, latch)) << kit.name << ": " << phase << " against " << latch;
        EXPECT_LT(group(cell, phase).order, group(cell, latch).order) << kit.name << ": " << phase << " against " << latch;
      }
    EXPECT_LT(rank_of(cell, kit.phases[0]), rank_of(cell, kit.phases[1])) << kit.name << ": the second phase follows the first";
    for (auto& latch : kit.latches)
      EXPECT_EQ(rank_of(cell, latch), rank_of(cell, kit.latches[0])) << kit.name << ": " << latch << " is in the latch loop";
  }
}

TEST(SwitchCell, DfrtpClockEdgesSettleWithoutFight) {
  for (std::string kit : {"sky130hd", "sky130hdll"}) {
    Cell cell(dfrtp(kit));
    for (bool rise : {true, false})
      for (Value q : {v0, v1})
        for (Value d : {v0, v1}) {
          SCOPED_TRACE(kit + (rise ? ": CLK rises" : ": CLK falls") + " with Q = " + letter(q) + ", D = " + letter(d));
          Bench flop(cell);
          load(flop, q, rise ? v0 : v1);
          flop.settle({{"D", d}});
          EXPECT_EQ(flop.at("Q"), letter(q)) << "D alone moves nothing";

          // Take the edge
          auto settled = flop.set({{"CLK", rise ? v1 : v0}});
          EXPECT_EQ(outcome(settled), "settled") << "node " << flop.name(settled.node);
          EXPECT_EQ(flop.at("Q"), letter(rise ? d : q));
        }
  }
}

TEST(SwitchCell, DfrtpResetAtEitherClockLevel) {
  for (std::string kit : {"sky130hd", "sky130hdll"}) {
    Cell cell(dfrtp(kit));
    for (Value clock : {v0, v1}) {
      SCOPED_TRACE(kit + ": reset with CLK = " + letter(clock) + " and Q = 1");
      Bench flop(cell);
      load(flop, v1, clock);
      auto settled = flop.set({{"RESET_B", v0}});
      EXPECT_EQ(outcome(settled), "settled") << "asserted, node " << flop.name(settled.node);
      EXPECT_EQ(flop.at("Q"), '0') << "asserted";
      settled = flop.set({{"RESET_B", v1}});
      EXPECT_EQ(outcome(settled), "settled") << "released, node " << flop.name(settled.node);
      EXPECT_EQ(flop.at("Q"), '0') << "released with D = 1";
    }
  }
}

TEST(SwitchCell, DfrtpQUnknownUntilResetOrClocked) {
  for (std::string kit : {"sky130hd", "sky130hdll"}) {
    SCOPED_TRACE(kit);
    Cell cell(dfrtp(kit));
    Bench flop(cell);
    EXPECT_EQ(flop.at("Q"), 'x') << "at the start";
    flop.settle({{"CLK", v0}, {"D", v0}, {"RESET_B", v1}});
    EXPECT_EQ(flop.at("Q"), 'x') << "inputs known, no edge yet";
    flop.settle({{"D", v1}});
    EXPECT_EQ(flop.at("Q"), 'x') << "D changed, no edge yet";
    flop.settle({{"CLK", v1}});
    EXPECT_EQ(flop.at("Q"), '1') << "first rising edge";
  }
}

TEST(SwitchCell, SrLatchSetTakesTwoPasses) {
  Cell cell(only(sr_latch_spice, "nokit_srlatch.spice"));
  EXPECT_EQ(names(cell, cell.inputs()), (Words{"SB", "RB"}));

  // Reset the latch, then set it allowing 2 passes and 1
  for (int passes : {2, 1}) {
    SCOPED_TRACE("set with passes = " + std::to_string(passes));
    Bench latch(cell);
    latch.settle({{"SB", v1}, {"RB", v0}});
    latch.settle({{"RB", v1}});
    ASSERT_EQ(latch.at("Q"), '0');
    auto settled = latch.set({{"SB", v0}}, passes);
    if (passes == 2) {
      EXPECT_EQ(outcome(settled), "settled");
      EXPECT_EQ(settled.passes, 2);
      EXPECT_EQ(latch.at("Q"), '1');
      EXPECT_EQ(latch.at("QB"), '0');
    } else {
      EXPECT_EQ(outcome(settled), "unsettled");
      EXPECT_GE(settled.node, 0) << "a node still changing is named";
    }
  }
}

TEST(SwitchCell, EnabledRingNeverSettles) {
  Cell cell(only(ring_spice, "nokit_ring.spice"));
  for (int passes : {1, 2, 3, 10, 100}) {
    SCOPED_TRACE("enabled with passes = " + std::to_string(passes));
    Bench ring(cell);
    ring.settle({{"EN", v0}});
    ASSERT_EQ(ring.at("Y"), '1') << "disabled";
    auto settled = ring.set({{"EN", v1}}, passes);
    EXPECT_EQ(outcome(settled), "unsettled");
    ASSERT_GE(settled.node, 0) << "a node still changing is named";
    EXPECT_GE(cell.group_of(settled.node), 0) << ring.name(settled.node) << " is no ring node";
  }
}

TEST(SwitchCell, FightThatRemainsNamesItsNode) {
  Cell cell(only(fight_spice, "nokit_fight.spice"));
  Bench both(cell);
  auto settled = both.set({{"A", v0}, {"B", v1}});
  EXPECT_EQ(outcome(settled), "fight") << "A = 0, B = 1";
  EXPECT_EQ(both.name(settled.node), "Y");

  Bench down(cell);
  settled = down.set({{"A", v1}, {"B", v1}});
  EXPECT_EQ(outcome(settled), "settled") << "A = 1, B = 1";
  EXPECT_EQ(down.at("Y"), '0');
}

// In pass 1 the Y group sees the new A with the old n and is tied to both rails; n then falls,
// Y rises and k is cut off holding the value it had before the event.
TEST(SwitchCell, PassingFightKeepsValuesAndSettles) {
  Cell cell(only(passing_fight_spice, "nokit_passing.spice"));
  EXPECT_EQ(rank_of(cell, "Y"), rank_of(cell, "n")) << "Y and n form one loop";
  EXPECT_LT(group(cell, "Y").order, group(cell, "n").order) << "the Y group comes first in the netlist";

  Bench bench(cell);
  bench.settle({{"A", v1}, {"B", v0}, {"R", v1}});
  bench.settle({{"R", v0}});
  ASSERT_EQ(bench.at("Y"), '0');
  ASSERT_EQ(bench.at("k"), '0');
  ASSERT_EQ(bench.at("n"), '1');
  auto settled = bench.set({{"A", v0}, {"B", v1}});
  EXPECT_EQ(outcome(settled), "settled") << "node " << bench.name(settled.node);
  EXPECT_EQ(bench.at("n"), '0');
  EXPECT_EQ(bench.at("Y"), '1');
  EXPECT_EQ(bench.at("k"), '0') << "k keeps its value through the passing fight";
}

TEST(SwitchCell, NoVgndPortFails) {
  auto subckt = only(".subckt nokit_inv A Y VPWR VSS\n"
                     "X0 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                     "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                     ".ends\n",
                     "nokit_novgnd.spice");
  auto message = error_of([&] { Cell cell(subckt); });
  EXPECT_NE(message.find("nokit_novgnd.spice"), std::string::npos) << message;
  EXPECT_NE(message.find("VGND"), std::string::npos) << message;
}

TEST(SwitchCell, ResistorOrSubcircuitCallFails) {
  const std::vector<std::pair<std::string, std::string>> cards{
      {"R0", "R0 Y VGND 1k\n"},
      {"X2", "X2 Y Z VGND VPWR sky130_fd_sc_hd__inv_1\n"},
  };
  for (auto& [element, card] : cards) {
    SCOPED_TRACE(card);
    auto subckt = only(".subckt nokit_inv A Y VGND VPWR\n"
                       "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                       "X1 Y A VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n" +
                           card + ".ends\n",
                       "nokit_element.spice");
    auto message = error_of([&] { Cell cell(subckt); });
    EXPECT_NE(message.find("nokit_element.spice:4"), std::string::npos) << message;
    EXPECT_NE(message.find(element), std::string::npos) << message;
  }
}

TEST(SwitchCell, NamedInputThatIsNoPortFails) {
  auto subckt = only(inverter_spice, "nokit_inv.spice");
  auto message = error_of([&] { Cell cell(subckt, {"A", "SLEEP"}); });
  EXPECT_NE(message.find("nokit_inv.spice"), std::string::npos) << message;
  EXPECT_NE(message.find("SLEEP"), std::string::npos) << message;
}

TEST(SwitchCell, OutputOnNoChannelFails) {
  // SLEEP gates a header pMOS alone: an input when derived, an output when A alone is named
  auto subckt = only(".subckt nokit_sleepy A SLEEP Y VGND VPWR\n"
                     "X0 Y A VGND VGND sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n"
                     "X1 Y A header VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                     "X2 header SLEEP VPWR VPWR sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n"
                     ".ends\n",
                     "nokit_sleepy.spice");
  Cell derived(subckt);
  EXPECT_EQ(names(derived, derived.inputs()), (Words{"A", "SLEEP"}));
  auto message = error_of([&] { Cell cell(subckt, {"A"}); });
  EXPECT_NE(message.find("nokit_sleepy.spice"), std::string::npos) << message;
  EXPECT_NE(message.find("SLEEP"), std::string::npos) << message;
}
