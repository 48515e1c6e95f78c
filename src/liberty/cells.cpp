// Kit Liberty cells
#include "liberty/cells.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

std::string where(const std::string& source, int line) { return source + ":" + std::to_string(line); }

// A simple attribute's text, or nullopt when absent. A complex one of that name is garbled.
std::optional<std::string> simple(const Group& group, const std::string& name, const std::string& source) {
  const Attribute* attribute = group.attribute(name);
  if (!attribute) return std::nullopt;
  if (attribute->complex || attribute->values.size() != 1)
    fail(where(source, attribute->line), name + ": expected '" + name + " : value ;'");
  return attribute->values[0];
}

std::optional<double> simple_number(const Group& group, const std::string& name, const std::string& source) {
  auto text = simple(group, name, source);
  if (!text) return std::nullopt;
  return number(*text, where(source, group.attribute(name)->line) + ": " + name);
}

}  // namespace

const Pin& Cell::pin(const std::string& pin_name) const {
  for (const auto& candidate : pins)
    if (candidate.name == pin_name) return candidate;
  fail("cell " + name, "no pin " + pin_name);
}

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> out;
  for (const auto& each : pins)
    if (each.direction == "input") out.push_back(each.name);
  return out;
}

std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> out;
  for (const auto& each : pins)
    if (each.direction == "output") out.push_back(each.name);
  return out;
}

Cell read_cell(const Group& library, const std::string& cell, const std::string& source) {
  // Read the area and footprint
  const Group* group = library.child("cell", cell);
  if (!group) fail(source, "no cell " + cell);
  std::string at = where(source, group->line) + ": cell " + cell;
  Cell result;
  result.name = cell;
  auto area = simple_number(*group, "area", source);
  if (!area) fail(at, "no area");
  result.area = *area;
  if (auto footprint = simple(*group, "cell_footprint", source)) result.cell_footprint = *footprint;

  // Read the power and ground pins
  for (const Group* pg : group->children("pg_pin")) {
    if (pg->names.size() != 1) fail(where(source, pg->line), "pg_pin must name one pin");
    PgPin pg_pin;
    pg_pin.name = pg->names[0];
    std::string pin_at = where(source, pg->line) + ": pg_pin " + pg_pin.name;
    auto type = simple(*pg, "pg_type", source);
    if (!type) fail(pin_at, "no pg_type");
    auto voltage = simple(*pg, "voltage_name", source);
    if (!voltage) fail(pin_at, "no voltage_name");
    pg_pin.pg_type = *type;
    pg_pin.voltage_name = *voltage;
    if (auto bias = simple(*pg, "related_bias_pin", source)) pg_pin.related_bias_pin = *bias;
    result.pg_pins.push_back(pg_pin);
  }

  // Read the signal pins
  for (const auto& sub : group->groups) {
    // Refuse bus and bundle pins, because dropping them would leave the cell short of pins.
    if (sub.type == "bus" || sub.type == "bundle")
      fail(where(source, sub.line), "cell " + cell + " has " + sub.type + " " +
                                        (sub.names.empty() ? "" : sub.names[0]) + ", which husk does not read");
    if (sub.type != "pin") continue;
    if (sub.names.empty()) fail(where(source, sub.line), "pin group without a name");

    // A group pin (A, B) gives the same attributes to each pin it names.
    for (const auto& name : sub.names) {
      Pin pin;
      pin.name = trim(name);
      std::string pin_at = where(source, sub.line) + ": pin " + pin.name;
      for (const auto& other : result.pins)
        if (other.name == pin.name) fail(pin_at, "pin defined twice in cell " + cell);
      auto direction = simple(sub, "direction", source);
      if (!direction) fail(pin_at, "no direction");
      pin.direction = *direction;
      if (pin.direction != "input" && pin.direction != "output" && pin.direction != "inout" &&
          pin.direction != "internal")
        fail(where(source, sub.attribute("direction")->line),
             "direction '" + pin.direction + "' is not input, output, inout or internal");
      if (auto function = simple(sub, "function", source)) pin.function = *function;
      if (pin.direction == "output" && pin.function.empty()) fail(pin_at, "output without a function");
      pin.max_capacitance = simple_number(sub, "max_capacitance", source);
      pin.max_transition = simple_number(sub, "max_transition", source);
      if (auto power = simple(sub, "related_power_pin", source)) pin.related_power_pin = *power;
      if (auto ground = simple(sub, "related_ground_pin", source)) pin.related_ground_pin = *ground;
      result.pins.push_back(pin);
    }
  }
  return result;
}

std::string supply_node(const Cell& cell, const std::string& port, const std::string& power) {
  for (auto& pg : cell.pg_pins)
    if (pg.name == port) {
      if (pg.pg_type == "primary_power" || pg.pg_type == "nwell") return power;
      if (pg.pg_type == "primary_ground" || pg.pg_type == "pwell") return "0";
    }
  fail(cell.name, "port " + port + " is neither a pin nor a known pg_pin");
}

}  // namespace husk::liberty
