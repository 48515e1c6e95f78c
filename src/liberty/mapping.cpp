// Mapping check
#include "liberty/mapping.hpp"

#include <nlohmann/json.hpp>

#include "common/error.hpp"

namespace husk::liberty {

MappingResult check_mapped(const std::string& json_text, const std::string& top, const std::set<std::string>& library,
                           const std::string& source) {
  // Parse the JSON
  nlohmann::json document;
  try {
    document = nlohmann::json::parse(json_text);
  } catch (const nlohmann::json::exception& error) {
    fail(source, std::string("not Yosys JSON: ") + error.what());
  }

  // Count the cells by type
  MappingResult result;
  std::string missing;
  try {
    if (!document.contains("modules") || !document["modules"].contains(top)) fail(source, "no module " + top);
    const auto& module = document["modules"][top];
    if (!module.contains("cells") || !module["cells"].is_object() || module["cells"].empty())
      fail(source, "module " + top + " has no cell");
    for (auto& [name, cell] : module["cells"].items()) {
      std::string type = cell.at("type").get<std::string>();
      if (!library.count(type)) missing += (missing.empty() ? "" : ", ") + name + " (" + type + ")";
      else result.used.insert(type);
      ++result.cells;
    }
  } catch (const nlohmann::json::exception& error) {
    fail(source, std::string("not a Yosys netlist: ") + error.what());
  }

  // Name the missing cells
  if (!missing.empty()) fail(source, "cells that are not in the library: " + missing);
  return result;
}

}  // namespace husk::liberty
