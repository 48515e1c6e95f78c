// Switch-level probes against the kits
#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdint>
#include <cstdio>
#include <map>
#include <random>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

#include "common/error.hpp"
#include "common/text.hpp"
#include "liberty/parser.hpp"
#include "model/function.hpp"
#include "spice/subckt.hpp"
#include "support.hpp"
#include "switch/cell.hpp"

using husk::switch_level::Cell;
using husk::switch_level::Settled;
using husk::switch_level::State;
using husk::switch_level::Value;

namespace {

// The project's default for the switch-level commands
const int kPasses = 16;

// Failures printed in full for one flop or one cell; the rest are counted
const int kShown = 8;

const Value v0 = Value::zero, v1 = Value::one, vx = Value::x;

Value level(bool bit) { return bit ? v1 : v0; }

// Draw below a bound from the raw generator output, because uniform_int_distribution and
// std::shuffle differ between standard libraries and the seed would not repeat the run.
std::uint32_t below(std::mt19937& random, std::uint32_t bound) { return static_cast<std::uint32_t>(random() % bound); }

double seconds_since(std::chrono::steady_clock::time_point start) {
  return std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
}

std::string outcome(const Settled& settled) { return settled.outcome_name(); }

std::string node_name(const Cell& cell, int node) { return node < 0 ? "(none)" : cell.nodes().at(node); }

// Flop inputs as bits: CLK, D, RESET_B
struct FlopInputs {
  bool clock = false, data = false, reset_b = false;

