// Timing tables of a Liberty file
#include "liberty/tables.hpp"

#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

std::string first_value(const Group& group, const std::string& name) {
  auto* attribute = group.attribute(name);
  return attribute && !attribute->values.empty() ? attribute->values[0] : "";
}

model::Table read_table(const Group& group, const Header& header, const std::string& where) {
  auto* index_1 = group.attribute("index_1");
  auto* index_2 = group.attribute("index_2");
  auto* rows = group.attribute("values");
  if (!index_1 || !index_2 || !rows || index_1->values.empty() || index_2->values.empty())
    fail(where + ":" + std::to_string(group.line), group.type + " lacks index_1, index_2 or values");

  // Read the indices
  model::Table out;
  for (double x : numbers(index_1->values[0], where)) out.index_1.push_back(x * header.time_unit_s);
  for (double x : numbers(index_2->values[0], where)) out.index_2.push_back(x * header.cap_unit_f);
  if (rows->values.size() != out.index_1.size())
    fail(where + ":" + std::to_string(rows->line), group.type + ": " + std::to_string(rows->values.size()) +
                                                      " rows for " + std::to_string(out.index_1.size()) + " slews");

  // Read the rows
  out.values.resize(static_cast<Eigen::Index>(out.index_1.size()), static_cast<Eigen::Index>(out.index_2.size()));
  for (size_t i = 0; i < rows->values.size(); ++i) {
    auto row = numbers(rows->values[i], where);
    if (row.size() != out.index_2.size())
      fail(where + ":" + std::to_string(rows->line), group.type + ": row " + std::to_string(i) + " does not fit index_2");
    for (size_t j = 0; j < row.size(); ++j)
      out.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = row[j] * header.time_unit_s;
  }
  out.check(where + ":" + std::to_string(group.line));
  return out;
}

}  // namespace

std::map<std::string, model::Table> timing_tables(const Group& library, const Header& header, const std::string& where) {
  // Key each table by cell, pin, arc and kind
  std::map<std::string, model::Table> out;
  for (auto* cell : library.children("cell"))
    for (auto* pin : cell->children("pin"))
      for (auto* timing : pin->children("timing")) {
        std::string key = (cell->names.empty() ? "" : cell->names[0]) + "/" + (pin->names.empty() ? "" : pin->names[0]) + "/" +
                          first_value(*timing, "related_pin") + "/" + first_value(*timing, "timing_sense");
        std::string when = first_value(*timing, "when");
        if (!when.empty()) key += "/" + when;
        for (std::string kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
          for (auto* table : timing->children(kind))
            if (!out.emplace(key + "/" + kind, read_table(*table, header, where)).second)
              fail(where + ":" + std::to_string(table->line), "a second " + key + "/" + kind);
      }
  return out;
}

std::vector<std::string> table_differences(const std::map<std::string, model::Table>& expected,
                                           const std::map<std::string, model::Table>& actual) {
  std::vector<std::string> out;

  // Compare each expected table
  for (auto& [key, expected_table] : expected) {
    auto it = actual.find(key);
    if (it == actual.end()) {
      out.push_back(key + ": missing");
      continue;
    }
    const auto& actual_table = it->second;
    if (actual_table.index_1 != expected_table.index_1 || actual_table.index_2 != expected_table.index_2) {
      out.push_back(key + ": other indices");
      continue;
    }

    // Stop at the first value that differs
    for (Eigen::Index i = 0; i < expected_table.values.rows(); ++i)
      for (Eigen::Index j = 0; j < expected_table.values.cols(); ++j)
        if (actual_table.values(i, j) != expected_table.values(i, j)) {
          out.push_back(key + ": values[" + std::to_string(i) + "][" + std::to_string(j) + "] is " + exact(actual_table.values(i, j)) +
                        ", not " + exact(expected_table.values(i, j)));
          i = expected_table.values.rows();
          break;
        }
  }

  // Name the tables not expected
  for (auto& [key, table] : actual)
    if (!expected.count(key)) out.push_back(key + ": not expected");
  return out;
}

model::Table find_table(const Group& library, const Header& header, const std::string& cell, const std::string& pin,
                        const std::string& related, const std::string& kind, const std::string& where) {
  const model::Table* found = nullptr;
  std::string prefix = cell + "/" + pin + "/" + related + "/";
  std::string suffix = "/" + kind;
  auto tables = timing_tables(library, header, where);
  for (auto& [key, table] : tables) {
    bool ends = key.size() > suffix.size() && key.compare(key.size() - suffix.size(), suffix.size(), suffix) == 0;
    if (!starts_with(key, prefix) || !ends) continue;
    if (found) fail(where, kind + " of " + related + "->" + pin + " in " + cell + " is not one table");
    found = &table;
  }
  if (!found) fail(where, "no " + kind + " of " + related + "->" + pin + " in " + cell);
  return *found;
}

double pin_capacitance(const Group& library, const Header& header, const std::string& cell, const std::string& pin,
                       const std::string& edge, const std::string& where) {
  auto* cell_group = library.child("cell", cell);
  auto* pin_group = cell_group ? cell_group->child("pin", pin) : nullptr;
  if (!pin_group) fail(where, cell + " has no pin " + pin);
  std::string name = edge + "_capacitance";
  auto* attribute = pin_group->attribute(name);
  if (!attribute || attribute->values.empty())
    fail(where + ":" + std::to_string(pin_group->line), cell + " pin " + pin + " has no " + name);
  std::string at = where + ":" + std::to_string(attribute->line);
  double value = number(attribute->values[0], at) * header.cap_unit_f;
  if (!std::isfinite(value) || !(value > 0)) fail(at, name + " is not positive");
  return value;
}

}  // namespace husk::liberty
