#include "liberty/mapping.hpp"

#include <nlohmann/json.hpp>

#include "common/error.hpp"

namespace husk::liberty {

MappingResult check_mapped(const std::string& json_text, const std::string& top, const std::set<std::string>& library,
                           const std::string& source) {
  nlohmann::json j;
  try {
    j = nlohmann::json::parse(json_text);
  } catch (const nlohmann::json::exception& e) {
    fail(source, std::string("not Yosys JSON: ") + e.what());
  }
  MappingResult r;
  std::string missing;
  try {
    if (!j.contains("modules") || !j["modules"].contains(top)) fail(source, "no module " + top);
    const auto& module = j["modules"][top];
    if (!module.contains("cells") || !module["cells"].is_object() || module["cells"].empty())
      fail(source, "module " + top + " has no cell");
    for (auto& [name, cell] : module["cells"].items()) {
      std::string type = cell.at("type").get<std::string>();
      if (!library.count(type)) missing += (missing.empty() ? "" : ", ") + name + " (" + type + ")";
      else r.used.insert(type);
      ++r.cells;
    }
  } catch (const nlohmann::json::exception& e) {
    fail(source, std::string("not a Yosys netlist: ") + e.what());
  }
  if (!missing.empty()) fail(source, "cells that are not in the library: " + missing);
  return r;
}

}  // namespace husk::liberty