  std::string text() const {
    return std::string("CLK=") + (clock ? '1' : '0') + " D=" + (data ? '1' : '0') + " RESET_B=" + (reset_b ? '1' : '0');
  }
};

// What the flop's own behaviour says of Q after one event
struct FlopRule {
  enum class Kind { reset, edge, hold, data_race, recovery_race } kind;
  Value q;  // for reset, edge and hold
};

// A rising edge with D changed in the same event is a setup race, and one with RESET_B released
// in the same event a recovery race; the kit flop may take either value, so Q is not compared.
FlopRule flop_rule(const FlopInputs& before, const FlopInputs& after, Value held) {
  using Kind = FlopRule::Kind;
  bool rise = !before.clock && after.clock;
  if (!after.reset_b) return {Kind::reset, v0};
  if (rise && !before.reset_b) return {Kind::recovery_race, vx};
  if (rise && before.data != after.data) return {Kind::data_race, vx};
  if (rise) return {Kind::edge, level(after.data)};
  return {Kind::hold, held};
}

struct FlopCounts {
  long events = 0, fights = 0, unsettled = 0, compared = 0, edges = 0, resets = 0, holds = 0, unknown = 0, wrong = 0;
  long data_races[3] = {0, 0, 0};         // Q left at old D, new D, x
  long recovery_races[4] = {0, 0, 0, 0};  // Q left at 0, at a D of 1, x, at 1 with D 0 throughout
};

// Liberty view of one kit cell
struct LibertyCell {
  std::vector<std::string> inputs, outputs;
  std::vector<std::string> functions;  // one per output, empty where it has none
  std::vector<int> function_lines;
  std::string left_out;                // why the cell is not probed, empty when it is
};

std::string simple_attribute(const husk::liberty::Group& group, const std::string& name) {
  const husk::liberty::Attribute* attribute = group.attribute(name);
  return attribute && !attribute->complex && attribute->values.size() == 1 ? attribute->values[0] : "";
}

LibertyCell liberty_cell(const husk::liberty::Group& cell, const husk::spice::Subckt& subckt, const std::string& source) {
  LibertyCell out;

  // Leave out sequential cells
  for (const char* state : {"ff", "latch", "statetable", "ff_bank", "latch_bank"})
    if (!cell.children(state).empty()) {
      out.left_out = std::string("sequential (") + state + " group)";
      return out;
    }

  // Leave out cells with a tristate output
  for (const auto* pin : cell.children("pin"))
    if (pin->attribute("three_state")) {
      out.left_out = "tristate output " + pin->names.at(0);
      return out;
    }

  // Leave out cells with bus pins, whose netlist ports are bits such as D[3]
  for (const auto* bus : cell.children("bus")) {
    out.left_out = "bus pin " + bus->names.at(0);
    return out;
  }

  // Leave out cells on supplies other than the four usual ones
  for (const auto* pg_pin : cell.children("pg_pin")) {
    std::string name = pg_pin->names.empty() ? "" : pg_pin->names[0];
    if (name != "VPWR" && name != "VGND" && name != "VPB" && name != "VNB") {
      out.left_out = "special supply pin " + name;
      return out;
    }
  }
  for (const auto& port : subckt.ports)
    if (port != "VPWR" && port != "VGND" && port != "VPB" && port != "VNB" && !cell.child("pin", port)) {
      out.left_out = "netlist port " + port + " is no Liberty pin";
      return out;
    }

  // Sort the pins
  for (const auto* pin : cell.children("pin")) {
    const std::string& name = pin->names.at(0);
    std::string direction = simple_attribute(*pin, "direction");
    if (direction.empty()) husk::fail(source + ":" + std::to_string(pin->line), "pin " + name + " has no direction");
    if (direction == "input") {
      out.inputs.push_back(name);
    } else if (direction == "output") {
      const husk::liberty::Attribute* function = pin->attribute("function");
      out.outputs.push_back(name);
      out.functions.push_back(simple_attribute(*pin, "function"));
      out.function_lines.push_back(function ? function->line : pin->line);
    } else {
      out.left_out = "pin " + name + " of direction '" + direction + "'";
      return out;
    }
  }
  if (out.outputs.empty()) {
    out.left_out = "no output pin";
    return out;
  }
  if (std::all_of(out.functions.begin(), out.functions.end(), [](const std::string& text) { return text.empty(); }))
    out.left_out = "no function on any output";
  return out;
}

// Cells the switch model refuses by its own terms, because it takes MOS devices and capacitors
// alone. Each must still fail with the message given.
struct ExpectedMiss {
  std::string kit, cell, reason, message;
};

const std::vector<ExpectedMiss> kExpectedMisses = {
    {"sky130hd", "conb_1", "HI and LO are tied off through poly resistors XR0 and XR1",
     "element XR0 is neither a sky130 MOS device nor a capacitor"},
    {"sky130hd", "macro_sparecell", "built from instances of other kit cells, with no transistor of its own",
     "element Xsky130_fd_sc_hd__nand2_2_1 is neither a sky130 MOS device nor a capacitor"},
    {"sky130hdll", "conb_1", "HI and LO are tied off through poly resistors rI11 and rI12",
     "element rI12 is neither a sky130 MOS device nor a capacitor"},
    {"sky130hdll", "probe_p_8", "X sits behind the metal 5 resistor rI112",
     "element rI112 is neither a sky130 MOS device nor a capacitor"},
    {"sky130hdll", "probec_p_8", "X sits behind rI112, a resistor card of value short",
     "element rI112 is neither a sky130 MOS device nor a capacitor"},
};

struct KitFile {
  std::string kit, netlist, liberty, prefix;
};

const std::vector<KitFile> kKits = {
    {"sky130hd", "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
     "sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib", "sky130_fd_sc_hd__"},
    {"sky130hdll", "sky130_fd_sc_hdll/cdl/sky130_fd_sc_hdll.cdl", "sky130_fd_sc_hdll/nldm/sky130_fd_sc_hdll__tt_025C_1v80.lib.gz",
     "sky130_fd_sc_hdll__"},
};

// Input vectors of one cell: every vector in Gray code order, or 64 drawn at random and sorted by
// Gray code rank when the cell has more than six inputs; then the same vectors shuffled.
std::vector<std::uint32_t> vector_order(size_t inputs, std::mt19937& random) {
  std::vector<std::uint32_t> gray;
  if (inputs <= 6) {
    for (std::uint32_t index = 0; index < (1u << inputs); ++index) gray.push_back(index ^ (index >> 1));
  } else {
    auto rank = [](std::uint32_t vector) {
      std::uint32_t out = 0;
      for (; vector; vector >>= 1) out ^= vector;
      return out;
    };
    std::uint32_t mask = inputs >= 32 ? ~0u : (1u << inputs) - 1;
    for (int draw = 0; draw < 64; ++draw) gray.push_back(static_cast<std::uint32_t>(random()) & mask);
    std::sort(gray.begin(), gray.end(), [&](std::uint32_t a, std::uint32_t b) { return rank(a) < rank(b); });
  }
  std::vector<std::uint32_t> shuffled = gray;
  for (size_t k = shuffled.size(); k > 1; --k) std::swap(shuffled[k - 1], shuffled[below(random, static_cast<std::uint32_t>(k))]);
  gray.insert(gray.end(), shuffled.begin(), shuffled.end());
  return gray;
}

std::string vector_text(const std::vector<std::string>& inputs, std::uint32_t vector) {
  std::string out;
  for (size_t k = 0; k < inputs.size(); ++k) out += (k ? " " : "") + inputs[k] + "=" + ((vector >> k & 1) ? "1" : "0");
  return out;
}

struct CellResult {
  long vectors = 0, compared = 0, failures = 0;
  std::vector<std::string> shown;
};

// Drive one cell through its vectors, comparing every output with its function
CellResult probe_cell(const Cell& cell, const LibertyCell& liberty, const std::vector<husk::model::Function>& functions,
                      std::mt19937& random) {
  CellResult result;
  std::vector<int> input_nodes, output_nodes;
  for (auto& name : liberty.inputs) input_nodes.push_back(cell.node(name));
  for (auto& name : liberty.outputs) output_nodes.push_back(cell.node(name));
  auto report = [&](const std::string& line) {
    ++result.failures;
    if (static_cast<int>(result.shown.size()) < kShown) result.shown.push_back(line);
  };

  State state(cell);
  for (std::uint32_t vector : vector_order(liberty.inputs.size(), random)) {
    ++result.vectors;
    std::vector<std::pair<int, Value>> changes;
    std::map<std::string, bool> values;
    for (size_t k = 0; k < input_nodes.size(); ++k) {
      bool bit = vector >> k & 1;
      changes.emplace_back(input_nodes[k], level(bit));
      values[liberty.inputs[k]] = bit;
    }

    // Settle, then hold every output to its function
    Settled settled = state.apply(changes, kPasses);
    std::string at = vector_text(liberty.inputs, vector);
    if (settled.outcome != Settled::Outcome::settled) {
      report(at + ": " + outcome(settled) + " at node " + node_name(cell, settled.node));
      continue;
    }
    for (size_t k = 0; k < output_nodes.size(); ++k) {
      if (liberty.functions[k].empty()) continue;
      char function_value = functions[k].eval(values) ? '1' : '0';
      char switch_value = letter(state.value(output_nodes[k]));
      ++result.compared;
      if (switch_value != function_value)
        report(at + ": " + liberty.outputs[k] + " switch " + switch_value + ", function " + function_value);
    }
  }
  return result;
}

}  // namespace

