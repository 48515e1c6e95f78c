// Timing tables of a Liberty file
#include "liberty/tables.hpp"

#include <cmath>

#include "common/error.hpp"
#include "common/text.hpp"

namespace husk::liberty {

namespace {

std::string first_value(const Group& g, const std::string& name) {
  auto* a = g.attribute(name);
  return a && !a->values.empty() ? a->values[0] : "";
}

model::Table read_table(const Group& t, const Header& h, const std::string& where) {
  auto* i1 = t.attribute("index_1");
  auto* i2 = t.attribute("index_2");
  auto* v = t.attribute("values");
  if (!i1 || !i2 || !v || i1->values.empty() || i2->values.empty())
    fail(where + ":" + std::to_string(t.line), t.type + " lacks index_1, index_2 or values");
  model::Table out;
  for (double x : numbers(i1->values[0], where)) out.index_1.push_back(x * h.time_unit_s);
  for (double x : numbers(i2->values[0], where)) out.index_2.push_back(x * h.cap_unit_f);
  if (v->values.size() != out.index_1.size())
    fail(where + ":" + std::to_string(v->line), t.type + ": " + std::to_string(v->values.size()) + " rows for " +
                                                    std::to_string(out.index_1.size()) + " slews");
  out.values.resize(static_cast<Eigen::Index>(out.index_1.size()), static_cast<Eigen::Index>(out.index_2.size()));
  for (size_t i = 0; i < v->values.size(); ++i) {
    auto row = numbers(v->values[i], where);
    if (row.size() != out.index_2.size())
      fail(where + ":" + std::to_string(v->line), t.type + ": row " + std::to_string(i) + " does not fit index_2");
    for (size_t j = 0; j < row.size(); ++j) out.values(static_cast<Eigen::Index>(i), static_cast<Eigen::Index>(j)) = row[j] * h.time_unit_s;
  }
  out.check(where + ":" + std::to_string(t.line));
  return out;
}

}  // namespace

std::map<std::string, model::Table> timing_tables(const Group& library, const Header& header, const std::string& where) {
  std::map<std::string, model::Table> out;
  for (auto* c : library.children("cell"))
    for (auto* p : c->children("pin"))
      for (auto* t : p->children("timing")) {
        std::string key = (c->names.empty() ? "" : c->names[0]) + "/" + (p->names.empty() ? "" : p->names[0]) + "/" +
                          first_value(*t, "related_pin") + "/" + first_value(*t, "timing_sense");
        std::string when = first_value(*t, "when");
        if (!when.empty()) key += "/" + when;
        for (std::string kind : {"cell_rise", "cell_fall", "rise_transition", "fall_transition"})
          for (auto* table : t->children(kind))
            if (!out.emplace(key + "/" + kind, read_table(*table, header, where)).second)
              fail(where + ":" + std::to_string(table->line), "a second " + key + "/" + kind);
      }
  return out;
}

std::vector<std::string> table_differences(const std::map<std::string, model::Table>& expected,
                                           const std::map<std::string, model::Table>& actual) {
  std::vector<std::string> out;
  for (auto& [key, e] : expected) {
    auto it = actual.find(key);
    if (it == actual.end()) {
      out.push_back(key + ": missing");
      continue;
    }
    const auto& a = it->second;
    if (a.index_1 != e.index_1 || a.index_2 != e.index_2) {
      out.push_back(key + ": other indices");
      continue;
    }
    for (Eigen::Index i = 0; i < e.values.rows(); ++i)
      for (Eigen::Index j = 0; j < e.values.cols(); ++j)
        if (a.values(i, j) != e.values(i, j)) {
          out.push_back(key + ": values[" + std::to_string(i) + "][" + std::to_string(j) + "] is " + exact(a.values(i, j)) +
                        ", not " + exact(e.values(i, j)));
          i = e.values.rows();
          break;
        }
  }
  for (auto& [key, a] : actual)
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
  auto* group = library.child("cell", cell);
  auto* pin_group = group ? group->child("pin", pin) : nullptr;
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
