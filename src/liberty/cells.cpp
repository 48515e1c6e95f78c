#include "liberty/cells.hpp"

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

std::string where(const std::string& source, int line) { return source + ":" + std::to_string(line); }

// A simple attribute's text, or nullopt when absent; a complex one of that name is garbled.
std::optional<std::string> simple(const Group& g, const std::string& name, const std::string& source) {
  const Attribute* a = g.attribute(name);
  if (!a) return std::nullopt;
  if (a->complex || a->values.size() != 1)
    fail(where(source, a->line), name + ": expected '" + name + " : value ;'");
  return a->values[0];
}

std::optional<double> simple_number(const Group& g, const std::string& name, const std::string& source) {
  auto text = simple(g, name, source);
  if (!text) return std::nullopt;
  return number(*text, where(source, g.attribute(name)->line) + ": " + name);
}

}  // namespace

const Pin& Cell::pin(const std::string& pin_name) const {
  for (const auto& p : pins)
    if (p.name == pin_name) return p;
  fail("cell " + name, "no pin " + pin_name);
}

std::vector<std::string> Cell::inputs() const {
  std::vector<std::string> out;
  for (const auto& p : pins)
    if (p.direction == "input") out.push_back(p.name);
  return out;
}

std::vector<std::string> Cell::outputs() const {
  std::vector<std::string> out;
  for (const auto& p : pins)
    if (p.direction == "output") out.push_back(p.name);
  return out;
}

Cell read_cell(const Group& library, const std::string& cell, const std::string& source) {
  const Group* g = library.child("cell", cell);
  if (!g) fail(source, "no cell " + cell);
  std::string at = where(source, g->line) + ": cell " + cell;
  Cell c;
  c.name = cell;
  auto area = simple_number(*g, "area", source);
  if (!area) fail(at, "no area");
  c.area = *area;
  if (auto footprint = simple(*g, "cell_footprint", source)) c.cell_footprint = *footprint;

  for (const Group* pg : g->children("pg_pin")) {
    if (pg->names.size() != 1) fail(where(source, pg->line), "pg_pin must name one pin");
    PgPin p;
    p.name = pg->names[0];
    std::string pat = where(source, pg->line) + ": pg_pin " + p.name;
    auto type = simple(*pg, "pg_type", source);
    if (!type) fail(pat, "no pg_type");
    auto voltage = simple(*pg, "voltage_name", source);
    if (!voltage) fail(pat, "no voltage_name");
    p.pg_type = *type;
    p.voltage_name = *voltage;
    if (auto bias = simple(*pg, "related_bias_pin", source)) p.related_bias_pin = *bias;
    c.pg_pins.push_back(p);
  }

  for (const auto& sub : g->groups) {
    // Bus and bundle pins are not read; dropping them would leave the cell short of pins.
    if (sub.type == "bus" || sub.type == "bundle")
      fail(where(source, sub.line), "cell " + cell + " has " + sub.type + " " +
                                        (sub.names.empty() ? "" : sub.names[0]) + ", which husk does not read");
    if (sub.type != "pin") continue;
    if (sub.names.empty()) fail(where(source, sub.line), "pin group without a name");
    // pin (A, B) { ... } gives the same attributes to each pin it names.
    for (const auto& name : sub.names) {
      Pin p;
      p.name = trim(name);
      std::string pat = where(source, sub.line) + ": pin " + p.name;
      for (const auto& other : c.pins)
        if (other.name == p.name) fail(pat, "pin defined twice in cell " + cell);
      auto direction = simple(sub, "direction", source);
      if (!direction) fail(pat, "no direction");
      p.direction = *direction;
      if (p.direction != "input" && p.direction != "output" && p.direction != "inout" && p.direction != "internal")
        fail(where(source, sub.attribute("direction")->line), "direction '" + p.direction + "' is not input, output, inout or internal");
      if (auto function = simple(sub, "function", source)) p.function = *function;
      if (p.direction == "output" && p.function.empty()) fail(pat, "output without a function");
      p.max_capacitance = simple_number(sub, "max_capacitance", source);
      p.max_transition = simple_number(sub, "max_transition", source);
      if (auto power = simple(sub, "related_power_pin", source)) p.related_power_pin = *power;
      if (auto ground = simple(sub, "related_ground_pin", source)) p.related_ground_pin = *ground;
      c.pins.push_back(p);
    }
  }
  return c;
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