// Gray code steps change one input each; the second half holds the same vectors shuffled
TEST(SwitchProbe, VectorOrder) {
  std::mt19937 random(7);
  for (size_t inputs : {0u, 1u, 3u, 6u, 7u, 20u}) {
    SCOPED_TRACE(std::to_string(inputs) + " inputs");
    auto order = vector_order(inputs, random);
    size_t half = inputs <= 6 ? size_t(1) << inputs : 64;
    ASSERT_EQ(order.size(), 2 * half);
    std::vector<std::uint32_t> first(order.begin(), order.begin() + half), second(order.begin() + half, order.end());
    for (auto vector : order) EXPECT_EQ(vector >> inputs, 0u) << "a bit past the inputs";
    if (inputs <= 6) {
      for (size_t k = 1; k < half; ++k) EXPECT_EQ(__builtin_popcount(first[k] ^ first[k - 1]), 1) << "step " << k;
    }
    std::sort(first.begin(), first.end());
    std::sort(second.begin(), second.end());
    EXPECT_EQ(first, second);
    if (inputs <= 6) {
      EXPECT_EQ(std::unique(first.begin(), first.end()) - first.begin(), static_cast<long>(half)) << "every vector once";
    }
  }
}

// 60,000 random events on dfrtp_1, each changing one, two or three inputs at once
TEST(SwitchProbe, DfrtpRandomEvents) {
  auto start = std::chrono::steady_clock::now();
  const std::uint32_t seed = 20260;
  const long events = 60000;

  for (std::string kit : {"sky130hd", "sky130hdll"}) {
    SCOPED_TRACE(kit);
    std::string name = "sky130_fd_sc_" + kit.substr(6) + "__dfrtp_1";
    std::string path = husk_test::source_dir() + "/tests/fixtures/cells/" + kit + "/dfrtp_1.extracted.spice";
    auto subckts = husk::spice::read_subckts(husk::read_file(path), path);
    Cell cell(husk::spice::find_subckt(subckts, name, path), {"CLK", "D", "RESET_B"});
    int clock = cell.node("CLK"), data = cell.node("D"), reset_b = cell.node("RESET_B"), q = cell.node("Q");
    ASSERT_GE(q, 0) << "no Q in " << path;
    State state(cell);
    std::mt19937 random(seed);
    FlopCounts counts;
    int shown = 0;
    auto fail_event = [&](long event, const FlopInputs& before, const FlopInputs& after, const std::string& what) {
      if (shown++ < kShown)
        ADD_FAILURE() << kit << " event " << event << ": " << before.text() << " -> " << after.text() << ": " << what;
    };

    // Start in reset
    FlopInputs inputs;
    Settled settled = state.apply({{clock, v0}, {data, v0}, {reset_b, v0}}, kPasses);
    ASSERT_EQ(outcome(settled), "settled") << "start, node " << node_name(cell, settled.node);
    ASSERT_EQ(letter(state.value(q)), '0') << "Q in reset";
    Value held = v0;

    for (long event = 1; event <= events; ++event) {
      // Change a random non-empty subset of the inputs
      std::uint32_t subset = 1 + below(random, 7);
      FlopInputs after = inputs;
      if (subset & 1) after.clock = !after.clock;
      if (subset & 2) after.data = !after.data;
      if (subset & 4) after.reset_b = !after.reset_b;
      std::vector<std::pair<int, Value>> changes;
      if (subset & 1) changes.emplace_back(clock, level(after.clock));
      if (subset & 2) changes.emplace_back(data, level(after.data));
      if (subset & 4) changes.emplace_back(reset_b, level(after.reset_b));
      settled = state.apply(changes, kPasses);
      ++counts.events;

      // Require a settled point
      if (settled.outcome != Settled::Outcome::settled) {
        ++(settled.outcome == Settled::Outcome::fight ? counts.fights : counts.unsettled);
        fail_event(event, inputs, after, outcome(settled) + " at node " + node_name(cell, settled.node));
        held = vx;
        inputs = after;
        continue;
      }

      // Compare Q with the flop's behaviour, or count the race and follow the switch model
      Value got = state.value(q);
      FlopRule rule = flop_rule(inputs, after, held);
      using Kind = FlopRule::Kind;
      if (rule.kind == Kind::data_race || rule.kind == Kind::recovery_race) {
        if (rule.kind == Kind::data_race)
          ++counts.data_races[got == vx ? 2 : got == level(inputs.data) ? 0 : 1];
        else
          ++counts.recovery_races[got == vx ? 2 : got == v0 ? 0 : inputs.data || after.data ? 1 : 3];
        held = got;
      } else if (rule.q == vx) {
        ++counts.unknown;
      } else {
        ++counts.compared;
        ++(rule.kind == Kind::reset ? counts.resets : rule.kind == Kind::edge ? counts.edges : counts.holds);
        if (got != rule.q) {
          ++counts.wrong;
          fail_event(event, inputs, after, std::string("Q ") + letter(got) + ", the flop gives " + letter(rule.q));
        }
        held = rule.q;
      }
      inputs = after;
    }

    // Report the run
    long data_races = counts.data_races[0] + counts.data_races[1] + counts.data_races[2];
    long recovery_races = counts.recovery_races[0] + counts.recovery_races[1] + counts.recovery_races[2] + counts.recovery_races[3];
    std::printf("%s dfrtp_1: %ld events from seed %u, %ld fights, %ld unsettled, %ld races skipped, %ld Q compared "
                "(%ld in reset, %ld edges, %ld holds), %ld wrong, %ld with Q unknown\n",
                kit.c_str(), counts.events, seed, counts.fights, counts.unsettled, data_races + recovery_races, counts.compared,
                counts.resets, counts.edges, counts.holds, counts.wrong, counts.unknown);
    std::printf("%s dfrtp_1: D changed at the edge %ld times (Q took old D %ld, new D %ld, x %ld); RESET_B released at "
                "the edge %ld times (Q took 0 %ld, a D of 1 %ld, x %ld, 1 with D at 0 %ld)\n",
                kit.c_str(), data_races, counts.data_races[0], counts.data_races[1], counts.data_races[2], recovery_races,
                counts.recovery_races[0], counts.recovery_races[1], counts.recovery_races[2], counts.recovery_races[3]);
    EXPECT_EQ(counts.fights, 0);
    EXPECT_EQ(counts.unsettled, 0);
    EXPECT_EQ(counts.wrong, 0);
    EXPECT_GT(counts.edges, 1000) << "too few clean edges to mean anything";
  }
  std::printf("dfrtp_1 random events: %.2f s\n", seconds_since(start));
}

