#include "model/plan.hpp"

#include <algorithm>
#include <set>

#include "common/error.hpp"

namespace husk::model {

const char* sense_name(Sense s) {
  switch (s) {
    case Sense::positive_unate: return "positive_unate";
    case Sense::negative_unate: return "negative_unate";
  }
  fail("sense_name", "unknown timing sense " + std::to_string(static_cast<int>(s)));
}

std::string SideState::name() const {
  if (values.empty()) {
    if (!order.empty()) fail("side state", "order names pins but no values are set");
    return "-";
  }
  std::vector<std::string> pins = order;
  if (pins.empty()) {
    for (const auto& [pin, v] : values) pins.push_back(pin);
  } else if (pins.size() != values.size() || std::set<std::string>(pins.begin(), pins.end()).size() != pins.size()) {
    fail("side state", "order and values name different pins");
  }
  std::string out;
  for (const auto& pin : pins) {
    auto it = values.find(pin);
    if (it == values.end()) fail("side state", "order names " + pin + ", which has no value");
    if (!out.empty()) out += '&';  // not ',': names go into CSV fields
    out += pin + (it->second ? "=1" : "=0");
  }
  return out;
}

std::string Arc::name() const { return related_pin + "->" + pin; }

std::vector<Arc> sensitising_arcs(const Function& f, const std::vector<std::string>& inputs, const std::string& pin) {
  const std::string where = "arcs of " + pin + " = \"" + f.text() + "\"";
  if (std::set<std::string>(inputs.begin(), inputs.end()).size() != inputs.size())
    fail(where, "an input pin is listed twice");
  for (const auto& used : f.pins())
    if (std::find(inputs.begin(), inputs.end(), used) == inputs.end())
      fail(where, "the function uses " + used + ", which is not an input of the cell");
  // 2^(n-1) side states per related pin; past this a cell is not one to characterise exhaustively.
  if (inputs.size() > 20) fail(where, std::to_string(inputs.size()) + " inputs, more than 20");

  const auto& used = f.pins();
  std::vector<Arc> arcs;
  for (const auto& related : inputs) {
    if (std::find(used.begin(), used.end(), related) == used.end()) continue;  // no path from it
    std::vector<std::string> side;
    for (const auto& p : inputs)
      if (p != related) side.push_back(p);
    const unsigned long states = 1UL << side.size();
    for (unsigned long code = 0; code < states; ++code) {
      SideState state;
      state.order = side;
      for (std::size_t k = 0; k < side.size(); ++k)  // first side input is the most significant bit
        state.values[side[k]] = (code >> (side.size() - 1 - k)) & 1UL;
      std::map<std::string, bool> values = state.values;
      values[related] = false;
      const bool low = f.eval(values);
      values[related] = true;
      const bool high = f.eval(values);
      if (low == high) continue;  // output does not follow the related pin here
      arcs.push_back(Arc{related, pin, high ? Sense::positive_unate : Sense::negative_unate, std::move(state)});
    }
  }
  return arcs;
}

}  // namespace husk::model
