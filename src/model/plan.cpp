// Timing arcs
#include "model/plan.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"

namespace husk::model {

const char* sense_name(Sense sense) {
  switch (sense) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
  }
  fail("sense_name", "unknown timing sense " + std::to_string(static_cast<int>(sense)));
}

std::string SideState::name() const {
  if (values.empty()) {
    if (!order.empty()) fail("side state", "order names pins but no values are set");
    return "-";
  }

  // Take the given order, or name order
  std::vector<std::string> pins = order;
  if (pins.empty()) {
    for (const auto& [pin, value] : values) pins.push_back(pin);
  } else if (pins.size() != values.size() || std::set<std::string>(pins.begin(), pins.end()).size() != pins.size()) {
    fail("side state", "order and values name different pins");
  }

  // Join the pin values with '&', not ',', because names go into CSV fields.
  std::string out;
  for (const auto& pin : pins) {
    auto it = values.find(pin);
    if (it == values.end()) fail("side state", "order names " + pin + ", which has no value");
    if (!out.empty()) out += '&';
    out += pin + (it->second ? "=1" : "=0");
  }
  return out;
}

std::string Arc::name() const { return related_pin + "->" + pin; }

std::vector<Arc> sensitising_arcs(const Function& function, const std::vector<std::string>& inputs, const std::string& pin) {
  // Check the inputs
  const std::string where = "arcs of " + pin + " = \"" + function.text() + "\"";
  if (std::set<std::string>(inputs.begin(), inputs.end()).size() != inputs.size())
    fail(where, "an input pin is listed twice");
  for (const auto& used : function.pins())
    if (std::find(inputs.begin(), inputs.end(), used) == inputs.end())
      fail(where, "the function uses " + used + ", which is not an input of the cell");
  // Refuse more than 20 inputs, because each related pin has 2^(n-1) side states and such a
  // cell is not one to characterise exhaustively.
  if (inputs.size() > 20) fail(where, std::to_string(inputs.size()) + " inputs, more than 20");

  // Try every side state of each related pin
  const auto& used = function.pins();
  std::vector<Arc> arcs;
  for (const auto& related : inputs) {
    if (std::find(used.begin(), used.end(), related) == used.end()) continue;  // no path from it
    std::vector<std::string> side;
    for (const auto& input : inputs)
      if (input != related) side.push_back(input);
    const unsigned long states = 1UL << side.size();
    for (unsigned long code = 0; code < states; ++code) {
      SideState state;
      state.order = side;
      for (std::size_t k = 0; k < side.size(); ++k)  // first side input is the most significant bit
        state.values[side[k]] = (code >> (side.size() - 1 - k)) & 1UL;
      std::map<std::string, bool> values = state.values;
      values[related] = false;
      const bool low = function.eval(values);
      values[related] = true;
      const bool high = function.eval(values);
      if (low == high) continue;  // output does not follow the related pin here
      arcs.push_back(Arc{related, pin, high ? Sense::positive_unate : Sense::negative_unate, std::move(state)});
    }
  }
  return arcs;
}

}  // namespace husk::model