// Every combinational kit cell against its Liberty function
TEST(SwitchProbe, KitCellsAgainstLibertyFunctions) {
  auto start = std::chrono::steady_clock::now();
  const std::uint32_t seed = 1283;
  std::map<std::string, bool> expected_missed;
  for (auto& miss : kExpectedMisses) {
    std::printf("expected miss: %s %s: %s\n", miss.kit.c_str(), miss.cell.c_str(), miss.reason.c_str());
    expected_missed[miss.kit + " " + miss.cell] = false;
  }

  for (auto& kit : kKits) {
    SCOPED_TRACE(kit.kit);
    std::string netlist_path = husk_test::kit_path(kit.netlist);
    std::string liberty_path = husk_test::kit_path(kit.liberty);
    auto subckts = husk::spice::read_subckts(husk::read_file(netlist_path), netlist_path);
    const auto& library = husk_test::kit_library(kit.liberty);
    std::printf("%s: %zu subcircuits in %s (%.2f s)\n", kit.kit.c_str(), subckts.size(), netlist_path.c_str(), seconds_since(start));

    // Check every M card is read as an nfet or pfet
    long pmos = 0, nmos = 0, other = 0;
    for (auto& [name, subckt] : subckts)
      for (auto& element : subckt.elements) {
        if (element.is_pmos()) {
          ++pmos;
        } else if (element.is_nmos()) {
          ++nmos;
        } else if (element.kind() == 'M') {
          ++other;
          ADD_FAILURE() << subckt.source << ":" << element.line << ": " << element.name << " model " << element.model << " is no MOS";
        }
      }
    std::printf("%s: %ld pMOS and %ld nMOS devices, %ld M cards of another model\n", kit.kit.c_str(), pmos, nmos, other);
    EXPECT_GT(pmos, 1000) << netlist_path;
    EXPECT_GT(nmos, 1000) << netlist_path;

    // Probe every subcircuit
    std::mt19937 random(seed);
    std::map<std::string, std::vector<std::string>> left_out;
    long cells = 0, built = 0, wide = 0, vectors = 0, compared = 0, failures = 0, failing_cells = 0;
    for (auto& [name, subckt] : subckts) {
      std::string short_name = husk::starts_with(name, kit.prefix) ? name.substr(kit.prefix.size()) : name;
      const husk::liberty::Group* group = library.child("cell", name);
      if (!group) {
        left_out["not in the kit Liberty"].push_back(short_name);
        continue;
      }
      LibertyCell liberty = liberty_cell(*group, subckt, liberty_path);
      if (!liberty.left_out.empty()) {
        left_out[liberty.left_out].push_back(short_name);
        continue;
      }
      ++cells;
      if (liberty.inputs.size() > 6) ++wide;

      // Build the model and the functions, then drive it
      CellResult result;
      try {
        std::vector<husk::model::Function> functions(liberty.outputs.size());
        for (size_t k = 0; k < liberty.outputs.size(); ++k)
          if (!liberty.functions[k].empty())
            functions[k] = husk::model::Function::parse(liberty.functions[k], liberty_path + ":" + std::to_string(liberty.function_lines[k]));
        Cell cell(subckt, liberty.inputs);
        ++built;
        result = probe_cell(cell, liberty, functions, random);
      } catch (const husk::Error& error) {
        result.failures = 1;
        result.shown.push_back(error.what());
      }
      vectors += result.vectors;
      compared += result.compared;

      // Hold an expected miss to its message
      auto miss = std::find_if(kExpectedMisses.begin(), kExpectedMisses.end(),
                               [&](const ExpectedMiss& each) { return each.kit == kit.kit && each.cell == short_name; });
      if (miss != kExpectedMisses.end()) {
        bool matched = result.failures > 0 && result.shown.front().find(miss->message) != std::string::npos;
        expected_missed[kit.kit + " " + short_name] = matched;
        std::printf("%s %s: expected miss, %ld failures in %ld vectors\n", kit.kit.c_str(), short_name.c_str(), result.failures,
                    result.vectors);
        for (auto& line : result.shown) std::printf("  %s\n", line.c_str());
        continue;
      }

      // Report a failing cell with its first few failures
      if (result.failures == 0) continue;
      ++failing_cells;
      failures += result.failures;
      std::string message = kit.kit + " " + short_name + ": " + std::to_string(result.failures) + " failures in " +
                            std::to_string(result.vectors) + " vectors";
      for (auto& line : result.shown) message += "\n  " + line;
      ADD_FAILURE() << message;
    }

    // List every cell left out
    for (auto& [reason, names] : left_out) {
      std::printf("%s left out, %s (%zu):", kit.kit.c_str(), reason.c_str(), names.size());
      for (auto& each : names) std::printf(" %s", each.c_str());
      std::printf("\n");
    }
    std::printf("%s: %ld cells probed (%ld built, %ld over six inputs), %ld vectors, %ld outputs compared, %ld failures in %ld "
                "cells outside the expected misses (%.2f s)\n",
                kit.kit.c_str(), cells, built, wide, vectors, compared, failures, failing_cells, seconds_since(start));
    EXPECT_GT(built, 200);
  }

  // Require every expected miss to miss as listed
  for (auto& [cell, missed] : expected_missed) EXPECT_TRUE(missed) << cell << " is listed as an expected miss but did not fail as listed";
  std::printf("kit cells against functions: %.2f s\n", seconds_since(start));
}
